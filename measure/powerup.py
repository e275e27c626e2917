"""Figures of the power-up benches and of the operating point without VDD."""

import re

import numpy as np

from . import channel, waves
from .channel import FigureError
from .rawfile import voltage

MV, UA = 1e3, 1e6

# ngspice's own words for a DC solution that it did not reach
NOT_CONVERGED = ("transient op", "aborted", "no convergence", "error")


def out_low_mv(vectors, vdd_low):
    """Largest |OUT| while the VDD supply is below vdd_low.

    The supply is read at its source, ahead of the package, because at the slow corners VDD sits at
    exactly 1.62 V and the chip's own VDD dips below that in every burst. A millivolt of margin keeps
    a source at exactly vdd_low out of the window.
    """
    low = voltage(vectors, "vdd_source") < vdd_low - 1e-3
    if low.sum() < 2:
        raise FigureError(f"VDD is never below {vdd_low} V in the run")
    return float(np.max(np.abs(voltage(vectors, "out")[low]))) * MV


def rail_current(vectors, name):
    for key in (f"i({name})", f"{name}#branch"):
        if key in vectors:
            return vectors[key]
    raise FigureError(f"the deck does not save the current of {name}")


def hv_current_ua(vectors, start, stop):
    """Larger of the two HV pins' average current over [start, stop], where VDD must be 0."""
    time = vectors["time"]
    supply = voltage(vectors, "vdd") - voltage(vectors, "vgnd")
    if float(np.max(np.abs(supply[waves.window(time, start, stop)]))) > 0.05:
        raise FigureError(f"VDD is not 0 between {start:g} and {stop:g} s")
    return max(abs(waves.mean(time, rail_current(vectors, pin), start, stop)) for pin in ("lhvdd", "lhvss")) * UA


def finite(values, name):
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name} holds samples that are not numbers")
    return values


def vdd_low_spans(vectors, vdd_low):
    """(fall, back) for every drop: where the VDD supply falls below vdd_low and where it next returns above it.

    back is the end of the run for a drop that VDD does not return from. The millivolt of margin is
    out_low_mv's.
    """
    time = vectors["time"]
    supply = finite(voltage(vectors, "vdd_source"), "the VDD supply") - (vdd_low - 1e-3)
    falls = waves.crossings(time, supply, 0.0, -1)
    if not falls.size:
        raise FigureError(f"VDD never falls below {vdd_low} V in the run")
    rises = waves.crossings(time, supply, 0.0, +1)
    spans = []
    for fall in falls:
        later = rises[rises > fall]
        spans.append((float(fall), float(later[0]) if later.size else float(time[-1])))
    return spans


def vdd_low_span(vectors, vdd_low):
    """(fall, back) of the first drop, as vdd_low_spans gives it."""
    return vdd_low_spans(vectors, vdd_low)[0]


