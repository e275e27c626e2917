"""Fit of the channel model at one corner, from the core bench and the shifters bench.

python3 -m model.fit --dir DIR runs both benches in DIR under signoff's header and netlist, writes
DIR/np_channel_model.inc with the card np_fit, and prints every fitted value as "name = number".
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import channel, waves
from measure.rawfile import RawError, read, voltage

from . import spice

NS, MS = 1e9, 1e3
LN2, LN9 = math.log(2), math.log(9)

# element, as every bench loads OUT
C_LOAD, R_LOAD = 18e-12, 17e3

# Node capacitances of the model. The conductances are fitted with these in place, so an error in
# them moves the fitted g_on and not the edge times.
C_OUT = 2.0e-12
C_XR = 1.0e-12

# conductance shape, as the card sets it
THRESHOLD, KNEE = 0.25, 0.02
G_OFF = 1e-9

# The rest of the card, set and not fitted: decoupling, pin loads and supply draw, and the model's
# own numerical widths.
CONSTANTS = {"i_floor": 1e-12, "c_rail": 15e-12, "c_pin": 10e-15, "i_vdd": 20e-6, "i_shift": 50e-6, "r_iref": 60e3,
             "logic_width": 0.05, "lag_switch": 0.02, "regen": 0.03, "release_knee": 2e-3, "rzn_hold": 1e-3,
             "g_state": 1e-3}

# command and pin of each path's shifter
SHIFTERS = {"mp": ("up", "pg"), "rzp": ("rzp", "dp"), "mn": ("down", "ng"), "rzn": ("rzn", "xn")}

# the edge each path makes, and the level it drives OUT to
EDGES = {"mp": "rise", "rzp": "return_from_high", "mn": "fall", "rzn": "return_from_low"}

# time step of the fit's own integration
STEP = 20e-12


class FitError(ValueError):
    pass


# Shares and levels

def pin_share(path, value, supplies):
    """A shifter output as the share of its swing that turns its path on."""
    hvdd, hvss = supplies["hvdd"], supplies["hvss"]
    if path == "mp":
        return (hvdd - value) / hvdd
    if path == "rzp":
        return value / hvdd
    return (value - hvss) / -hvss


def conduct(gate, threshold=THRESHOLD, knee=KNEE):
    """The model's conductance shape: 0 when off, 1 with the gate fully on."""
    def softplus(x):
        return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    return softplus((np.asarray(gate) - threshold) / knee) / softplus((1 - threshold) / knee)


# Shifters

# relative time grid of a shifter's step, from the command's half-swing crossing
STEP_GRID = np.arange(0, 25e-9, 0.05e-9)


def shifter_steps(vectors, path, supplies, until):
    """The pin's mean response to the command, each way, as a share rising from 0 to 1 on STEP_GRID."""
    time = vectors["time"]
    command_name, pin_name = SHIFTERS[path]
    command = voltage(vectors, command_name)
    share = pin_share(path, voltage(vectors, pin_name), supplies)
    spans = [span for span in waves.pulses(time, command, supplies["vdd"] / 2) if span[1] < until]
    if len(spans) < 2:
        raise FitError(f"{path}: {len(spans)} command pulses in the shifters run, at least 2 expected")
    found = {"on": [], "off": []}
    for index, (start, stop) in enumerate(spans):
        following = spans[index + 1][0] if index + 1 < len(spans) else min(stop + 30e-9, until)
        for key, (begin, end) in {"on": (start, stop), "off": (stop, following)}.items():
            if end - begin < STEP_GRID[-1] + 1e-9:
                raise FitError(f"{path}: the command edge at {begin:g} s leaves too short a window")
            low, high = waves.at(time, share, begin), waves.at(time, share, end - 1e-9)
            if abs(high - low) < 0.5:
                raise FitError(f"{path}: the pin does not switch after the command edge at {begin:g} s")
            found[key].append((np.interp(begin + STEP_GRID, time, share) - low) / (high - low))
    return {key: np.mean(values, axis=0) for key, values in found.items()}


