"""Figures of the routed np_timing from the flow's reports and the one-corner timing sessions.

python3 -m measure.flow WORK, where WORK is the flow's WORK_HOME with sta_CORNER.log beside it.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
# supply of each corner's Liberty, for the power of the clock port's net
VOLTS = {"slow": 1.60, "fast": 1.95}
POWER_CORNER = "fast"
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# pins taken straight on the clock, each of which the session must time
SYNCHRONOUS = (["fire"] + [f"start[{bit}]" for bit in range(12)] + [f"pw[{bit}]" for bit in range(5)]
               + [f"rzw[{bit}]" for bit in range(5)] + [f"ncyc[{bit}]" for bit in range(6)])


class FlowError(ValueError):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def timing(text):
    """Worst setup and hold slack in ns, logic cell area and antenna counts of one corner's session."""
    number = NUMBER
    return {
        "setup": float(one(rf"^worst slack max {number}\s*$", text, "setup slack")),
        "hold": float(one(rf"^worst slack min {number}\s*$", text, "hold slack")),
        "area": float(one(rf"^logic_area_um2 {number}\s*$", text, "cell area")),
        "antenna_nets": int(one(r"\bFound (\d+) net violations\.", text, "antenna nets")),
        "antenna_pins": int(one(r"\bFound (\d+) pin violations\.", text, "antenna pins")),
    }


