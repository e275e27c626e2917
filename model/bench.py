"""Model bench: fit at this corner, then one burst on transistors and on the model, edge by edge.

Run by signoff as the command of bench model; prints "name = number" lines and exits non-zero when
a run, the fit or a measurement fails.
"""

import os
import sys
from pathlib import Path

from measure import channel, waves
from measure.rawfile import RawError, read, voltage

from . import commands, fit, spice

NS = 1e9
KINDS = ("rise", "return_from_high", "fall", "return_from_low")

# receive before the fire, long enough for the bias to settle, and after the return
BEFORE, AFTER = 24, 10


class BenchError(ValueError):
    pass


def board():
    """Supplies through the board and package, loads on OUT and RXN, and the reference, as in the channel benches."""
    return """* supplies
vhvdd hvdd_source 0 {hvdd}
rhvdd_source hvdd_source hvdd_board 0.1
chvdd_board hvdd_board 0 100n
rhvdd hvdd_board hvdd_wire 0.5
lhvdd hvdd_wire hvdd 2n
vhvss hvss_source 0 {hvss}
rhvss_source hvss_source hvss_board 0.1
chvss_board hvss_board 0 100n
rhvss hvss_board hvss_wire 0.5
lhvss hvss_wire hvss 2n
vvdd vdd_source 0 {vdd}
rvdd_source vdd_source vdd_board 0.1
cvdd_board vdd_board 0 100n
rvdd vdd_board vdd_wire 0.5
lvdd vdd_wire vdd 2n
vground gnd_source 0 0
rgnd_source gnd_source gnd_board 0.1
cgnd_board gnd_board 0 100n
rgnd gnd_board gnd_wire 0.5
lgnd gnd_wire vgnd 2n

* element and LNA input
cout out 0 18p
rout out 0 17k
crxn rxn 0 5p
rrxn rxn 0 10k

* reference
iiref 0 iref pwl(0 0 0.1n 0 1.1n 10u)
riref iref 0 10meg
ciref iref 0 1p
"""


def transistor_deck(clocks, supplies, header, netlist, raw, step="0.5n"):
    """The whole channel on transistors: np_channel's wiring of the corner's cells."""
    body = "\n".join([
        spice.channel_wiring(),
        "xdut hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_channel",
        board(),
        "* commands from the generator's sequence",
        commands.sources(clocks, supplies["vdd"]),
        "* floating gates as in receive before any burst: RZP on, RZN released but not on",
        ".ic v(xdut.xcore.gp)={hvdd} v(xdut.xcore.sp)=0 v(xdut.xcore.gn)=-0.6 v(xdut.xcore.sn)=0",
        ".save v(out) v(rxn) v(up) v(down) v(rzp) v(rzn) v(tx) v(sleep) v(hvdd) v(hvss) v(vdd) v(vgnd)",
        ".control",
        f"tran 0.05n {commands.end_time(clocks):.6g} 0 {step}",
        f"write {raw}",
        ".endc",
    ])
    return spice.deck("channel burst on transistors", header, netlist, body, supplies)


def model_deck(clocks, supplies, card, raw, step="0.5n"):
    """The same burst on the fitted model."""
    body = "\n".join([
        ".option method=gear",
        f".include {card}",
        "N1 hvdd hvss vdd vgnd iref up down rzp rzn tx sleep out rxn np_fit",
        board(),
        "* commands from the generator's sequence",
        commands.sources(clocks, supplies["vdd"]),
        ".save v(out) v(rxn) v(up) v(down) v(rzp) v(rzn) v(tx) v(sleep) v(hvdd) v(hvss) v(vdd) v(vgnd)",
        ".control",
        f"tran 0.05n {commands.end_time(clocks):.6g} 0 {step}",
        f"write {raw}",
        ".endc",
    ])
    return spice.deck("channel burst on the model", None, None, body, supplies)


def edge_figures(vectors, supplies, ncyc, rzw=5):
    """Worst 10-90% time of each rail-zero edge kind of one RZ burst, by the channel benches' own code."""
    time, out, vdd = vectors["time"], voltage(vectors, "out"), supplies["vdd"]
    ups = channel.command_pulses(vectors, "up", vdd)
    downs = channel.command_pulses(vectors, "down", vdd)
    if len(ups) != ncyc or len(downs) != ncyc:
        raise BenchError(f"{len(ups)} up and {len(downs)} down commands, {ncyc} of each expected")
    spans = []
    for span, sign, rail in [(span, +1, supplies["hvdd"]) for span in ups] + [(span, -1, supplies["hvss"]) for span in downs]:
        level = channel.plateau(time, out, *span)
        if level / rail < 0.5:
            raise BenchError(f"the output reaches only {level:.3g} V in the command from {span[0]:g} s")
        spans.append((span, sign, level))
    return channel.edges(time, out, sorted(spans), rzw * commands.CLOCK + 2 * commands.CLOCK)


def agreement(transistors, model):
    """Largest relative error of the model over the four edge kinds, in percent, and each kind's error."""
    errors = {}
    for kind in KINDS:
        reference = transistors[f"edge_{kind}_ns"]
        if not reference > 0:
            raise BenchError(f"the transistors' {kind} edge is {reference:g} ns")
        errors[kind] = 100 * abs(model[f"edge_{kind}_ns"] - reference) / reference
    return max(errors.values()), errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        print("model.bench: error: SIGNOFF_DIR not set: run through signoff", file=sys.stderr)
        return 1
    try:
        card, fitted = fit.fit_corner(folder)
        header, netlist = spice.corner_setup()
        supplies = spice.params()

        clocks = commands.burst(start=0, pw=5, rzw=5, ncyc=4, before=BEFORE, after=AFTER)
        spice.run(folder, "transistors", transistor_deck(clocks, supplies, header, netlist, "transistors.raw"),
                  raw="transistors.raw")
        spice.run(folder, "model", model_deck(clocks, supplies, "np_channel_model.inc", "model.raw"),
                  raw="model.raw", osdi=True)
        transistors = edge_figures(read(folder / "transistors.raw"), supplies, ncyc=4)
        model = edge_figures(read(folder / "model.raw"), supplies, ncyc=4)
        worst, errors = agreement(transistors, model)
    except (BenchError, fit.FitError, commands.SequenceError, RawError, spice.RunError, waves.WaveError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1

    print(f"edge_err_pct = {worst:.6g}")
    for kind in KINDS:
        print(f"edge_{kind}_ns = {transistors[f'edge_{kind}_ns']:.6g}")
        print(f"model_edge_{kind}_ns = {model[f'edge_{kind}_ns']:.6g}")
        print(f"edge_{kind}_err_pct = {errors[kind]:.6g}")
    print(f"edge_max_ns = {transistors['edge_max_ns']:.6g}")
    print(f"model_edge_max_ns = {model['edge_max_ns']:.6g}")
    for line in fit.printed(card, fitted):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
