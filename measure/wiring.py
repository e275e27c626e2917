"""Wiring resistance and current density of the core's switch paths and tap rings, from the layout's record."""

import argparse
import os
import sys
from collections import defaultdict

import numpy as np

from . import channel
from .channel import CORE, FigureError, command_pulses

RECORD = "build/layout/np_core.wiring"

# tech LEF: Ohm per cut, Ohm per square, A per cut (average), A per um (average, rms)
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
SHEET_OHM = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
CUT_AMP = {"mcon": 0.36e-3, "via1": 0.29e-3, "via2": 0.48e-3, "via3": 0.48e-3}
METAL_AMP = {"m1": (2.8e-3, 6.1e-3), "m2": (2.8e-3, 6.1e-3), "m3": (6.8e-3, 14.9e-3), "m4": (6.8e-3, 14.9e-3)}

# Switch paths: their devices in the layout, each with the two nets of its channel. A pair's
# devices join their common node on a metal3 bridge between their source plates, so the riser and
# landing of that node to its track are not on the pair's path.
BRIDGED = {"riser", "landing"}
PATHS = {
    "mp": [("xmp", "OUT", "HVDD")],
    "mn": [("xmn", "OUT", "HVSS")],
    "rzp": [("xrzp_out", "OUT", "sp"), ("xrzp_xr", "xr", "sp")],
    "rzn": [("xrzn_out", "OUT", "sn"), ("xrzn_xr", "xr", "sn")],
    "rzp_clamp": [("xrzp_clamp", "gp", "sp")],
    "rzp_driver": [("xrzp_driver", "gp", "DP")],
    "rzn_driver": [("xrzn_driver", "gn", "XN")],
    "shunt": [("xshunt", "xr", "VGND")],
    "series": [("xseries", "xr", "RXN")],
}
SHUNT = "shunt"


class WiringError(ValueError):
    pass


# Record

def read_record(path, wells=None):
    """{(device, net): [(stage, kind, layer, value, size)]} and the ring lines; wells, a dict, gets the well lines.

    A cut line gives kind "cut", value its cut count; a metal line gives kind "metal", value its
    width and size its length, both in um.
    """
    terminals, rings = defaultdict(list), {}
    try:
        stream = open(path)
    except OSError as error:
        raise WiringError(f"cannot read the wiring record {path}: {error}") from None
    with stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "cut" and len(words) == 10:
                    _, device, net, stage, layer, count = words[:6]
                    if layer not in CUT_OHM or int(count) < 1:
                        raise ValueError
                    terminals[device, net].append((stage, "cut", layer, int(count), None))
                elif words[0] == "metal" and len(words) == 7:
                    _, device, net, stage, layer, width, length = words
                    width, length = float(width), float(length)
                    if layer not in SHEET_OHM or width <= 0 or length < 0:
                        raise ValueError
                    terminals[device, net].append((stage, "metal", layer, width, length))
                elif words[0] == "ring" and len(words) == 8:
                    rings[words[1]] = (words[2], words[3], *map(float, words[4:]))
                elif words[0] == "well" and len(words) == 6:
                    x1, y1, x2, y2 = map(float, words[2:])
                    if x2 <= x1 or y2 <= y1:
                        raise ValueError
                    if wells is not None:
                        wells[words[1]] = (x1, y1, x2, y2)
                else:
                    raise ValueError
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable line: {line.strip()}") from None
    if not terminals:
        raise WiringError(f"{path} records no terminal")
    return dict(terminals), rings


def conductance(kind, layer, value, size):
    if kind == "cut":
        return value / CUT_OHM[layer]
    if size == 0:
        return float("inf")
    return value / (SHEET_OHM[layer] * size)


def stages(lines):
    """{stage: [line]} in the order the stages first appear."""
    found = {}
    for line in lines:
        found.setdefault(line[0], []).append(line)
    return found


def resistance(lines):
    """Series sum over the stages of the parallel conductance of each stage's lines."""
    total = 0.0
    for stage, group in stages(lines).items():
        kinds = {line[1] for line in group}
        if len(kinds) > 1:
            raise WiringError(f"stage {stage} mixes cuts and metal")
        conductances = [conductance(*line[1:]) for line in group]
        if not all(np.isinf(conductances)):
            total += 1.0 / sum(conductances)
    return total