def step_response(grid, delay, fast, slow, jump):
    """A step at delay through a fast and a slow lag, shares jump and 1 - jump."""
    after = np.maximum(grid - delay, 0)
    return jump * (1 - np.exp(-after / fast)) + (1 - jump) * (1 - np.exp(-after / slow))


def fit_step(grid, share, creep=True):
    """Delay, fast and slow lag and the fast share that fit a measured step, narrowed three times."""
    half = waves.crossings(grid, share, 0.5, +1)
    if not half.size:
        raise FitError("the step never reaches half its swing")
    delays = np.linspace(0, half[0], 41)
    fasts = np.exp(np.linspace(np.log(10e-12), np.log(10e-9), 31))
    slows = np.exp(np.linspace(np.log(0.1e-9), np.log(50e-9), 31)) if creep else None
    best = None
    for _ in range(3):
        for delay in delays:
            after = np.maximum(grid - delay, 0)
            fast = 1 - np.exp(-after[None, :] / fasts[:, None])
            if creep:
                slow = 1 - np.exp(-after[None, :] / slows[:, None])
                difference = fast[:, None, :] - slow[None, :, :]
                target = share[None, None, :] - slow[None, :, :]
                jump = np.clip(np.sum(target * difference, -1) / np.maximum(np.sum(difference ** 2, -1), 1e-30), 0, 1)
                error = np.sum((jump[..., None] * difference - target) ** 2, -1)
                i, j = np.unravel_index(np.argmin(error), error.shape)
                candidate = (float(error[i, j]), delay, fasts[i], slows[j], float(jump[i, j]))
            else:
                error = np.sum((fast - share[None, :]) ** 2, -1)
                i = int(np.argmin(error))
                candidate = (float(error[i]), delay, fasts[i], fasts[i], 1.0)
            if best is None or candidate[0] < best[0]:
                best = candidate
        _, delay, fast, slow, _ = best
        step = delays[1] - delays[0]
        delays = np.linspace(max(0, delay - 2 * step), delay + 2 * step, 21)
        fasts = fast * np.exp(np.linspace(-0.4, 0.4, 21))
        if creep:
            slows = slow * np.exp(np.linspace(-0.4, 0.4, 21))
    error, delay, fast, slow, jump = best
    if fast > slow:
        fast, slow, jump = slow, fast, 1 - jump
    residual = math.sqrt(error / grid.size)
    if residual > 0.05:
        raise FitError(f"the step fit does not converge, {100 * residual:.3g} % of the swing left over")
    return {"delay": delay, "fast": fast, "slow": slow, "jump": jump, "residual": residual}


def shifter_lags(steps):
    """The model's shifter stage from the measured steps.

    The delay lag reaches the threshold at half its swing, ln 2 of its time constant after the
    command, where the output lags start.
    """
    on, off = fit_step(STEP_GRID, steps["on"]), fit_step(STEP_GRID, steps["off"], creep=False)
    if on["delay"] <= 0 or off["delay"] <= 0:
        raise FitError("a shifter answers before its command")
    return {"shift_on": on["delay"] / LN2, "slew_on": on["fast"], "creep_on": on["slow"], "jump": on["jump"],
            "shift_off": off["delay"] / LN2, "slew_off": off["fast"]}


def step_figures(steps):
    """Delay to half swing and 10-90% time of each measured step."""
    figures = {}
    for key, share in steps.items():
        half = waves.crossings(STEP_GRID, share, 0.5, +1)
        figures[f"delay_{key}"] = float(half[0])
        figures[f"slew_{key}"] = waves.edge_time(STEP_GRID, share, 0, STEP_GRID[-1], 0.0, 1.0)
    return figures


# Core paths

# shares of each edge whose times the fit matches
LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
MIN_LAG = 10e-12


