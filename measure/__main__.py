"""Print the figures of one bench run as 'name = number' lines.

python3 -m measure BENCH [--dir DIR] [--deck FILE]; DIR defaults to $SIGNOFF_DIR and FILE to DIR/run.sp.
"""

import argparse
import os
import re
import sys

from . import channel, core, netlist, parasitic, powerup, rawfile, waves, wiring

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def deck_params(path):
    """The plain-number .param values of a deck; the last definition wins, as in ngspice."""
    params = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            if re.match(r"\s*\.param\s", line, re.I):
                for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)(?=\s|$)", line.split(None, 1)[1]):
                    try:
                        params[name.lower()] = number(value)
                    except ValueError:
                        pass
    for name in ("vdd", "hvdd", "hvss"):
        if f"SIGNOFF_{name.upper()}" in os.environ:
            params[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
    missing = [name for name in ("vdd", "hvdd", "hvss") if name not in params]
    if missing:
        raise ValueError(f"{path} sets no {', '.join(missing)}")
    return params


def figures(bench, vectors, devices, params):
    found, notes = {}, []
    if bench == "core":
        return core.figures(vectors, devices, params), notes
    # The parasitic bench is the burst with the tub devices added, so it gets every burst figure.
    plain = "burst" if bench == "parasitic" else bench
    if plain in ("burst", "modes", "wake"):
        for name, (value, where) in channel.stress(vectors, devices).items():
            found[name] = value
            notes.append(f"{name} at {where}")
        found["npn_vce_max_v"], where = channel.npn_vce(vectors, devices)
        notes.append(f"npn_vce_max_v at {where}")
        # the same stress within the bursts alone, apart from the start of the run
        window = channel.stress(vectors, devices, channel.burst_mask(vectors, params["vdd"]))
        for name in ("hv_vgs_max", "lv_vmax"):
            value, where = window[f"{name}_v"]
            found[f"{name}_burst_v"] = value
            notes.append(f"{name}_burst_v at {where}")
    supplies = {"vhvdd": params["hvdd"], "vhvss": params["hvss"], "vvdd": params["vdd"]}
    if plain in ("burst", "modes"):
        found["feedthrough_mv"] = channel.feedthrough_mv(vectors, params["vdd"])
    if plain == "burst":
        found.update(channel.burst(vectors, params))
        found.update(channel.receive_vgs(vectors, params))
        found.update(channel.hazards(vectors, devices, params, notes))
        found.update(channel.pair_peak_figures(vectors, devices, params, notes))
        found.update(channel.shifter_delays(vectors, params, channel.burst_spans(vectors, params["vdd"])))
        found.update(channel.pulse_widths(vectors, params))
        found.update(parasitic.injection(vectors, devices, params["vdd"]))
        if bench == "burst":
            found.update(wiring.figures(vectors, devices, params["vdd"], notes=notes))
        if bench == "parasitic":
            found.update(parasitic.collector_charge(vectors, devices, params["vdd"]))
    elif bench == "wake":
        found.update(channel.wake(vectors, params))
        found["pair_leak_ua"] = channel.hazards(vectors, devices, params, notes)["pair_leak_ua"]
    elif bench == "ron":
        found["ron_ohm"] = channel.ron(vectors, params["ron_from"], params["ron_to"])
        found["ron_wake_ohm"] = channel.ron(vectors, params["ron_wake_from"], params["ron_wake_to"])
        found["rx_power_uw"] = channel.rail_power(vectors, supplies, params["rx_from"], params["rx_to"]) * 1e6
        found["rx_power_wake_uw"] = channel.rail_power(vectors, supplies, params["rx_wake_from"], params["rx_wake_to"]) * 1e6
    elif bench == "receive":
        for name, (value, _) in channel.stress(vectors, devices).items():
            found[name] = value
        burst = channel.burst(vectors, params)
        found.update({name: burst[name] for name in ("swing_pct", "edge_max_ns") if name in burst})
        found.update(channel.long_receive(vectors, devices, params))
    elif bench == "power":
        found.update(channel.power(vectors, supplies, params["hvdd"]))
        # An RZ cycle holds each rail for one pulse slot of its four.
        share = 2 * params["pw"] / (2 * params["pw"] + 2 * params["rzw"])
        floor = channel.power_floor(params["hvdd"], found["burst_mhz"] * 1e6, share)
        found["power_floor_mw"] = floor * 1e3
        found["power_floor_ratio"] = found["power_mw"] / found["power_floor_mw"]
    elif plain not in ("modes",):
        raise ValueError(f"no figures are defined for bench {bench}")
    return found, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--deck")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    deck = args.deck or os.path.join(args.dir, "run.sp")
    try:
        if args.bench.startswith("powerup_op"):
            # an operating point leaves no raw file, and its log says whether it converged
            with open(os.path.join(args.dir, "run.log"), errors="replace") as stream:
                found, notes = powerup.operating_figures(stream.read()), []
        else:
            params = deck_params(deck)
            devices = netlist.devices(deck)
            vectors = rawfile.read(os.path.join(args.dir, f"{args.bench}.raw"))
            if args.bench.startswith("powerup"):
                notes = []
                found = powerup.figures(vectors, devices, params, notes)
            else:
                found, notes = figures(args.bench, vectors, devices, params)
    except (ValueError, KeyError, OSError) as error:
        print(f"measure {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