def terminal(terminals, device, net):
    try:
        return terminals[device, net]
    except KeyError:
        raise WiringError(f"the wiring record has no terminal {device} {net}") from None


def path_resistance(terminals, path):
    members = PATHS[path]
    total = 0.0
    for device, *nets in members:
        for net in nets:
            lines = terminal(terminals, device, net)
            if len(members) > 1 and net == members[0][2]:
                lines = [line for line in lines if line[0] not in BRIDGED]
            total += resistance(lines)
    return total


def ratings(lines, average, rms):
    """Worst current-to-rating ratio over a terminal's cuts and metal, and the stage where it falls.

    The terminal's current divides among a stage's lines in proportion to their conductance, and
    among a line's cuts evenly. Cuts have an average rating only.
    """
    worst, where = 0.0, ""
    for stage, group in stages(lines).items():
        conductances = np.array([conductance(*line[1:]) for line in group])
        if np.isinf(conductances).any():
            shares = np.isinf(conductances) / np.isinf(conductances).sum()
        else:
            shares = conductances / conductances.sum()
        for share, (_, kind, layer, value, size) in zip(shares, group):
            if kind == "cut":
                ratio = share * average / value / CUT_AMP[layer]
            else:
                limit_average, limit_rms = METAL_AMP.get(layer, (None, None))
                if limit_average is None:
                    raise WiringError(f"no current rating for {layer}")
                ratio = max(share * average / (value * limit_average), share * rms / (value * limit_rms))
            if ratio > worst:
                worst, where = ratio, f"{stage} {layer}"
    return worst, where


# Devices and their currents in the burst

def switch_devices(devices):
    """{layout device name: [extracted fingers]}, found by their nets and kinds."""
    pull_up, pull_down, pairs = channel.output_paths(devices)
    core = [device for device in devices if device.is_mos and device.name.startswith(CORE)]

    def diffusions(device):
        return {device.nodes[0], device.nodes[2]}

    def pick(test):
        return [device for device in core if test(device)]

    found = {
        "xmp": pull_up,
        "xmn": pull_down,
        "xrzp_out": pairs["gp"],
        "xrzn_out": pairs["gn"],
        "xrzp_xr": pick(lambda d: d.is_hv and d.is_nmos and d.nodes[1] == CORE + "gp" and CORE + "xr" in diffusions(d)),
        "xrzn_xr": pick(lambda d: d.is_hv and d.is_nmos and d.nodes[1] == CORE + "gn" and CORE + "xr" in diffusions(d)),
        "xrzp_clamp": pick(lambda d: d.is_hv and d.is_nmos and diffusions(d) == {CORE + "gp", CORE + "sp"}),
        "xrzp_driver": pick(lambda d: d.is_hv and not d.is_nmos and CORE + "gp" in diffusions(d)),
        "xrzn_driver": pick(lambda d: d.is_hv and d.is_nmos and CORE + "gn" in diffusions(d) and CORE + "sn" not in diffusions(d)),
        "xshunt": pick(lambda d: d.is_lv and d.nodes[1] == CORE + "shunt_gate" and CORE + "xr" in diffusions(d)),
        "xseries": pick(lambda d: d.is_lv and d.nodes[1] == CORE + "series_gate" and CORE + "xr" in diffusions(d)),
    }
    missing = [name for name, fingers in found.items() if not fingers]
    if missing:
        raise FigureError(f"the deck has no device for {', '.join(missing)}")
    return found


def probe_vectors(devices):
    """The .save names of every switch finger's drain current and output conductance."""
    return [f"@m.{device.name}.m{device.model}[{quantity}]" for fingers in switch_devices(devices).values()
            for device in fingers for quantity in ("id", "gds")]


def settled_cycles(vectors, vdd):
    """[(start, stop)] of every whole burst cycle but the first of each burst."""
    starts = [start for start, _ in command_pulses(vectors, "up", vdd)]
    if len(starts) < 3:
        raise FigureError(f"the run has {len(starts)} up commands, too few for a settled cycle")
    spacing = np.diff(starts)
    period = float(np.median(spacing))
    windows = []
    for index, gap in enumerate(spacing):
        first_of_burst = index == 0 or spacing[index - 1] > 1.5 * period
        if gap < 1.5 * period and not first_of_burst:
            windows.append((starts[index], starts[index + 1]))
    if not windows:
        raise FigureError("no burst has a settled cycle")
    return windows