def edges_of(vectors, path, supplies):
    """Each edge of a path in the core run: its window, levels, 10-90% time and crossing times."""
    time, out = vectors["time"], voltage(vectors, "out")
    share = pin_share(path, voltage(vectors, SHIFTERS[path][1]), supplies)
    rail = {"mp": supplies["hvdd"], "mn": supplies["hvss"]}.get(path, 0.0)
    found = []
    for start, stop in waves.pulses(time, share, 0.5):
        before = waves.at(time, out, start)
        target = channel.plateau(time, out, start, stop) if path in ("mp", "mn") else 0.0
        if abs(target - before) < 0.5 * abs(supplies["hvdd"]):
            continue
        edge = waves.edge_time(time, out, start, stop, before, target)
        mask = waves.window(time, start, stop)
        moved = (out[mask] - before) / (target - before)
        times = first_crossing(time[mask], moved[None, :], np.array(LEVELS)[:, None], steps=False)
        if not np.isfinite(times).all():
            raise FitError(f"{path}: the edge from {start:g} s does not reach 90% inside its window")
        found.append({"start": start, "stop": stop, "before": before, "target": target, "rail": rail,
                      "edge": edge, "times": times - start, "delay": float(times[LEVELS.index(0.5)] - start)})
    if not found:
        raise FitError(f"{path}: no {EDGES[path]} edge in the core run")
    return found


def rise(difference, width=2e-3):
    """Smooth positive part, as the model's one-way release of RZN's gate."""
    return width * np.logaddexp(0, difference / width)


def simulate(vectors, path, edge, g_on, lag, i_sat, shunt, supplies, hold=None):
    """OUT of the model through one edge, for arrays of g_on, lag and i_sat, driven by the pin of the core run.

    Each step is a linearised backward Euler step, which stays stable at the stiffest grid points.
    RZN's gate follows its own release (hold: release offset, droop and turn-off lag), as in the model.
    """
    time = vectors["time"]
    share = pin_share(path, voltage(vectors, SHIFTERS[path][1]), supplies)
    grid = np.arange(edge["start"] - 2e-9, edge["stop"], STEP)
    pin = np.interp(grid, time, share)
    rail_name = {"mp": "hvdd", "mn": "hvss"}.get(path)
    rail = np.interp(grid, time, voltage(vectors, rail_name)) if rail_name else np.zeros_like(grid)
    g_on, lag, i_sat = np.broadcast_arrays(*(np.asarray(value, float) for value in (g_on, lag, i_sat)))
    out = np.full(g_on.shape, np.interp(grid[0], time, voltage(vectors, "out")))
    span = -supplies["hvss"]
    gate = np.full(g_on.shape, 0.0 if path == "rzn" else pin[0])
    decay = np.exp(-STEP / lag)
    trace = np.empty(g_on.shape + grid.shape)
    scale = STEP / (C_LOAD + C_OUT)
    for index in range(grid.size):
        trace[..., index] = out
        if path == "rzn":
            target = (supplies["hvss"] + pin[index] * span - hold["release"] - out) / span
            gate = gate + rise(target - gate) * (1 - decay)
            off = 0.5 * (1 - math.tanh((pin[index] - 0.5) / CONSTANTS["regen"]))
            gate = gate * (1 - off * (1 - math.exp(-STEP / hold["lag_off"])))
        else:
            gate = pin[index] + (gate - pin[index]) * decay
        on = conduct(gate)
        g = g_on * on
        if rail_name is None:
            g = g * shunt / (g + shunt)
        limit = i_sat * on ** 2 + 1e-12
        drop = rail[index] - out
        root = np.sqrt(1 + (g * drop / limit) ** 2)
        current = G_OFF * drop + g * drop / root - out / R_LOAD
        slope = G_OFF + g / root ** 3 + 1 / R_LOAD
        moved = scale * current / (1 + scale * slope)
        out = out + moved
        if path == "rzn":
            gate = gate - hold["droop"] * moved / span
    return grid, trace