def pin_paths(text):
    """The clock period and {(check, pin): (slack, input delay)} of every synchronous pin, in ns."""
    period = float(one(rf"^clock_period {NUMBER}\s*$", text, "clock period"))
    paths = {}
    for check, pin, rest in re.findall(r"(?m)^pin (\S+) (\S+) (.*)$", text):
        match = re.fullmatch(rf"slack {NUMBER} input_delay {NUMBER}\s*", rest)
        if check not in ("setup", "hold") or not match:
            raise FlowError(f"pin {check} {pin}: cannot read {rest.strip()!r}")
        if (check, pin) in paths:
            raise FlowError(f"pin {check} {pin} is timed twice")
        paths[(check, pin)] = (float(match[1]), float(match[2]))
    missing = [f"{check} {pin}" for pin in SYNCHRONOUS for check in ("setup", "hold") if (check, pin) not in paths]
    if missing:
        raise FlowError(f"no path timed for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return period, paths


def pin_times(period, paths):
    """Setup and hold time at the pins in ns, the worst over the pins, each as (time, pin).

    A pin's data may arrive as late as its input delay plus the setup slack, so its setup time
    before the capturing edge is the period less both. It may change as early as its input delay
    less the hold slack, which is its hold time after the edge.
    """
    setups = {pin: period - delay - slack for (check, pin), (slack, delay) in paths.items() if check == "setup"}
    holds = {pin: delay - slack for (check, pin), (slack, delay) in paths.items() if check == "hold"}
    if not setups or not holds:
        raise FlowError("no setup or no hold path of a synchronous pin")
    setup = max(setups, key=setups.get)
    hold = max(holds, key=holds.get)
    return (setups[setup], setup), (holds[hold], hold)


def reset_release(text):
    """Recovery and removal slack in ns of the synchronized reset at the state registers."""
    return {check: float(one(rf"^reset_{check} slack {NUMBER}\s*$", text, f"reset {check} slack"))
            for check in ("recovery", "removal")}


def clock_gate(text):
    """Setup and hold slack in ns at the clock gate's enable, and the registers behind the gate and on the free clock."""
    gates = int(one(r"^clock_gates (\d+)\s*$", text, "clock gate count"))
    if gates != 1:
        raise FlowError(f"the routed block has {gates} clock gates, expected one")
    found = {check: float(one(rf"^gate_{check} slack {NUMBER}\s*$", text, f"gate enable {check} slack"))
             for check in ("setup", "hold")}
    if re.search(r"(?m)^registers clocked from elsewhere", text):
        raise FlowError("some registers are clocked neither from the gate nor from the clock port")
    gated, free = one(r"^registers gated (\d+) free (\d+)\s*$", text, "gated and free registers")
    found["gated"], found["free"] = int(gated), int(free)
    return found


def idle_power(text):
    """Total power in uW of one session with every input static and the clock running."""
    sections = re.findall(r"(?ms)^idle_power begin\s*$(.*?)^idle_power end\s*$", text)
    if len(sections) != 1:
        raise FlowError(f"{len(sections)} idle power sections, expected one")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", sections[0], "idle total power")
    try:
        value = float(total) * 1e6
    except ValueError:
        raise FlowError(f"idle total power reads {total}") from None
    if not math.isfinite(value) or value < 0:
        raise FlowError(f"idle total power reads {total}")
    return value


def clock_input(text, corner):
    """Power in uW that the driver outside the block spends on the clock port's net, C V^2 / T."""
    load = float(one(rf"^clock_input_load_pf {NUMBER}\s*$", text, "clock port load"))
    period = float(one(rf"^clock_period {NUMBER}\s*$", text, "clock period"))
    if load <= 0 or period <= 0:
        raise FlowError(f"clock port load {load} pF or period {period} ns is not positive")
    return load * 1e-12 * VOLTS[corner] ** 2 / (period * 1e-9) * 1e6


def worst_corner(entries):
    """The largest of (time, pin, corner) entries, which is the worst pin time."""
    if not entries:
        raise FlowError("no corner to compare")
    return max(entries, key=lambda entry: entry[0])


def worst(slacks):
    """The smaller slack and its check, from a {check: slack} mapping."""
    if not slacks:
        raise FlowError("no slack to compare")
    name = min(slacks, key=slacks.get)
    return slacks[name], name


def route_drc(report, metrics):
    """Violations left by detailed routing, from its DRC report and its metric, the larger of the two."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and not listed:
        raise FlowError("the routing DRC report has text but no violation line that can be read")
    data = json.loads(metrics)
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError("the routing metrics give no detailedroute__route__drc_errors")
    return max(listed, int(data["detailedroute__route__drc_errors"]))


def power(report, corner):
    """Total power in mW of one corner from the flow's final report."""
    if "report_power" not in report:
        raise FlowError("the final report has no report_power section")
    sections = re.split(r"(?m)^Corner: (\w+)\s*$", report.split("report_power", 1)[1])
    tables = {name: text.split("=====", 1)[0] for name, text in zip(sections[1::2], sections[2::2])}
    if corner not in tables:
        raise FlowError(f"the final report has no power table for the {corner} corner")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", tables[corner], f"total power at {corner}")
    try:
        return float(total) * 1e3
    except ValueError:
        raise FlowError(f"total power at {corner} reads {total}") from None


def figures(work):
    work = Path(work)
    results = work / "results/sky130hd/np_timing/base"
    reports = work / "reports/sky130hd/np_timing/base"
    logs = work / "logs/sky130hd/np_timing/base"
    needed = [results / "6_final.odb", reports / "5_route_drc.rpt", logs / "5_2_route.json", reports / "6_finish.rpt"]
    needed += [work / f"sta_{corner}.log" for corner in CORNERS]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")

    found, antennas, areas, setups, holds, registers = {}, [], [], [], [], []
    for corner in CORNERS:
        text = (work / f"sta_{corner}.log").read_text(errors="replace")
        session = timing(text)
        slack, check = worst({"setup": session["setup"], "hold": session["hold"]})
        found[f"slack_{corner}_ns"] = slack
        found[f"setup_{corner}_ns"] = session["setup"]
        found[f"hold_{corner}_ns"] = session["hold"]
        for name, value in reset_release(text).items():
            found[f"reset_{name}_{corner}_ns"] = value
        gate = clock_gate(text)
        found[f"gate_setup_{corner}_ns"] = gate["setup"]
        found[f"gate_hold_{corner}_ns"] = gate["hold"]
        registers.append((gate["gated"], gate["free"]))
        found[f"idle_power_{corner}_uw"] = idle_power(text)
        found[f"clock_input_{corner}_uw"] = clock_input(text, corner)
        (setup, setup_pin), (hold, hold_pin) = pin_times(*pin_paths(text))
        setups.append((setup, setup_pin, corner))
        holds.append((hold, hold_pin, corner))
        antennas.append(session["antenna_nets"] + session["antenna_pins"])
        areas.append(session["area"])
    found["pin_setup_ns"], setup_pin, setup_corner = worst_corner(setups)
    found["pin_hold_ns"], hold_pin, hold_corner = worst_corner(holds)
    notes = [f"pin_setup_ns is set by {setup_pin} at the {setup_corner} corner",
             f"pin_hold_ns is set by {hold_pin} at the {hold_corner} corner"]
    if len(set(areas)) != 1:
        raise FlowError(f"the sessions read different cell areas {areas}")
    if len(set(registers)) != 1:
        raise FlowError(f"the sessions count different gated and free registers {registers}")
    found["gated_registers"], found["free_registers"] = registers[0]
    drc = route_drc((reports / "5_route_drc.rpt").read_text(errors="replace"), (logs / "5_2_route.json").read_text())
    found["violations"] = drc + max(antennas)
    found["area_um2"] = areas[0]
    found["power_mw"] = power((reports / "6_finish.rpt").read_text(errors="replace"), POWER_CORNER)
    return found, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow WORK", file=sys.stderr)
        return 2
    try:
        found, notes = figures(argv[0])
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
