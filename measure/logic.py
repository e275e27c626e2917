"""Logic bench: the reset test in Icarus, then np_timing through d_cosim around the fitted channel model.

python3 -m measure.logic [--dir DIR] [--model-inc FILE] [--osdi FILE]
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import commands as sequence

from . import rawfile, waves

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1 / 150e6
PINS = ("up", "down", "rzp", "rzn", "tx", "sleep")

# commands as {up, down, rzp, rzn, tx, sleep}
OFF = 0b000010
UP = 0b100010
DOWN = 0b010010
RZP = 0b001010
RZN = 0b000110
BOTH = 0b001110
LISTEN = 0b001100
ASLEEP = 0b000011

RESET_HOLD = sequence.RESET_HOLD
WAKE_HOLD = sequence.WAKE_HOLD
SYNC = sequence.SYNC_CLOCKS

# pulse levels as shares of the rail, and receive-node bounds
# A slot of fewer than FULL_SLOT clocks drives its path for less time than the shifter's delay and
# the output edge take (3 ns and 7 ns at tt), so OUT makes only a partial pulse there (2.5 V at
# pw = 2 on the model). Such slots are checked for the direction OUT moves in, not for order by
# level, width or rail.
FULL_SLOT = 4
PULSE_SHARE = 0.25
MOVE_SHARE = 0.1
RAIL_SHARE = 0.9
# Widths are read where each edge has left its level by a tenth of its swing. At half swing a
# rail-to-rail edge arrives later than a rail-to-zero one, because MP and MN are current-limited on
# a 10 V swing (an NRZ pulse read 4.6 ns short at tt on the model).
LEAVE_SHARE = 0.1
RZ_SHARE = 0.05
FEEDTHROUGH_V = 0.15
ECHO_FOLLOW = 0.5
ECHO_BLOCKED = 0.2
ECHO_HZ = 7.5e6


class BenchError(RuntimeError):
    pass


def valid(pw, rzw, ncyc):
    return ncyc != 0 and pw >= 2 and rzw != 1


def code(levels):
    """One clock of the generator's sequence, (up, down, rzp, rzn, tx, sleep), as a command code."""
    return sum(level << (len(levels) - 1 - index) for index, level in enumerate(levels))


RETURN = [code(sequence.RETURN_RZN)] * sequence.RETURN_RZN_CLOCKS + [code(sequence.RETURN_BOTH)] * sequence.RETURN_BOTH_CLOCKS


def burst_commands(start, pw, rzw, ncyc):
    """Commands from the first clock with the pairs off to the end of the return."""
    clocks = sequence.burst(start, pw, rzw, ncyc, before=0, after=0)
    return [code(levels) for levels in clocks[1:]]


@dataclass
class Segment:
    name: str
    first: int
    expected: list
    bursts: list = field(default_factory=list)
    settled: int = None


