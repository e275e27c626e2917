"""Figures of the whole-channel benches, from a raw file and the flattened deck."""

import numpy as np

from . import waves
from .rawfile import voltage

CLOCK_HZ = 150e6
NS, MV, UA = 1e9, 1e3, 1e6

# Instance paths of the channel and its core in every bench.
CHANNEL = "xdut."
CORE = "xdut.xcore."


class FigureError(ValueError):
    pass


# Stress

def stress(vectors, devices, mask=None):
    """Worst |VGS| and |VDS| of the g5v0d10v5 devices and worst terminal-pair voltage of the 1.8 V ones.

    mask, a boolean array over the time points, limits the search to those points.
    """
    worst = {"hv_vgs_max_v": (0.0, ""), "hv_vds_max_v": (0.0, ""), "lv_vmax_v": (0.0, "")}
    if mask is None:
        mask = np.ones(len(vectors["time"]), dtype=bool)
    if not mask.any():
        raise FigureError("the stress window holds no time point")

    def keep(key, value, name):
        value = float(np.max(value[mask]))
        if value > worst[key][0]:
            worst[key] = (value, name)

    # Only the channel's own devices; the bench's logic drivers are not part of it.
    hv = [device for device in devices if device.is_hv and device.name.startswith(CHANNEL)]
    lv = [device for device in devices if device.is_lv and device.name.startswith(CHANNEL)]
    if not hv or not lv:
        raise FigureError(f"the deck has {len(hv)} g5v0d10v5 and {len(lv)} 1.8 V devices; both kinds are expected")
    for device in hv:
        drain, gate, source, _ = (voltage(vectors, node) for node in device.nodes)
        # The electrical source is the lower diffusion of an nfet and the higher one of a pfet.
        electrical = np.minimum(drain, source) if device.is_nmos else np.maximum(drain, source)
        keep("hv_vgs_max_v", np.abs(gate - electrical), device.name)
        keep("hv_vds_max_v", np.abs(drain - source), device.name)
    for device in lv:
        terminals = [voltage(vectors, node) for node in device.nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                keep("lv_vmax_v", np.abs(terminals[first] - terminals[second]), device.name)
    return worst


# The core's isolated p-wells sit in one deep n-well tied to GND (the layout's tie, not a schematic
# device: the schematics carry no tub diodes).
DEEP_NWELL_TIE = "vgnd"
SUBSTRATE = "hvss"


def isolated_nfets(devices):
    """The core's g5v0d10v5 nfets whose body is an isolated p-well rather than the substrate."""
    return [device for device in devices if device.is_hv and device.is_nmos and device.name.startswith(CORE)
            and device.nodes[3] != SUBSTRATE]


def npn_vce(vectors, devices):
    """Largest collector-emitter voltage of the vertical NPN under the core's isolated p-wells.

    The emitters are the n+ diffusions of the nfets in each well, the collector is the deep n-well.
    """
    found = isolated_nfets(devices)
    if not found:
        raise FigureError("the core has no nfet in an isolated p-well")
    collector = voltage(vectors, DEEP_NWELL_TIE)
    worst = (0.0, "")
    for device in found:
        for emitter in (device.nodes[0], device.nodes[2]):
            value = float(np.max(collector - voltage(vectors, emitter)))
            if value > worst[0]:
                worst = (value, device.name)
    return worst


# Commands and output

def command_pulses(vectors, name, vdd):
    return waves.pulses(vectors["time"], voltage(vectors, name), vdd / 2)


def tx_windows(vectors, vdd, after):
    """Each interval from tx rising to `after` seconds past its fall."""
    time = vectors["time"]
    tx = voltage(vectors, "tx")
    rises = list(waves.crossings(time, tx, vdd / 2, +1))
    falls = list(waves.crossings(time, tx, vdd / 2, -1))
    if tx[0] > vdd / 2:
        rises.insert(0, time[0])
    windows = []
    for start in rises:
        later = [fall for fall in falls if fall > start]
        windows.append((start, min(later[0] + after, time[-1]) if later else time[-1]))
    return windows


def burst_spans(vectors, vdd, after=500e-9):
    """The tx windows that hold an up command: each burst from its arming to `after` past its return.

    A window that opens with the run (tx high from the start) begins at the first up command
    instead, so that the start of the run, when the command pins take their first values, is left
    to the whole-run figures.
    """
    time = vectors["time"]
    ups = command_pulses(vectors, "up", vdd)
    spans = []
    for start, stop in tx_windows(vectors, vdd, after):
        inside = [up for up, _ in ups if start <= up <= stop]
        if inside:
            spans.append((inside[0] if start <= time[0] else start, stop))
    if not spans:
        raise FigureError("no tx window holds an up command")
    return spans


def burst_mask(vectors, vdd):
    time = vectors["time"]
    mask = np.zeros(len(time), dtype=bool)
    for start, stop in burst_spans(vectors, vdd):
        mask |= (time >= start) & (time <= stop)
    return mask


def feedthrough_mv(vectors, vdd):
    time, rxn = vectors["time"], voltage(vectors, "rxn")
    windows = tx_windows(vectors, vdd, 500e-9)
    if not windows:
        raise FigureError("tx never rises, so there is no feedthrough window")
    return max(float(np.max(np.abs(rxn[waves.window(time, *span)]))) for span in windows) * MV


def plateau(time, out, start, stop):
    """Median output over the last third of a command window."""
    return float(np.median(out[waves.window(time, stop - (stop - start) / 3, stop)]))


def burst(vectors, params):
    """Figures of an RZ burst: swing, edges, residual and the pairs' hold voltages."""
    time, out = vectors["time"], voltage(vectors, "out")
    vdd, hvdd, hvss = params["vdd"], params["hvdd"], params["hvss"]
    clock = 1 / CLOCK_HZ
    rz_time = params["rzw"] * clock
    ups = command_pulses(vectors, "up", vdd)
    downs = command_pulses(vectors, "down", vdd)
    expected = int(params["ncyc"]) * int(params.get("bursts", 1))
    figures = {}

    positive = waves.pulses(time, out, hvdd / 2)
    negative = waves.pulses(time, -out, -hvss / 2)
    in_order = len(ups) == len(downs) == expected == len(positive) == len(negative)
    if in_order:
        starts = sorted([(start, +1) for start, _ in positive] + [(start, -1) for start, _ in negative])
        in_order = all(sign == (+1 if index % 2 == 0 else -1) for index, (_, sign) in enumerate(starts))
        in_order = in_order and all(up[0] < pulse[0] < up[1] + rz_time for up, pulse in zip(ups, positive))
        in_order = in_order and all(down[0] < pulse[0] < down[1] + rz_time for down, pulse in zip(downs, negative))
    if not ups or not downs:
        raise FigureError(f"the burst has {len(ups)} up and {len(downs)} down commands")
    levels_up = [plateau(time, out, *span) for span in ups]
    levels_down = [plateau(time, out, *span) for span in downs]
    if not in_order:
        figures["swing_pct"] = 0.0
    else:
        figures["swing_pct"] = 100 * min(min(level / hvdd for level in levels_up), min(level / hvss for level in levels_down))

    # Edges, each between zero and the rail level it reached. A pulse that is missing has no edges,
    # so its figures are left out and the rows that need them fail.
    commands = sorted([(span, +1, level) for span, level in zip(ups, levels_up)] + [(span, -1, level) for span, level in zip(downs, levels_down)])
    if figures["swing_pct"] > 0:
        figures.update(edges(time, out, commands, rz_time + 2 * clock))
    # RZ residual and the pairs' hold voltages at the end of each RZ slot.
    if params["rzw"] > 0:
        ends_high = [stop + rz_time for (_, stop), sign, _ in commands if sign > 0 and stop + rz_time < time[-1]]
        ends_low = [stop + rz_time for (_, stop), sign, _ in commands if sign < 0 and stop + rz_time < time[-1]]
        figures["rz_residual_mv"] = max(abs(waves.at(time, out, end)) for end in ends_high + ends_low) * MV
        gate_p, source_p = voltage(vectors, CORE + "gp"), voltage(vectors, CORE + "sp")
        gate_n, source_n = voltage(vectors, CORE + "gn"), voltage(vectors, CORE + "sn")
        figures["rzp_vgs_on_v"] = min(waves.at(time, gate_p - source_p, end) for end in ends_high)
        figures["rzn_vgs_on_v"] = min(waves.at(time, gate_n - source_n, end) for end in ends_low)
    figures["s_min_v"] = float(min(np.min(voltage(vectors, CORE + "sp")), np.min(voltage(vectors, CORE + "sn"))))

    rises = waves.crossings(time, out, hvdd / 2, +1)
    if len(rises) >= 2 and params["ncyc"] >= 2:
        figures["burst_mhz"] = 1e-6 / float(np.median(np.diff(rises[:int(params["ncyc"])])))
    return figures


def receive_vgs(vectors, params, settle=50e-9):
    """Each pair's lowest VGS in receive after a burst, from settle past each tx fall to the next tx rise."""
    time, vdd = vectors["time"], params["vdd"]
    tx = voltage(vectors, "tx")
    ups = command_pulses(vectors, "up", vdd)
    if not ups:
        raise FigureError("the run has no up command")
    falls = [fall for fall in waves.crossings(time, tx, vdd / 2, -1) if fall > ups[0][0]]
    rises = waves.crossings(time, tx, vdd / 2, +1)
    if not falls:
        raise FigureError("the run never returns to receive after a burst")
    spans = []
    for fall in falls:
        later = rises[rises > fall]
        spans.append((fall + settle, later[0] if later.size else time[-1]))
    found = {}
    for name, gate, source in (("rzp", "gp", "sp"), ("rzn", "gn", "sn")):
        vgs = voltage(vectors, CORE + gate) - voltage(vectors, CORE + source)
        found[f"{name}_vgs_receive_v"] = min(float(np.min(vgs[waves.window(time, *span)])) for span in spans)
    return found


def edges(time, out, commands, tail):
    """Worst 10-90% time of each edge kind, the longest, and the spread between kinds."""
    kinds = {"rise": [], "return_from_high": [], "fall": [], "return_from_low": []}
    for index, ((start, stop), sign, level) in enumerate(commands):
        following = commands[index + 1][0][0] if index + 1 < len(commands) else stop + tail
        kinds["rise" if sign > 0 else "fall"].append(waves.edge_time(time, out, start, stop, 0.0, level))
        kinds["return_from_high" if sign > 0 else "return_from_low"].append(waves.edge_time(time, out, stop, following, level, 0.0))
    worst = {kind: max(values) for kind, values in kinds.items()}
    found = {"edge_max_ns": max(worst.values()) * NS}
    found.update({f"edge_{kind}_ns": value * NS for kind, value in worst.items()})
    found["edge_spread_pct"] = 100 * (max(worst.values()) / min(worst.values()) - 1)
    return found


def current(vectors, device, quantity, kind="m"):
    """A device quantity saved as @KIND.PATH.KINDMODEL[QUANTITY], as ngspice names it inside a subcircuit."""
    name = f"@{kind}.{device.name}.{kind}{device.model}[{quantity}]"
    for key in (name, f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise FigureError(f"the deck does not save {name}")


def channel_current(vectors, device, node):
    """Channel current of a MOS into node, one of its two diffusions.

    ngspice reports the kit's [id] as a magnitude whichever way the current flows, so the sign is
    taken from the diffusions: the current runs from the higher one to the lower.
    """
    drain, _, source, _ = device.nodes
    if node not in (drain, source):
        raise FigureError(f"{device.name} has no diffusion on {node}")
    other = source if node == drain else drain
    magnitude = np.abs(current(vectors, device, "id"))
    return np.sign(voltage(vectors, other) - voltage(vectors, node)) * magnitude


def crowbar(time, flows, start, stop):
    """Charge that passes straight from the paths delivering into a node to the paths taking from it."""
    sources = sum(np.maximum(flow, 0) for flow in flows)
    sinks = sum(np.maximum(-flow, 0) for flow in flows)
    return waves.integral(time, np.minimum(sources, sinks), start, stop)


def output_paths(devices):
    """The pull-up, the pull-down and each pair's devices on out, found by their nets and kinds."""
    on_out = [device for device in devices if device.is_hv and device.name.startswith(CORE)
              and "out" in (device.nodes[0], device.nodes[2])]
    pairs = {gate: [device for device in on_out if device.is_nmos and device.nodes[1] == CORE + gate]
             for gate in ("gp", "gn")}
    paired = pairs["gp"] + pairs["gn"]
    pull_up = [device for device in on_out if not device.is_nmos]
    pull_down = [device for device in on_out if device.is_nmos and device not in paired]
    if not pull_up or not pull_down or not pairs["gp"] or not pairs["gn"]:
        raise FigureError("the deck lacks a pull-up, a pull-down or an RZ pair on out")
    return pull_up, pull_down, pairs


def burst_window(vectors, vdd, tail=300e-9):
    """(start, stop, cycles): from the first up command to `tail` after the last down command."""
    time = vectors["time"]
    ups = command_pulses(vectors, "up", vdd)
    downs = command_pulses(vectors, "down", vdd)
    if not ups or not downs:
        raise FigureError(f"the run has {len(ups)} up and {len(downs)} down commands")
    return ups[0][0], min(downs[-1][1] + tail, time[-1]), len(ups)


def hazards(vectors, devices, params, notes=None):
    """Pair current in the pulse slots, crowbar charge and p-well junction charge, per cycle."""
    time = vectors["time"]
    first, last, cycles = burst_window(vectors, params["vdd"])
    ups = command_pulses(vectors, "up", params["vdd"])
    downs = command_pulses(vectors, "down", params["vdd"])
    pull_up, pull_down, pairs = output_paths(devices)

    def into_out(found):
        return sum(channel_current(vectors, device, "out") for device in found)

    # Each pair's current while MP or MN holds the output, over the second half of every pulse slot
    leak, where = 0.0, ""
    for gate, found in pairs.items():
        flow = into_out(found)
        for kind, spans in (("up", ups), ("down", downs)):
            for start, stop in spans:
                value = abs(waves.mean(time, flow, start + (stop - start) / 2, stop))
                if value > leak:
                    leak, where = value, f"{gate} pair in the {kind} slot at {start * NS:.1f} ns"

    # crowbar between the paths on out
    flows = [into_out([device]) for device in pull_up + pull_down + pairs["gp"] + pairs["gn"]]
    shoot = crowbar(time, flows, first, last)

    # Forward charge of the junctions between each isolated p-well of the core and its n+ diffusions.
    junction = 0.0
    for device in isolated_nfets(devices):
        if device.nodes[3] != DEEP_NWELL_TIE:
            for quantity in ("ibd", "ibs"):
                junction += waves.integral(time, np.maximum(current(vectors, device, quantity), 0), first, last)
    if notes is not None:
        notes.append(f"pair_leak_ua at the {where}")
    return {"pair_leak_ua": leak * UA, "shoot_nc": shoot / cycles * 1e9, "well_charge_pc": junction / cycles * 1e12}


# Shifters and pairs inside the burst

# Each shifter's command pin and output net in the channel, and the way the output moves when the
# command rises. The output is judged at half of its domain.
SHIFTERS = {"up": ("pg", -1, "hvdd"), "down": ("ng", +1, "hvss"), "rzp": ("dp", +1, "hvdd"), "rzn": ("xn", +1, "hvss")}


def shifter_delays(vectors, params, spans, limit=20e-9):
    """Worst delay from each command edge inside spans to its shifter's output crossing half its domain.

    Gives delay_CMD_on_ns and delay_CMD_off_ns for the command's rising and falling edges, and
    delay_CMD_ns, the larger of the two. An edge whose output does not follow within `limit` has no
    delay, and the figure fails.
    """
    time, vdd = vectors["time"], params["vdd"]
    found = {}
    for command, (output, sense, rail) in SHIFTERS.items():
        pin = voltage(vectors, command)
        out = voltage(vectors, CHANNEL + output)
        middle = params[rail] / 2
        worst = {}
        for edge, direction in (("on", +1), ("off", -1)):
            edges = [when for when in waves.crossings(time, pin, vdd / 2, direction)
                     if any(start <= when <= stop for start, stop in spans)]
            if not edges:
                raise FigureError(f"no {edge} edge of {command} inside the bursts")
            follows = waves.crossings(time, out, middle, sense * direction)
            delays = []
            for when in edges:
                later = follows[(follows > when) & (follows < when + limit)]
                if not later.size:
                    raise FigureError(f"{output} does not follow {command} at {when * NS:.2f} ns within {limit * NS:g} ns")
                delays.append(later[0] - when)
            worst[edge] = max(delays)
            found[f"delay_{command}_{edge}_ns"] = worst[edge] * NS
        found[f"delay_{command}_ns"] = max(worst.values()) * NS
    return found


def xr_paths(devices):
    """Each pair's devices on xr, by its gate, found by their nets as output_paths finds those on out."""
    on_xr = [device for device in devices if device.is_hv and device.is_nmos and device.name.startswith(CORE)
             and CORE + "xr" in (device.nodes[0], device.nodes[2])]
    pairs = {gate: [device for device in on_xr if device.nodes[1] == CORE + gate] for gate in ("gp", "gn")}
    if not pairs["gp"] or not pairs["gn"]:
        raise FigureError("the deck lacks an RZ pair device on xr")
    return pairs


def pair_peaks(vectors, devices, params):
    """Peak current of each pair's xr-side channel over each pulse slot after its dead clock.

    A pair that still conducts when the opposite output device turns on passes its current from xr,
    held at GND by the shunt, to the output. Returns a list of (start, pair, kind, amperes), one for
    each pair in each up and down command, in time order.
    """
    time, vdd = vectors["time"], params["vdd"]
    peaks = []
    for gate, found in xr_paths(devices).items():
        flow = sum(np.abs(current(vectors, device, "id")) for device in found)
        for kind in ("up", "down"):
            for start, stop in command_pulses(vectors, kind, vdd):
                peaks.append((start, gate, kind, float(np.max(flow[waves.window(time, start, stop)]))))
    if not peaks:
        raise FigureError("the run has no up or down command")
    return sorted(peaks)


def pair_peak_figures(vectors, devices, params, notes=None):
    peaks = pair_peaks(vectors, devices, params)
    start, gate, kind, worst = max(peaks, key=lambda peak: peak[3])
    if notes is not None:
        notes.append(f"pair_peak_ua in the {gate} pair during the {kind} slot at {start * NS:.1f} ns")
    found = {"pair_peak_ua": worst * UA}
    for name in ("gp", "gn"):
        found[f"pair_peak_{name}_ua"] = max(peak[3] for peak in peaks if peak[1] == name) * UA
    return found


def pulse_widths(vectors, params):
    """Mean width at half rail of the positive and of the negative pulses, and their difference."""
    time, out = vectors["time"], voltage(vectors, "out")
    positive = [stop - start for start, stop in waves.pulses(time, out, params["hvdd"] / 2)]
    negative = [stop - start for start, stop in waves.pulses(time, -out, -params["hvss"] / 2)]
    if not positive or not negative:
        raise FigureError(f"the run has {len(positive)} positive and {len(negative)} negative pulses")
    found = {"width_positive_ns": float(np.mean(positive)) * NS, "width_negative_ns": float(np.mean(negative)) * NS}
    found["width_difference_ns"] = found["width_positive_ns"] - found["width_negative_ns"]
    return found


def fire_delays(vectors, params):
    """(fire, up, out) for each rise of the fire pin: its time, the first up command after it and the
    output's first rise through half of HVDD after that command."""
    time, vdd = vectors["time"], params["vdd"]
    fires = waves.crossings(time, voltage(vectors, "fire"), vdd / 2, +1)
    ups = waves.crossings(time, voltage(vectors, "up"), vdd / 2, +1)
    rises = waves.crossings(time, voltage(vectors, "out"), params["hvdd"] / 2, +1)
    found = []
    for when in fires:
        up = ups[ups > when]
        if not up.size:
            raise FigureError(f"no up command follows the fire at {when * NS:.1f} ns")
        out = rises[rises > up[0]]
        if not out.size:
            raise FigureError(f"no output pulse follows the up command at {up[0] * NS:.1f} ns")
        found.append((float(when), float(up[0]), float(out[0])))
    if not found:
        raise FigureError("the fire pin never rises")
    return found


def long_receive(vectors, devices, params):
    """Bursts fired at the end of a long receive against the same start counts from a settled bias.

    The deck fires a first burst, then a and c at start 0 and b and d at start 7, with c and d at
    the end of the long receives. The generator sends the up command a fixed number of clocks after
    fire, so the delay is compared from the up command at the channel's pin to the output's rise,
    and a difference in whole clocks between fire and the up command is given apart. The simulator
    places the logic's events within a time step of the clock's edge, which moves the up command by
    up to about 60 ps against fire from one burst to the next. Also gives the pair current over the
    first up slot of c and d, and the on-resistance and rail power at the end of the first long
    receive.
    """
    fires = fire_delays(vectors, params)
    if len(fires) != 5:
        raise FigureError(f"{len(fires)} fires in the run, 5 expected")
    _, a, c, b, d = fires
    found = {}
    for name, burst in (("settled", a), ("long", c), ("settled_start7", b), ("long_start7", d)):
        found[f"delay_{name}_ns"] = (burst[2] - burst[0]) * NS
        found[f"channel_delay_{name}_ns"] = (burst[2] - burst[1]) * NS
    found["delay_shift_ps"] = max(abs((c[2] - c[1]) - (a[2] - a[1])), abs((d[2] - d[1]) - (b[2] - b[1]))) * 1e12
    found["clock_slip"] = max(abs(round(((c[1] - c[0]) - (a[1] - a[0])) * CLOCK_HZ)),
                              abs(round(((d[1] - d[0]) - (b[1] - b[0])) * CLOCK_HZ)))
    peaks = pair_peaks(vectors, devices, params)
    first = []
    for fire in (c[0], d[0]):
        ups = [peak for peak in peaks if peak[2] == "up" and peak[0] > fire]
        if not ups:
            raise FigureError(f"no up command follows the fire at {fire * NS:.1f} ns")
        start = min(peak[0] for peak in ups)
        first += [peak[3] for peak in ups if peak[0] == start]
    found["first_up_pair_peak_ua"] = max(first) * UA
    found["ron_long_ohm"] = ron(vectors, params["ron_long_from"], params["ron_long_to"])
    supplies = {"vhvdd": params["hvdd"], "vhvss": params["hvss"], "vvdd": params["vdd"]}
    found["rx_power_long_uw"] = rail_power(vectors, supplies, params["rx_from"], params["rx_to"]) * 1e6
    return found


# Other benches

def wake(vectors, params):
    """Time from the last fall of sleep_req to the end of the first output edge that meets the edge row."""
    time, out = vectors["time"], voltage(vectors, "out")
    vdd, hvdd = params["vdd"], params["hvdd"]
    releases = waves.crossings(time, voltage(vectors, "sleep_req"), vdd / 2, -1)
    if not releases.size:
        raise FigureError("sleep_req never falls")
    release = releases[-1]
    ups = [span for span in command_pulses(vectors, "up", vdd) if span[0] > release]
    for start, stop in ups:
        level = plateau(time, out, start, stop)
        if level < 0.9 * hvdd:
            continue
        try:
            edge = waves.edge_time(time, out, start, stop, 0.0, level)
        except waves.WaveError:
            continue
        if edge <= params.get("edge_limit_ns", 15) / NS:
            ninety = waves.crossings(time[waves.window(time, start, stop)], out[waves.window(time, start, stop)], 0.9 * level, +1)[0]
            return {"wake_ns": (ninety - release) * NS}
    raise FigureError("no output edge after the release meets the edge row")


def ron(vectors, start, stop, frequency=7.5e6, lna_ohm=10e3, lna_farad=5e-12):
    """T/R on-resistance from the phasors of out and rxn and the LNA load's admittance."""
    time = vectors["time"]
    near = waves.phasor(time, voltage(vectors, "out"), frequency, start, stop)
    far = waves.phasor(time, voltage(vectors, "rxn"), frequency, start, stop)
    admittance = 1 / lna_ohm + 2j * np.pi * frequency * lna_farad
    if abs(far) < 1e-6:
        raise FigureError("no signal reaches rxn")
    return abs(near - far) / abs(far * admittance)


def rail_power(vectors, supplies, start, stop):
    """Average power that the supplies deliver over [start, stop]; supplies maps each source to its voltage."""
    time = vectors["time"]
    total = 0.0
    for name, volts in supplies.items():
        branch = next((key for key in (f"{name}#branch", f"i({name})") if key in vectors), None)
        if branch is None:
            raise FigureError(f"the deck does not save the current of {name}")
        total += waves.mean(time, -volts * vectors[branch], start, stop)
    return total


def power(vectors, supplies, hvdd, skip=4, average=8):
    """Average power of all rails over `average` whole cycles after `skip` cycles."""
    time = vectors["time"]
    rises = waves.crossings(time, voltage(vectors, "out"), hvdd / 2, +1)
    if len(rises) < skip + 2:
        raise FigureError(f"only {len(rises)} positive pulses")
    period = float(np.median(np.diff(rises)))
    start = rises[skip] - period / 4
    stop = start + average * period
    if stop > time[-1]:
        raise FigureError("the run ends before the averaging window")
    found = {"power_mw": rail_power(vectors, supplies, start, stop) * 1e3, "burst_mhz": 1e-6 / period}
    return found


# the element that the channel drives
ELEMENT_FARAD, ELEMENT_OHM = 18e-12, 17e3


def power_floor(hvdd, frequency, share_at_rail):
    """Least power that the element takes: 2 C V^2 f for its charge and V^2 / R while at a rail."""
    return 2 * ELEMENT_FARAD * hvdd ** 2 * frequency + share_at_rail * hvdd ** 2 / ELEMENT_OHM