def release_us(vectors, vdd_low, limit=0.1, span=None):
    """Time from the VDD supply dropping below vdd_low to |OUT| settling below limit volts for good.

    For good means until VDD is back above vdd_low. OUT that is still above the limit when VDD returns
    has no release time. span picks a drop from vdd_low_spans, the first by default.
    """
    fall, back = span if span is not None else vdd_low_span(vectors, vdd_low)
    time = vectors["time"]
    level = np.abs(finite(voltage(vectors, "out"), "OUT")) - limit
    if waves.at(time, level, back) >= 0:
        raise FigureError(f"|OUT| is still above {limit * MV:g} mV when VDD returns at {back:g} s")
    inside = (time > fall) & (time < back)
    above = np.nonzero(inside & (level >= 0))[0]
    if not above.size:
        return 0.0
    last = above[-1]
    # the crossing between the last sample above the limit and the next one
    share = level[last] / (level[last] - level[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    return (settled - fall) * 1e6


def out_late_mv(vectors, start, stop):
    """Largest |OUT| over [start, stop], where VDD must be 0."""
    time = vectors["time"]
    supply = voltage(vectors, "vdd") - voltage(vectors, "vgnd")
    mask = waves.window(time, start, stop)
    if float(np.max(np.abs(supply[mask]))) > 0.05:
        raise FigureError(f"VDD is not 0 between {start:g} and {stop:g} s")
    return float(np.max(np.abs(finite(voltage(vectors, "out")[mask], "OUT")))) * MV


def out_ramp_mv(vectors, hvss):
    """Largest |OUT| while the HVSS supply ramps, from its first millivolt below 0 to its level.

    The supply is read at its source, as out_low_mv reads VDD's.
    """
    time = vectors["time"]
    supply = finite(voltage(vectors, "hvss_source"), "the HVSS supply")
    ramp = (supply < -1e-3) & (supply > hvss + 1e-3)
    if ramp.sum() < 2:
        raise FigureError("HVSS never ramps in the run")
    inside = (time >= time[ramp][0]) & (time <= time[ramp][-1])
    return float(np.max(np.abs(finite(voltage(vectors, "out"), "OUT")[inside]))) * MV


def rxn_mv(vectors):
    """Largest |RXN| over the whole run."""
    return float(np.max(np.abs(finite(voltage(vectors, "rxn"), "RXN")))) * MV


# Each switch's off level, as (node, rail): PG at HVDD holds MP off, NG at HVSS MN, DP at GND RZP's
# driver and XN at HVSS RZN's driver. Node a of each HVSS shifter is off at HVSS.
OFF_LEVELS = {"pg_off_v": ("xdut.pg", "hvdd"), "ng_off_v": ("xdut.ng", "hvss"), "dp_off_v": ("xdut.dp", "vgnd"),
              "xn_off_v": ("xdut.xn", "hvss")}
HVSS_LATCHES = ("xdut.xshdn.a", "xdut.xshrzn.a")


def absent_end(vectors, span):
    """The last time inside span at which the chip's VDD is within 50 mV of 0, the end of the time without VDD."""
    time = vectors["time"]
    supply = finite(voltage(vectors, "vdd") - voltage(vectors, "vgnd"), "VDD")
    inside = np.nonzero((time >= span[0]) & (time <= span[1]) & (np.abs(supply) <= 0.05))[0]
    if not inside.size:
        raise FigureError(f"VDD never reaches 0 between {span[0]:g} and {span[1]:g} s")
    return float(time[inside[-1]])


def switch_state_v(vectors, when):
    """Each switch's distance from its off level at when, and the larger distance of the HVSS latches' node a."""
    time = vectors["time"]

    def level(node):
        return float(waves.at(time, finite(voltage(vectors, node), node), when))

    found = {name: abs(level(node) - level(rail)) for name, (node, rail) in OFF_LEVELS.items()}
    found["lslv_latch_v"] = max(abs(level(node) - level("hvss")) for node in HVSS_LATCHES)
    return found


def absent_windows(vectors, params, notes=None):
    """Worst release, OUT, HV current and switch state over every time without VDD.

    Each window is the last iwin_length before the end of a time without VDD, and the switches' state
    is read at that end. The deck's drops says how many times VDD must fall. A drop after which OUT
    never settles leaves release_us out, with a note, so that its row fails while the rest are judged.
    """
    spans = vdd_low_spans(vectors, params["vdd_low"])
    if len(spans) != int(params["drops"]):
        raise FigureError(f"VDD falls {len(spans)} times in the run, not {int(params['drops'])}")
    found = {}

    def keep(name, value):
        found[name] = max(found.get(name, value), value)

    released = True
    for span in spans:
        end = absent_end(vectors, span)
        start = end - params["iwin_length"]
        if start <= span[0]:
            raise FigureError(f"the time without VDD from {span[0]:g} s is shorter than its window")
        try:
            keep("release_us", release_us(vectors, params["vdd_low"], params["release_limit"], span))
        except FigureError as error:
            released = False
            if notes is not None:
                notes.append(f"no release after the drop at {span[0]:g} s: {error}")
        keep("out_late_mv", out_late_mv(vectors, start, end))
        keep("hv_current_ua", hv_current_ua(vectors, start, end))
        for name, value in switch_state_v(vectors, end).items():
            keep(name, value)
    if not released:
        found.pop("release_us", None)
    return found


def after_last_return(vectors, params):
    """The vectors from VDD's last return to its next drop or the end of the run."""
    spans = vdd_low_spans(vectors, params["vdd_low"])
    time = vectors["time"]
    returns = [back for _, back in spans if back < time[-1]]
    if not returns:
        raise FigureError("VDD never returns in the run")
    later = [fall for fall, _ in spans if fall > returns[-1]]
    keep = (time >= returns[-1]) & (time <= (later[0] if later else time[-1]))
    return {name: values[keep] for name, values in vectors.items()}


def operating_point(log, node="out"):
    """A node voltage in volts from the operating point that follows the marker in the run's log.

    A run whose operating point fell back to a transient, failed or left no result has no figure.
    """
    marker = log.find("powerup: operating point")
    if marker < 0:
        raise FigureError("the log has no operating point section")
    section = log[marker:]
    for line in section.lower().splitlines():
        if any(word in line for word in NOT_CONVERGED):
            raise FigureError(f"the operating point did not converge: {line.strip()}")
    plot = re.search(r"^op-plot (\S+)", section, re.M)
    if not plot or not plot[1].startswith("op"):
        raise FigureError("the operating point left no op plot")
    result = re.search(rf"^op-result {node} (\S+)\s*$", section, re.M)
    if not result:
        raise FigureError(f"the log has no operating point result for {node}")
    try:
        value = float(result[1])
    except ValueError:
        raise FigureError(f"unreadable operating point result {result[1]}") from None
    if not np.isfinite(value):
        raise FigureError(f"operating point result {result[1]}")
    return value


def operating_figures(log):
    """|OUT| and |RXN| in mV, and the larger distance of the HVSS latches' node a from HVSS in volts.

    The deck prints each node a less HVSS, so that the figure keeps its digits.
    """
    latch = max(abs(operating_point(log, name)) for name in ("lslv_down_a", "lslv_rzn_a"))
    return {"out_op_mv": abs(operating_point(log, "out")) * MV, "rxn_op_mv": abs(operating_point(log, "rxn")) * MV,
            "lslv_latch_v": latch}


def figures(vectors, devices, params, notes=None):
    """Stress, OUT and the HV rails without VDD, RXN and the burst after VDD's return.

    A deck that sets hvss_last brings HVSS up after VDD and a reset release, and its OUT figure is
    |OUT| over HVSS's ramp.

    A deck that sets release_limit drops VDD inside a pulse, so OUT is at a rail when VDD goes and
    the figures are the release time and OUT over the last window without VDD instead of OUT over
    the whole time without it. A deck that also sets drops loses VDD that many times, and its
    figures are the worst over every time without VDD, with the switches' state at the end of each,
    and the burst after the last return.
    """
    found = {}
    for name, (value, _) in channel.stress(vectors, devices).items():
        found[name] = value
    if "hvss_last" in params:
        found["out_ramp_mv"] = out_ramp_mv(vectors, params["hvss"])
        found["rxn_max_mv"] = rxn_mv(vectors)
        found["swing_pct"] = channel.burst(vectors, params)["swing_pct"]
        return found
    if "drops" in params:
        found.update(absent_windows(vectors, params, notes))
        found["rxn_max_mv"] = rxn_mv(vectors)
        found["swing_pct"] = channel.burst(after_last_return(vectors, params), params)["swing_pct"]
        return found
    if "release_limit" in params:
        found["release_us"] = release_us(vectors, params["vdd_low"], params["release_limit"])
        found["out_late_mv"] = out_late_mv(vectors, params["iwin_from"], params["iwin_to"])
    else:
        found["out_low_mv"] = out_low_mv(vectors, params["vdd_low"])
    if "iwin_from" in params:
        found["hv_current_ua"] = hv_current_ua(vectors, params["iwin_from"], params["iwin_to"])
    found["rxn_max_mv"] = rxn_mv(vectors)
    burst = vectors
    if "release_limit" in params:
        # The burst that VDD's loss cut short is no burst to judge, so only the one after the return counts.
        _, back = vdd_low_span(vectors, params["vdd_low"])
        burst = {name: values[vectors["time"] >= back] for name, values in vectors.items()}
    found["swing_pct"] = channel.burst(burst, params)["swing_pct"]
    return found