def statistics(time, flow, windows):
    """(average of the magnitude, rms) over the windows together."""
    area = square = span = 0.0
    for start, stop in windows:
        grid = np.union1d(time[(time >= start) & (time <= stop)], [start, stop])
        sample = np.interp(grid, time, flow)
        area += np.trapezoid(np.abs(sample), grid)
        square += np.trapezoid(sample ** 2, grid)
        span += stop - start
    return area / span, float(np.sqrt(square / span))


def on_resistance(vectors, fingers):
    """Inverse of the highest summed gds of a switch's fingers over the run."""
    total = sum(channel.current(vectors, device, "gds") for device in fingers)
    if not np.all(np.isfinite(total)) or not np.max(total) > 0:
        raise FigureError(f"{fingers[0].name} and its fingers never conduct")
    return float(1.0 / np.max(total))


def device_flow(vectors, fingers):
    """Summed finger current magnitude of a switch."""
    return sum(np.abs(channel.current(vectors, device, "id")) for device in fingers)


# Figures

def figures(vectors, devices, vdd, record=RECORD, notes=None):
    """Each path's wiring, the worst path against its channel, the worst current ratio and each ring's tie.

    The extraction is capacitance-only, so the wiring comes from build/layout/np_core.wiring, which
    layout/np_core.tcl writes as it paints each via array and strap. Lines of one terminal (a device
    and a net) with the same stage are in parallel, and its stages are in series.

    Each terminal carries its device's channel current, summed over the extracted fingers. Average
    and rms are taken over the settled cycles (every whole cycle but the first of each burst). The
    average is that of the magnitude, the conservative reading for a current that flips direction.
    A channel's on-resistance is the inverse of the highest gds, summed over the fingers, that the
    device reaches anywhere in the run, its fully-on channel at the corner. That also covers the
    series switch, which conducts only in receive. Ratings and resistances are the kit's
    sky130_fd_sc_hd nominal tech LEF's.
    """
    terminals, rings = read_record(record)
    fingers = switch_devices(devices)
    windows = settled_cycles(vectors, vdd)
    time = vectors["time"]
    found, ron = {}, {}
    worst, worst_where = 0.0, ""
    for name, group in fingers.items():
        average, rms = statistics(time, device_flow(vectors, group), windows)
        ron[name] = on_resistance(vectors, group)
        nets = [item for path in PATHS.values() for item in path if item[0] == name][0][1:]
        for net in nets:
            ratio, where = ratings(terminal(terminals, name, net), average, rms)
            if ratio > worst:
                worst, worst_where = ratio, f"{name} {net} {where}, {average * 1e3:.3g} mA average, {rms * 1e3:.3g} mA rms"
    share, share_where = 0.0, ""
    for path, members in PATHS.items():
        wiring = path_resistance(terminals, path)
        found[f"wiring_{path}_ohm"] = wiring
        if path == SHUNT:
            continue
        channel_ohm = sum(ron[device] for device, *_ in members)
        percent = 100.0 * wiring / channel_ohm
        if notes is not None:
            notes.append(f"wiring_{path}_ohm against a {channel_ohm:.4g} Ohm channel, {percent:.3g}%")
        if percent > share:
            share, share_where = percent, path
    found["wiring_shunt_ohm"] = found.pop(f"wiring_{SHUNT}_ohm")
    found["wiring_ron_pct"] = share
    found["current_ratio"] = worst
    for name in sorted(rings):
        found[f"{name}_ohm"] = resistance(terminal(terminals, name, rings[name][0]))
    if notes is not None:
        notes.append(f"wiring_ron_pct on the {share_where} path")
        notes.append(f"current_ratio at {worst_where}")
    return found


# Tie resistances of the rings for the parasitic bench

