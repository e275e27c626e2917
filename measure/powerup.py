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


def operating_point(log):
    """OUT in volts from the operating point that follows the marker in the run's log.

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
    result = re.search(r"^op-result out (\S+)\s*$", section, re.M)
    if not result:
        raise FigureError("the log has no operating point result")
    try:
        value = float(result[1])
    except ValueError:
        raise FigureError(f"unreadable operating point result {result[1]}") from None
    if not np.isfinite(value):
        raise FigureError(f"operating point result {result[1]}")
    return value


def figures(vectors, devices, params):
    found = {}
    for name, (value, _) in channel.stress(vectors, devices).items():
        found[name] = value
    found["out_low_mv"] = out_low_mv(vectors, params["vdd_low"])
    if "iwin_from" in params:
        found["hv_current_ua"] = hv_current_ua(vectors, params["iwin_from"], params["iwin_to"])
    found["swing_pct"] = channel.burst(vectors, params)["swing_pct"]
    return found