class Script:
    """Pin events and expected commands, one entry per clock.

    Pins change at the falling clock edge that starts clock k, and the commands of clock k are
    read just before the next falling edge. rst_n's release and sleep_req reach the state
    registers SYNC clocks after the rising edge that samples them, half a clock after the change.
    """

    def __init__(self, name):
        self.name = name
        self.clock = 0
        self.events = []
        self.expected = []
        self.segments = []
        self.config = dict(start=0, pw=5, rzw=5, ncyc=1)
        self.set(rst_n=0, fire=0, sleep_req=0, **self.config)

    def set(self, at=None, **pins):
        when = self.clock if at is None else at
        self.events += [(when, name, value) for name, value in pins.items()]

    def expect(self, name, commands, bursts=(), settled=None):
        first = len(self.expected)
        self.expected += commands
        self.segments.append(Segment(name, first, list(commands), list(bursts), settled))
        self.clock = len(self.expected)

    def configure(self, **config):
        self.config.update(config)
        self.set(**config)

    def listen(self, name, clocks):
        self.expect(name, [LISTEN] * clocks)

    def reset(self, name, clocks=4, fire_at=None, offset=0.0, release=0.0):
        """Reset for a few clocks, release a share of a clock after a falling edge, and the hold and return that follow."""
        if release == 0.5 or not 0 <= release < 1:
            raise ValueError(f"a release {release} of a clock after the falling edge is not on one side of the rising edge")
        self.set(at=self.clock + offset, rst_n=0, fire=0)
        self.expect(f"{name}: held in reset", [ASLEEP] * clocks)
        self.set(at=self.clock + release, rst_n=1)
        waiting = [ASLEEP] * (SYNC + (release > 0.5))
        settled = self.clock + len(waiting) + RESET_HOLD
        if fire_at is None:
            self.expect(f"{name}: hold and return", waiting + [OFF] * RESET_HOLD + RETURN, settled=settled)
            return
        self.set(at=self.clock + fire_at, fire=1)
        self.set(at=self.clock + fire_at + 1, fire=0)
        body = burst_commands(**self.config)
        self.expect(f"{name}: fire in the hold, burst at its end", waiting + [OFF] * RESET_HOLD + body,
                    [(settled, dict(self.config))], settled=settled)

    def fire_from_receive(self, name, config):
        """The configuration set and a one-clock fire after three clocks of receive."""
        self.configure(**config)
        self.listen(f"{name}: receive before the fire", 3)
        self.set(fire=1)
        self.set(at=self.clock + 1, fire=0)

    def fire(self, name, **config):
        """A one-clock fire from receive, with the configuration set a few clocks before."""
        self.fire_from_receive(name, config)
        if valid(self.config["pw"], self.config["rzw"], self.config["ncyc"]):
            self.expect(name, [BOTH] + burst_commands(**self.config), [(self.clock + 1, dict(self.config))])
        else:
            self.expect(f"{name}: fires nothing", [LISTEN] * 40)

    def sleep_and_wake(self, name, asleep=40, fire_asleep=True, release=0.0):
        self.set(sleep_req=1)
        self.expect(f"{name}: pairs off, then sleep", [LISTEN] * SYNC + [BOTH, OFF] + [ASLEEP] * asleep)
        if fire_asleep:
            self.set(at=self.clock - asleep // 2, fire=1)
            self.set(at=self.clock - asleep // 2 + 1, fire=0)
        self.set(at=self.clock + release, sleep_req=0)
        waiting = [ASLEEP] * (SYNC + (release > 0.5))
        self.expect(f"{name}: wake hold and return", waiting + [OFF] * WAKE_HOLD + RETURN)

    def wake_with_fire(self, name, **config):
        """A one-clock fire on the clock that leaves sleep, which the wake hold keeps for its end."""
        self.configure(**config)
        self.set(sleep_req=1)
        self.expect(f"{name}: pairs off, then sleep", [LISTEN] * SYNC + [BOTH, OFF] + [ASLEEP] * 20)
        self.set(sleep_req=0)
        self.set(at=self.clock + SYNC, fire=1)
        self.set(at=self.clock + SYNC + 1, fire=0)
        waiting = [ASLEEP] * SYNC
        if valid(self.config["pw"], self.config["rzw"], self.config["ncyc"]):
            start = self.clock + SYNC + WAKE_HOLD
            self.expect(f"{name}: burst after the wake hold", waiting + [OFF] * WAKE_HOLD + burst_commands(**self.config),
                        [(start, dict(self.config))])
        else:
            self.expect(f"{name}: fires nothing after the wake hold", waiting + [OFF] * WAKE_HOLD + RETURN)

    def sleep_in_burst(self, name, after, **config):
        self.fire_from_receive(name, config)
        self.set(at=self.clock + after, sleep_req=1)
        body = [BOTH] + burst_commands(**self.config)
        self.expect(f"{name}: burst and return, then sleep", body + [OFF] + [ASLEEP] * 20,
                    [(self.clock + 1, dict(self.config))])
        self.set(sleep_req=0)
        self.expect(f"{name}: wake hold and return", [ASLEEP] * SYNC + [OFF] * WAKE_HOLD + RETURN)

    def reset_asleep(self, name, asleep, **config):
        """Reset with sleep_req high, then a wake with a one-clock fire on the clock that leaves sleep."""
        self.configure(**config)
        self.set(rst_n=0, fire=0, sleep_req=1)
        self.expect(f"{name}: held in reset", [ASLEEP] * 4)
        self.set(rst_n=1)
        self.expect(f"{name}: asleep after the release", [ASLEEP] * asleep)
        self.set(sleep_req=0)
        self.set(at=self.clock + SYNC, fire=1)
        self.set(at=self.clock + SYNC + 1, fire=0)
        start = self.clock + SYNC + WAKE_HOLD
        self.expect(f"{name}: burst after the wake hold", [ASLEEP] * SYNC + [OFF] * WAKE_HOLD + burst_commands(**self.config),
                    [(start, dict(self.config))])

    def reset_in_burst(self, name, after, **config):
        """Reset a quarter clock into clock after of the burst, then a fire in the hold."""
        self.fire_from_receive(name, config)
        body = [BOTH] + burst_commands(**self.config)
        self.expect(f"{name}: burst until the reset", body[:after])
        self.reset(name, clocks=4, fire_at=60, offset=0.25)

    def end(self, clocks=20):
        self.listen("receive at the end", clocks)


def scripts():
    """The two decks, run side by side."""
    main = Script("main")
    main.reset("reset release")
    main.fire("rz burst, start 0, 1 cycle", start=0, pw=5, rzw=5, ncyc=1)
    main.listen("receive after the burst", 40)
    main.fire("nrz burst, start 1, 4 cycles", start=1, pw=5, rzw=0, ncyc=4)
    main.listen("receive after the nrz burst", 40)
    main.fire("shortest slots, pw = rzw = 2", start=0, pw=2, rzw=2, ncyc=3)
    main.fire("nrz at pw = 2", start=0, pw=2, rzw=0, ncyc=3)
    main.fire("longest slots, pw = rzw = 31", start=2, pw=31, rzw=31, ncyc=1)
    for name, config in (("ncyc = 0", dict(pw=5, rzw=5, ncyc=0)), ("pw = 0", dict(pw=0, rzw=5, ncyc=2)),
                         ("pw = 1", dict(pw=1, rzw=5, ncyc=2)), ("rzw = 1", dict(pw=5, rzw=1, ncyc=2))):
        main.fire(f"out of range, {name}", start=0, **config)
    main.sleep_and_wake("sleep and wake, fire while asleep")
    main.listen("receive after wake", 30)
    main.wake_with_fire("fire at sleep release", start=3, pw=5, rzw=5, ncyc=2)
    main.listen("receive after the wake burst", 30)
    main.wake_with_fire("out of range at sleep release, rzw = 1", start=0, pw=5, rzw=1, ncyc=2)
    main.sleep_in_burst("sleep request in a burst", after=20, start=0, pw=5, rzw=5, ncyc=2)
    main.listen("receive after the sleep", 30)
    main.reset_in_burst("reset in mid-burst", after=40, start=4, pw=5, rzw=5, ncyc=3)
    main.listen("receive after the mid-burst reset", 30)
    main.sleep_and_wake("sleep released 0.4 of the period after a rising edge", asleep=20, fire_asleep=False, release=0.9)
    main.listen("receive after that wake", 20)
    main.listen("long receive with the clock gated", 1000)
    main.fire("rz burst after the long receive, start 0", start=0, pw=5, rzw=5, ncyc=1)
    main.listen("receive after that burst", 30)
    main.reset_asleep("reset released asleep, 1000 clocks of sleep", asleep=1000, start=0, pw=5, rzw=5, ncyc=2)
    main.listen("receive after the first wake", 30)
    main.reset("reset released 0.4 of the period after a rising edge", release=0.9)
    main.end()

    long = Script("long")
    long.reset("reset release")
    long.fire("rz burst, start 4095", start=4095, pw=5, rzw=5, ncyc=1)
    long.listen("receive after the long start", 30)
    long.fire("rz burst, 63 cycles", start=0, pw=5, rzw=5, ncyc=63)
    long.listen("receive after 63 cycles", 40)
    long.end()
    return [main, long]


# deck

def bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def pin_levels(script):
    """{pin: [(clock, level 0 or 1)]} in time order, configuration buses split into bits."""
    levels = {}
    for clock, name, value in sorted(script.events, key=lambda event: event[0]):
        width = {"start": 12, "pw": 5, "rzw": 5, "ncyc": 6}.get(name)
        for pin, level in bits(name, value, width) if width else [(name, value)]:
            levels.setdefault(pin, []).append((clock, level))
    return levels


def pwl(changes, edge=0.3e-9):
    points, level = [(0.0, changes[0][1])], changes[0][1]
    for clock, new in changes[1:]:
        if new == level:
            continue
        time = clock * TCLK
        points += [(time, level), (time + edge, new)]
        level = new
    return " ".join(f"{time * 1e9:.4f}n {{vdd*{value}}}" for time, value in points)


def stimulus(script):
    lines = [f"* pins of the {script.name} script"]
    for pin, changes in pin_levels(script).items():
        lines.append(f"v{pin} {pin}_drive 0 pwl({pwl(changes)})")
        lines.append(f"r{pin} {pin}_drive {pin} 50")
    return "\n".join(lines) + "\n"


def deck(script, model_inc, vvp, supplies):
    stop = (len(script.expected) + 1) * TCLK
    levels = " ".join(f"{name}={value}" for name, value in supplies.items())
    saved = " ".join([f"v({pin})" for pin in PINS] + [f"v({pin}_drive)" for pin in PINS]
                     + ["v(out)", "v(rxn)", "v(hvdd)", "v(hvss)"])
    return f"""* logic bench, {script.name} script
.param {levels}
.include {model_inc}
.include {script.name}_stimulus.inc
.include {ROOT}/benches/logic.inc
.model np_timing d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=0.3n)

.control
set num_threads=1
save {saved}
tran 0.1n {stop * 1e9:.1f}n 0 0.5n
write {script.name}.raw
.endc
.end
"""


# checks

@dataclass
class Report:
    checks: int = 0
    failed: list = field(default_factory=list)

    def check(self, name, ok, detail=""):
        self.checks += 1
        if not ok:
            self.failed.append(f"{name}: {detail}" if detail else name)
        return ok


def sample_commands(time, vectors, clocks, vdd, suffix):
    """Command code of each clock, read 1 ns before the clock ends; -1 where a level is undecided."""
    when = (np.arange(clocks) + 1) * TCLK - 1e-9
    codes = np.zeros(clocks, dtype=int)
    undecided = np.zeros(clocks, dtype=bool)
    for position, pin in enumerate(PINS):
        level = np.interp(when, time, vectors[f"v({pin}{suffix})"])
        high = level > 0.7 * vdd
        undecided |= ~high & (level > 0.3 * vdd)
        codes |= high.astype(int) << (5 - position)
    codes[undecided] = -1
    return codes


def runs(expected, command):
    """(first, last) clocks of every run of command in expected."""
    found, first = [], None
    for clock, code in enumerate(list(expected) + [None]):
        if code == command and first is None:
            first = clock
        elif code != command and first is not None:
            found.append((first, clock - 1))
            first = None
    return found


def code_text(code):
    return "undecided" if code < 0 else f"{code:06b}"


def check_trace(report, script, codes, where):
    for segment in script.segments:
        got = list(codes[segment.first:segment.first + len(segment.expected)])
        wrong = [index for index, (have, want) in enumerate(zip(got, segment.expected)) if have != want]
        detail = ""
        if wrong:
            index = wrong[0]
            detail = (f"clock {index} of the segment reads {code_text(got[index])}, "
                      f"expected {code_text(segment.expected[index])}")
        report.check(f"{script.name}: {segment.name}: {where}", not wrong and len(got) == len(segment.expected), detail)


def check_overlap(report, script, time, vectors, vdd):
    """Never two paths to different rails at once, a dead clock between them, and up or down only under tx."""
    groups = {
        "up": vectors["v(up)"] > vdd / 2,
        "down": vectors["v(down)"] > vdd / 2,
        "rz": (vectors["v(rzp)"] > vdd / 2) | (vectors["v(rzn)"] > vdd / 2),
    }
    tx = vectors["v(tx)"] > vdd / 2
    together = sum(on.astype(int) for on in groups.values()) > 1
    report.check(f"{script.name}: never two paths at once", not together.any(),
                 f"at {time[np.argmax(together)] * 1e9:.1f} ns" if together.any() else "")
    drive = (groups["up"] | groups["down"]) & ~tx
    report.check(f"{script.name}: up and down only with tx high", not drive.any(),
                 f"at {time[np.argmax(drive)] * 1e9:.1f} ns" if drive.any() else "")
    ends = {name: time[1:][~on[1:] & on[:-1]] for name, on in groups.items()}
    short = []
    for name, on in groups.items():
        others = np.concatenate([ends[key] for key in groups if key != name])
        for rise in time[1:][on[1:] & ~on[:-1]]:
            before = others[others <= rise]
            if before.size and rise - before.max() < 0.8 * TCLK:
                short.append(f"{(rise - before.max()) * 1e9:.2f} ns before {name} at {rise * 1e9:.1f} ns")
    report.check(f"{script.name}: dead clock between paths", not short, "; ".join(short[:3]))


def crossing(time, value, level, direction, start, stop):
    """The first crossing of level in direction inside [start, stop], or None."""
    mask = (time >= start) & (time <= stop)
    found = waves.crossings(time[mask], value[mask], level, int(direction))
    return found[0] if found.size else None


def check_burst(report, label, first, config, time, vectors, hvdd, hvss):
    """OUT through one burst: pulse order, rails, widths and RZ slots; RXN held down."""
    out, rxn = vectors["v(out)"], vectors["v(rxn)"]
    commands = burst_commands(**config)
    body = commands[:len(commands) - len(RETURN)]
    pw, rz = config["pw"], config["rzw"]
    mask = waves.window(time, first * TCLK, (first + len(body) + 4) * TCLK)
    sub, wave = time[mask], out[mask]

    # short slots: OUT moves towards each commanded rail
    if pw < FULL_SLOT:
        wrong = []
        for a, b in sorted(runs(body, UP) + runs(body, DOWN)):
            rail = hvdd if body[a] == UP else hvss
            span = waves.at(time, out, np.linspace((first + a) * TCLK, (first + b + 2) * TCLK, 200))
            move = (span.max() if rail > 0 else span.min()) - span[0]
            if move / rail < MOVE_SHARE:
                wrong.append(f"{move:+.2f} V for the {'up' if rail > 0 else 'down'} command at clock {a}")
        report.check(f"{label}: OUT moves towards each rail", not wrong, "; ".join(wrong[:3]))
        peak = np.abs(rxn[mask]).max()
        report.check(f"{label}: RXN held during the burst", peak <= FEEDTHROUGH_V, f"{peak * 1e3:.0f} mV")
        return

    # pulse order
    highs = waves.pulses(sub, wave, PULSE_SHARE * hvdd)
    lows = waves.pulses(sub, -wave, -PULSE_SHARE * hvss)
    order = "".join(sign for _, sign in sorted([(a, "+") for a, _ in highs] + [(a, "-") for a, _ in lows]))
    want = "".join("+" if body[a] == UP else "-" for a, _ in sorted(runs(body, UP) + runs(body, DOWN)))
    report.check(f"{label}: pulse sequence on OUT", order == want,
                 f"{len(order)} pulses {order[:12]}, expected {len(want)} {want[:12]}")

    # Each slot reaches its rail, and its width is read where OUT leaves the level before it and
    # where it leaves the slot's own level, so NRZ and RZ edges are read alike.
    level = {UP: hvdd, DOWN: hvss, RZP: 0.0, RZN: 0.0}
    plateaus = [(0, 0.0)] + sorted((a, level[command]) for command in level for a, _ in runs(body, command)) + [(len(body), 0.0)]
    missed, widths = [], []
    for index in range(1, len(plateaus) - 1):
        a, plateau = plateaus[index]
        if plateau == 0.0:
            continue
        before, after = plateaus[index - 1][1], plateaus[index + 1][1]
        on, off = (first + a + 0.5) * TCLK, (first + plateaus[index + 1][0] + 0.5) * TCLK
        reach = np.abs(waves.at(time, out, np.linspace(on, off, 400))).max()
        if off - on >= FULL_SLOT * TCLK and reach < RAIL_SHARE * abs(plateau):
            missed.append(f"{reach:.2f} V in the slot at clock {a}")
        rise = crossing(time, out, before + LEAVE_SHARE * (plateau - before), np.sign(plateau - before), on, on + 2 * TCLK)
        fall = crossing(time, out, plateau + LEAVE_SHARE * (after - plateau), np.sign(after - plateau), off, off + 2 * TCLK)
        if rise is None or fall is None:
            widths.append(f"no full pulse for the command at clock {a}")
        elif abs(fall - rise - pw * TCLK) > 0.5 * TCLK:
            widths.append(f"{(fall - rise) * 1e9:.1f} ns at clock {a} for a {pw}-clock slot")
    report.check(f"{label}: OUT reaches each rail", not missed, "; ".join(missed[:3]))
    report.check(f"{label}: pulse widths on OUT", not widths, "; ".join(widths[:3]))

    # RZ slots end near zero
    if rz:
        high = []
        for command in (RZP, RZN):
            for a, b in runs(body, command):
                level = waves.at(time, out, (first + b + 1.4) * TCLK)
                if b - a >= 3 and abs(level) > RZ_SHARE * hvdd:
                    high.append(f"{level:.2f} V at clock {b}")
        report.check(f"{label}: OUT near zero in the RZ slots", not high, "; ".join(high[:3]))

    # the receive node stays down while the channel transmits
    peak = np.abs(rxn[mask]).max()
    report.check(f"{label}: RXN held during the burst", peak <= FEEDTHROUGH_V, f"{peak * 1e3:.0f} mV")


def check_settled(report, script, time, vectors, hvdd):
    """OUT has decayed to zero by the end of every reset hold, mid-burst reset included."""
    for segment in script.segments:
        if segment.settled is None:
            continue
        level = waves.at(time, vectors["v(out)"], segment.settled * TCLK)
        report.check(f"{script.name}: {segment.name}: OUT at zero after the hold", abs(level) <= RZ_SHARE * hvdd,
                     f"{level:.2f} V")


def check_receive(report, script, time, vectors):
    """The echo on OUT reaches RXN in receive, and not in sleep or in a hold with tx high."""
    out, rxn = vectors["v(out)"], vectors["v(rxn)"]
    follow, block = [], []
    for command in (LISTEN, ASLEEP, OFF):
        for a, b in runs(script.expected, command):
            if b - a < 30:
                continue
            start, stop = (a + 8) * TCLK, (b + 1) * TCLK
            source = abs(waves.phasor(time, out, ECHO_HZ, start, stop))
            seen = abs(waves.phasor(time, rxn, ECHO_HZ, start, stop))
            ratio = seen / source if source > 0 else np.inf
            if command == LISTEN and ratio < ECHO_FOLLOW:
                follow.append(f"{ratio:.2f} of the echo at clock {a}")
            if command != LISTEN and ratio > ECHO_BLOCKED:
                block.append(f"{ratio:.2f} of the echo at clock {a}, commands {command:06b}")
    report.check(f"{script.name}: RXN follows the echo in receive", not follow, "; ".join(follow[:3]))
    report.check(f"{script.name}: RXN blocked outside receive", not block, "; ".join(block[:3]))


def judge(script, vectors, vdd, hvdd, hvss):
    report = Report()
    time = vectors["time"]
    clocks = len(script.expected)
    if time[-1] < clocks * TCLK:
        raise BenchError(f"{script.name}: the run ends at {time[-1] * 1e9:.0f} ns, before clock {clocks}")
    check_trace(report, script, sample_commands(time, vectors, clocks, vdd, "_drive"), "commands")
    check_trace(report, script, sample_commands(time, vectors, clocks, vdd, ""), "commands at the model")
    check_overlap(report, script, time, vectors, vdd)
    for segment in script.segments:
        for first, config in segment.bursts:
            check_burst(report, f"{script.name}: {segment.name}", first, config, time, vectors, hvdd, hvss)
    check_settled(report, script, time, vectors, hvdd)
    check_receive(report, script, time, vectors)
    return report


# runs

def cell_models(pdk_root=None):
    """The kit's Verilog files that model the clock gate in Icarus."""
    pdk_root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the clock gate has no model")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError(f"missing the kit's cell models {', '.join(missing)}")
    return models


def reset_test(folder):
    """Compile and run the Icarus reset test; return the unknown-output count."""
    build = folder / "np_timing_reset_tb.vvp"
    log = folder / "reset_test.log"
    sources = cell_models() + [ROOT / "rtl/np_timing.sv", ROOT / "tests/rtl/np_timing_reset_tb.sv"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "np_timing_reset_tb", "-o", str(build)]
    with open(log, "w") as stream:
        compiled = subprocess.run(command + [str(source) for source in sources],
                                  stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
        if compiled.returncode:
            raise BenchError(f"iverilog failed on the reset test, see {log}")
        ran = subprocess.run(["vvp", "-n", str(build)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, cwd=folder, timeout=300)
        stream.write(ran.stdout)
    return unknown_outputs(ran.stdout, ran.returncode)


def unknown_outputs(text, returncode=0):
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", text)
    if returncode or len(found) != 1:
        raise BenchError(f"the reset test gave exit status {returncode} and {len(found)} unknown_outputs lines")
    return int(found[0])


def spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", f"osdi '{osdi}'"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(script, folder, model_inc, vvp, supplies):
    (folder / f"{script.name}_stimulus.inc").write_text(stimulus(script))
    (folder / f"{script.name}.sp").write_text(deck(script, model_inc, vvp, supplies))
    raw = folder / f"{script.name}.raw"
    raw.unlink(missing_ok=True)
    log = folder / f"{script.name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{script.name}.sp"], stdout=stream, stderr=subprocess.STDOUT,
                              cwd=folder, env=environment, timeout=1800)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot open", line, re.I)]
    if done.returncode or trouble or not raw.exists():
        raise BenchError(f"ngspice failed on the {script.name} deck ({trouble[0][:120] if trouble else 'no raw file'}), "
                         f"see {log}")
    return rawfile.read(raw)


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--model-inc", help="a fitted model card, in place of running the fit")
    parser.add_argument("--osdi", default=str(ROOT / "build/model/np_channel.osdi"))
    options = parser.parse_args(argv)
    if not options.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        status = run(folder, options)
    except (BenchError, rawfile.RawError, waves.WaveError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return status


def run(folder, options):
    unknown = reset_test(folder)
    print(f"unknown_outputs = {unknown}", flush=True)

    vvp = ROOT / "build/rtl/np_timing.vvp"
    if not vvp.exists() or vvp.stat().st_mtime < (ROOT / "rtl/np_timing.sv").stat().st_mtime:
        raise BenchError(f"{vvp} is missing or older than rtl/np_timing.sv; run make rtl")
    if str(vvp) != str(vvp).lower():
        raise BenchError(f"ngspice lowercases the d_cosim path, and {vvp} has capitals")
    osdi = Path(options.osdi).resolve()
    if not osdi.exists():
        raise BenchError(f"{osdi} is missing; run make model")
    if options.model_inc:
        model_inc = Path(options.model_inc).resolve()
    else:
        fit = subprocess.run([sys.executable, "-m", "model.fit", "--dir", str(folder / "fit")], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "fit.log").write_text(fit.stdout)
        model_inc = folder / "fit/np_channel_model.inc"
        if fit.returncode or not model_inc.exists():
            raise BenchError(f"the model fit failed, see {folder / 'fit.log'}")

    spiceinit(folder, osdi)
    supplies = {name: corner_value(name) for name in ("vdd", "hvdd", "hvss")}
    vdd, hvdd, hvss = supplies["vdd"], supplies["hvdd"], supplies["hvss"]
    plans = scripts()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda script: simulate(script, folder, model_inc, vvp, supplies), plans))

    failed, checks = [], 0
    for script, vectors in zip(plans, results):
        report = judge(script, vectors, vdd, hvdd, hvss)
        failed += report.failed
        checks += report.checks
    for line in failed:
        print(f"note: failed check {line}")
    print(f"checks = {checks}")
    print(f"failures = {len(failed)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