def rings_include(record=RECORD):
    """.param lines of each ring's tie resistance (r_ring_NAME) and each well's area and perimeter (a_NAME, p_NAME)."""
    wells = {}
    terminals, rings = read_record(record, wells)
    if not rings or not wells:
        raise WiringError(f"{record} records {len(rings)} rings and {len(wells)} wells")
    lines = ["* Tie resistance of each tap ring of np_core to its rail, and each well's area (um2) and",
             "* perimeter (um), from the drawn geometry.",
             f"* Generated by python3 -m measure.wiring rings {record}; do not edit."]
    for name in sorted(rings):
        lines.append(f".param r_{name}={resistance(terminal(terminals, name, rings[name][0])):.4g}")
    for name in sorted(wells):
        x1, y1, x2, y2 = wells[name]
        lines.append(f".param a_{name}={(x2 - x1) * (y2 - y1):.5g} p_{name}={2 * (x2 - x1 + y2 - y1):.5g}")
    return "\n".join(lines) + "\n"


# The burst with the wiring lumped in, outside CI

def lumped_core(text, devices, terminals):
    """np_core's subcircuit text with each switch terminal's wiring resistance put in series.

    devices come from the flattened run deck, so their names (xdut.xcore.x12) give the local
    instance names (X12) in the subcircuit. Each finger's diffusion on a terminal's net moves to a
    node of its own, joined to the net through the terminal's resistance; bodies stay on the nets.
    """
    fingers = switch_devices(devices)
    local = {device.name.rsplit(".", 1)[1].lower(): name for name, group in fingers.items() for device in group}
    lines, added, moved = [], [], set()
    inside = False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "np_core"
        if inside and words and words[0].lower() in local:
            name = local[words[0].lower()]
            nets = [item for path in PATHS.values() for item in path if item[0] == name][0][1:]
            for position in (1, 3):
                net = words[position]
                match = [item for item in nets if item.lower() == net.lower()]
                if not match:
                    raise WiringError(f"{words[0]} ({name}) has no recorded terminal on {net}")
                words[position] = f"{net}_{name}"
                moved.add((name, match[0], net))
            line = " ".join(words)
        if inside and words and words[0].lower() == ".ends":
            for name, net, spelled in sorted(moved):
                lines_of = terminal(terminals, name, net)
                members = [path for path in PATHS.values() if path[0][0] == name or any(item[0] == name for item in path)][0]
                if len(members) > 1 and net == members[0][2]:
                    lines_of = [entry for entry in lines_of if entry[0] not in BRIDGED]
                added.append(f"rwire_{name}_{net} {spelled}_{name} {spelled} {resistance(lines_of):.5g}")
            lines += added
            inside = False
        lines.append(line)
    if not added:
        raise WiringError("the deck has no np_core subcircuit with switch devices")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring")
    parser.add_argument("command", choices=["rings", "paths", "lumped"])
    parser.add_argument("record", nargs="?", default=RECORD)
    parser.add_argument("--run", help="lumped: a burst run folder, whose cells.spice gets the resistances")
    parser.add_argument("--saves", help="lumped: also write .save lines for the devices' own terminal nodes here")
    args = parser.parse_args(argv)
    try:
        if args.command == "lumped":
            if not args.run:
                parser.error("lumped needs --run")
            from . import netlist
            terminals, _ = read_record(args.record)
            cells = os.path.join(args.run, "cells.spice")
            with open(cells) as stream:
                text = stream.read()
            devices = netlist.devices(os.path.join(args.run, "run.sp"))
            lumped = lumped_core(text, devices, terminals)
            if args.saves:
                with open(args.saves, "w") as stream:
                    for line in lumped.split("\n"):
                        if line.startswith("rwire_"):
                            stream.write(f".save v({CORE}{line.split()[1].lower()})\n")
            sys.stdout.write(lumped)
        elif args.command == "rings":
            sys.stdout.write(rings_include(args.record))
        else:
            terminals, rings = read_record(args.record)
            for path in PATHS:
                print(f"wiring_{path}_ohm = {path_resistance(terminals, path):.4g}")
            for name in sorted(rings):
                print(f"{name}_ohm = {resistance(terminal(terminals, name, rings[name][0])):.4g}")
    except (WiringError, OSError) as error:
        print(f"measure.wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