def rzn_hold(vectors, supplies):
    """RZN's release offset and droop, read where its VGS peaks in each RZ slot of the core run.

    The driver releases gn to about a diode below XN while the common node follows OUT up, so the
    VGS it keeps is XN less the offset less OUT at that moment. After the release the gate floats
    on its MIM and loses the droop's share of OUT's further rise.
    """
    time = vectors["time"]
    vgs = voltage(vectors, "xdut.gn") - voltage(vectors, "xdut.sn")
    xn, out = voltage(vectors, "xn"), voltage(vectors, "out")
    share = pin_share("rzn", xn, supplies)
    release, droop = [], []
    for start, stop in waves.pulses(time, share, 0.5):
        mask = waves.window(time, start, stop)
        if waves.at(time, out, start) > supplies["hvss"] / 2:
            continue
        peak = np.flatnonzero(mask)[np.argmax(vgs[mask])]
        end = stop - 0.5e-9
        release.append(xn[peak] - vgs[peak] - out[peak])
        rise_after = waves.at(time, out, end) - out[peak]
        if rise_after > 0.5:
            droop.append(max(0.0, (vgs[peak] - waves.at(time, vgs, end)) / rise_after))
    if not release or not droop:
        raise FitError("rzn: no RZ slot in the core run releases the gate from the negative rail")
    found = {"release": float(np.median(release)), "droop": float(np.median(droop))}
    if not 0 < found["release"] < -supplies["hvss"] or not found["droop"] < 1:
        raise FitError(f"rzn: release {found['release']:.3g} V, droop {found['droop']:.3g} are not physical")
    return found


def first_crossing(grid, trace, level, steps=True):
    """Time at which each row of trace first reaches level (a share, rising), nan where it never does."""
    above = trace >= level
    index = np.argmax(above, axis=-1)
    reached = above.any(axis=-1) & (index > 0)
    index = np.maximum(index, 1)
    low = np.take_along_axis(trace, index[..., None] - 1, -1)[..., 0]
    high = np.take_along_axis(trace, index[..., None], -1)[..., 0]
    share = np.clip((level[..., 0] if np.ndim(level) else level) - low, 0, None) / np.where(high > low, high - low, 1)
    share = np.clip(share, 0, 1)
    if steps:
        return np.where(reached, grid[index - 1] + share * STEP, np.nan)
    return np.where(reached, grid[index - 1] + share * (grid[index] - grid[index - 1]), np.nan)


def model_figures(grid, trace, edge, path):
    """Crossing times (from the pin's half swing) and settled level of each simulated edge, as edges_of measures them."""
    begin = trace[..., :1]
    if path in ("mp", "mn"):
        tail = trace[..., -max(2, trace.shape[-1] // 3):]
        end = np.median(tail, axis=-1)[..., None]
    else:
        end = np.zeros_like(begin)
    span = np.where(np.abs(end - begin) > 1e-6, end - begin, 1e-6)
    share = (trace - begin) / span
    times = np.stack([first_crossing(grid, share, level) for level in LEVELS], -1)
    return times - edge["start"], end[..., 0]


def objective(vectors, path, found, g_on, lag, i_sat, shunt, supplies, hold=None):
    """Squared errors of the crossing times and the settled level, summed over the path's edges; inf where an edge fails."""
    total = np.zeros(np.broadcast(g_on, lag, i_sat).shape)
    for edge in found:
        grid, trace = simulate(vectors, path, edge, g_on, lag, i_sat, shunt, supplies, hold)
        times, level = model_figures(grid, trace, edge, path)
        error = np.sum(((times - edge["times"]) / edge["edge"]) ** 2, -1) / len(LEVELS)
        # A weak path settles short of the rail against the element, and its edge is timed to that level.
        if edge["rail"]:
            error = error + ((level - edge["target"]) / edge["rail"]) ** 2
        total += np.where(np.isfinite(error), error, np.inf)
    return total


def fit_path(vectors, path, supplies, shunt, hold=None):
    """g_on, lag and i_sat of one path, by a grid search narrowed three times around the best point."""
    found = edges_of(vectors, path, supplies)
    edge_time = float(np.median([edge["edge"] for edge in found]))
    swing = abs(supplies["hvdd"])
    start = LN9 * (C_LOAD + C_OUT) / edge_time
    drive = (C_LOAD + C_OUT) * swing / edge_time
    low = {"g": math.log(start * 0.1), "lag": math.log(MIN_LAG), "i": math.log(drive * 0.3)}
    high = {"g": math.log(start * 30), "lag": math.log(20e-9), "i": math.log(drive * 100)}
    floor, ceiling = dict(low), dict(high)
    counts = {"g": 15, "lag": 11, "i": 11}
    for _ in range(4):
        axes = {key: np.linspace(low[key], high[key], counts[key]) for key in counts}
        g_grid, lag_grid, i_grid = np.meshgrid(*(np.exp(axes[key]) for key in ("g", "lag", "i")), indexing="ij")
        error = objective(vectors, path, found, g_grid, lag_grid, i_grid, shunt, supplies, hold)
        if not np.isfinite(error).any():
            raise FitError(f"{path}: no model edge in the search reaches the transistor's levels")
        best = dict(zip(("g", "lag", "i"), np.unravel_index(np.argmin(error), error.shape)))
        for key in counts:
            step = axes[key][1] - axes[key][0]
            centre = axes[key][best[key]]
            low[key], high[key] = max(floor[key], centre - 2 * step), min(ceiling[key], centre + 2 * step)
    # The lag may sit on its floor (no lag) and i_sat on its ceiling (no current limit); g_on may not.
    value = {key: axes[key][best[key]] for key in counts}
    if value["g"] in (floor["g"], ceiling["g"]):
        raise FitError(f"{path}: g_on runs to the edge of its search ({math.exp(value['g']):.3g} S)")
    if value["i"] == floor["i"]:
        raise FitError(f"{path}: i_sat runs to the floor of its search ({math.exp(value['i']):.3g} A)")
    g_on, lag, i_sat = (math.exp(axes[key][best[key]]) for key in ("g", "lag", "i"))
    residual = math.sqrt(float(error[best["g"], best["lag"], best["i"]]) / len(found))
    if residual > 0.1:
        raise FitError(f"{path}: the fit does not converge, {100 * residual:.3g} % left over")
    model_edge = []
    for edge in found:
        grid, trace = simulate(vectors, path, edge, g_on, lag, i_sat, shunt, supplies, hold)
        times, _ = model_figures(grid, trace, edge, path)
        model_edge.append(float(times[-1] - times[0]))
    return {"g_on": g_on, "lag": lag, "i_sat": i_sat, "edge": edge_time, "model_edge": float(np.median(model_edge)),
            "delay": float(np.median([edge["delay"] for edge in found])), "residual": residual}


def turn_off_lag(vectors, path, supplies):
    """Lag of a pair's gate-source voltage behind its pin as the pin turns it off.

    MP's and MN's gates are their pins, so their lag is the floor. A pair's gate falls through its
    driver and, for RZP, the clamp; the lag is read where its VGS falls through the model's
    threshold share of its on value.
    """
    if path in ("mp", "mn"):
        return MIN_LAG
    gate, source = {"rzp": ("xdut.gp", "xdut.sp"), "rzn": ("xdut.gn", "xdut.sn")}[path]
    time = vectors["time"]
    vgs = voltage(vectors, gate) - voltage(vectors, source)
    share = pin_share(path, voltage(vectors, SHIFTERS[path][1]), supplies)
    lags = []
    for start, stop in waves.pulses(time, share, 0.5):
        held = waves.at(time, vgs, stop - 1e-9)
        if held < 1.0:
            continue
        # RZN's gate in the model is a share of the rail's span, RZP's a share of its on value.
        start_share = held / -supplies["hvss"] if path == "rzn" else 1.0
        level = THRESHOLD * (-supplies["hvss"] if path == "rzn" else held)
        falls = waves.crossings(time, vgs, level, -1)
        falls = falls[falls > start]
        if falls.size and start_share > THRESHOLD:
            lags.append(max(MIN_LAG, (falls[0] - stop) / math.log(start_share / THRESHOLD)))
    if not lags:
        raise FitError(f"{path}: the pair's gate never turns off in the core run")
    return float(np.median(lags))


# T/R switch

def fit_shunt(vectors, supplies):
    """Shunt conductance from XR against the return current of both pairs."""
    time, out, xr = vectors["time"], voltage(vectors, "out"), voltage(vectors, "xdut.xr")
    current = -(C_LOAD + C_OUT) * np.gradient(out, time) - out / R_LOAD
    picked = np.zeros(time.shape, bool)
    for path in ("rzp", "rzn"):
        for edge in edges_of(vectors, path, supplies):
            mask = waves.window(time, edge["start"], edge["stop"])
            strong = np.abs(current) > 0.3 * np.max(np.abs(current[mask]))
            picked |= mask & strong
    if picked.sum() < 10:
        raise FitError("too few samples of return current for the shunt")
    g = float(np.sum(current[picked] * xr[picked]) / np.sum(xr[picked] ** 2))
    if not 0.01 < g < 100:
        raise FitError(f"shunt conductance {g:.3g} S is not physical")
    return g


def switch_widths(netlist):
    """Total widths of the shunt and series nfets in the core's netlist, by their nets."""
    widths = {"shunt": 0.0, "series": 0.0}
    inside = False
    for line in Path(netlist).read_text().lower().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "np_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x") and "sky130_fd_pr__nfet_01v8" in words:
            drain, gate, source = words[1:4]
            values = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
            width = float(values.get("w", 0)) * float(values.get("m", 1))
            if gate == "shunt_gate" and {drain, source} == {"xr", "vgnd"}:
                widths["shunt"] += width
            elif gate == "series_gate" and {drain, source} == {"xr", "rxn"}:
                widths["series"] += width
    if not all(widths.values()):
        raise FitError(f"shunt or series switch not found in {netlist}: {widths}")
    return widths


def switch_lags(vectors, supplies):
    """Lag of the shunt and series gates behind TX, from the core's own decode."""
    time, vdd = vectors["time"], supplies["vdd"]
    tx = voltage(vectors, "tx")
    lags = {}
    for name, sense in (("shunt", +1), ("series", -1)):
        gate = voltage(vectors, f"xdut.{name}_gate")
        edge = waves.crossings(time, tx, vdd / 2, sense)
        if not edge.size:
            raise FitError("tx does not switch in the core run")
        turn_on = edge[0] if sense > 0 else edge[-1]
        later = waves.crossings(time, gate, vdd / 2, +1)
        later = later[later > turn_on]
        if not later.size:
            raise FitError(f"the {name} gate does not follow tx")
        lags[name] = (later[0] - turn_on) / LN2
    return lags


# Runs

def run_blocks(folder, header, netlist, supplies):
    """The core bench and the shifters bench, each as signoff runs a deck, and their raw files."""
    benches = spice.ROOT / "benches"
    spare = ".param " + " ".join(f"model_spare{n}=0" for n in range(100))
    core = spice.bench_body(benches / "core.sp") + "\n" + spare
    spice.run(folder, "core", spice.deck("core bench for the model fit", header, netlist, core, supplies), raw="core.raw")
    # The shifters bench measures in its own control block and writes no waveforms, so the fit adds a write.
    shifters = spice.bench_body(benches / "shifters.sp")
    shifters, count = re.subn(r"(?m)^(tran .*)$", r"\1\nwrite shifters.raw", shifters, count=1)
    if count != 1:
        raise FitError("the shifters bench has no tran line")
    spice.run(folder, "shifters", spice.deck("shifters bench for the model fit", header, netlist, shifters + "\n" + spare, supplies),
              raw="shifters.raw")
    return read(Path(folder) / "core.raw"), read(Path(folder) / "shifters.raw")


def fit(core, shifters, supplies, netlist):
    """Every card value and the figures behind them."""
    card, figures = {}, {}
    for path in SHIFTERS:
        steps = shifter_steps(shifters, path, supplies, until=700e-9)
        for key, value in shifter_lags(steps).items():
            card[f"{path}_{key}"] = value
        for key, value in step_figures(steps).items():
            figures[f"{path}_shifter_{key}_ns"] = value * NS
    shunt = fit_shunt(core, supplies)
    widths = switch_widths(netlist)
    card["shunt_g_on"] = shunt
    # The series switch carries no current in the core run, so it takes the shunt's conductance
    # per width: both are nfet_01v8 of one length with VDD on the gate and the source near VGND.
    card["series_g_on"] = shunt * widths["series"] / widths["shunt"]
    lags = switch_lags(core, supplies)
    card["shunt_lag"], card["series_lag"] = lags["shunt"], lags["series"]
    hold = rzn_hold(core, supplies)
    card["rzn_release"], card["rzn_droop"] = hold["release"], hold["droop"]
    for path in EDGES:
        card[f"{path}_lag_off"] = turn_off_lag(core, path, supplies)
        hold["lag_off"] = card["rzn_lag_off"] if path == "rzn" else None
        found = fit_path(core, path, supplies, shunt, hold if path == "rzn" else None)
        card[f"{path}_g_on"], card[f"{path}_lag"], card[f"{path}_i_sat"] = found["g_on"], found["lag"], found["i_sat"]
        figures[f"{path}_core_edge_ns"] = found["edge"] * NS
        figures[f"{path}_fit_edge_ns"] = found["model_edge"] * NS
        figures[f"{path}_fit_residual_pct"] = found["residual"] * 100
    card.update(c_out=C_OUT, c_xr=C_XR, g_off=G_OFF, threshold=THRESHOLD, knee=KNEE, **CONSTANTS)
    for name, value in card.items():
        # a shifter output may be all fast or all slow
        low = 0 if name.endswith("jump") else 1e-300
        if not (math.isfinite(value) and value >= low) or (name.endswith("jump") and value > 1):
            raise FitError(f"{name} = {value:.3g} is not physical")
    return card, figures


def card_text(card, corner):
    lines = [f"* np_fit: the channel model fitted at {corner} by python3 -m model.fit", ".model np_fit np_channel_model ("]
    lines += [f"+ {name}={value:.6g}" for name, value in card.items()]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def printed(card, figures):
    """The card in readable units, then the block figures, as 'name = number' lines."""
    lines = []
    for name, value in card.items():
        if name.endswith("g_on"):
            lines.append(f"{name}_ms = {value * MS:.6g}")
        elif name.endswith("i_sat"):
            lines.append(f"{name}_ma = {value * MS:.6g}")
        elif re.search(r"(lag|lag_off|shift_on|shift_off|slew_on|slew_off|creep_on)$", name):
            lines.append(f"{name}_ns = {value * NS:.6g}")
        elif name == "rzn_release":
            lines.append(f"{name}_v = {value:.6g}")
        elif name == "rzn_droop":
            lines.append(f"{name}_pct = {value * 100:.6g}")
        elif name.endswith("jump"):
            lines.append(f"{name}_pct = {value * 100:.6g}")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def fit_corner(folder):
    """Block runs at signoff's corner in folder, the fit, and the card written to np_channel_model.inc there."""
    header, netlist = spice.corner_setup()
    supplies = spice.params()
    folder.mkdir(parents=True, exist_ok=True)
    core, shifters = run_blocks(folder, header, netlist, supplies)
    card, figures = fit(core, shifters, supplies, netlist)
    (folder / "np_channel_model.inc").write_text(card_text(card, os.environ.get("SIGNOFF_CORNER", "?")))
    return card, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    try:
        card, figures = fit_corner(Path(args.dir))
    except (FitError, RawError, spice.RunError, waves.WaveError, OSError) as error:
        print(f"model.fit: error: {error}", file=sys.stderr)
        return 1
    for line in printed(card, figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
