"""Figures of the core bench: the core alone, driven by its gate and well commands."""

import numpy as np

from . import channel, waves
from .rawfile import voltage

NS, UA = 1e9, 1e6
GROUND_SENSE = "vgnd_sense"


class FigureError(ValueError):
    pass


def commands(vectors, hvdd, hvss):
    """(start, stop) of every MP command (PG low) and every MN command (NG high)."""
    time = vectors["time"]
    ups = waves.pulses(time, -voltage(vectors, "pg"), -hvdd / 2)
    downs = waves.pulses(time, voltage(vectors, "ng"), hvss / 2)
    if not ups or not downs:
        raise FigureError(f"the run has {len(ups)} MP and {len(downs)} MN commands")
    return ups, downs


def edges(vectors, hvdd, hvss):
    """10-90% times of every rail-zero edge, returns included, worst of each kind."""
    time, out = vectors["time"], voltage(vectors, "out")
    ups, downs = commands(vectors, hvdd, hvss)
    found = sorted([(span, +1) for span in ups] + [(span, -1) for span in downs])
    for index, ((start, stop), sign) in enumerate(found):
        if index and found[index - 1][1] == sign:
            raise FigureError(f"two {'MP' if sign > 0 else 'MN'} commands in a row at {start:g} s")
    spans = []
    for (start, stop), sign in found:
        level = channel.plateau(time, out, start, stop)
        if level / (hvdd if sign > 0 else hvss) < 0.5:
            raise FigureError(f"the output reaches only {level:.3g} V in the command from {start:g} s")
        spans.append(((start, stop), sign, level))
    gaps = [following[0][0] - current[0][1] for current, following in zip(spans, spans[1:])]
    tail = max(gaps) if gaps else spans[0][0][1] - spans[0][0][0]
    return channel.edges(time, out, spans, tail)


def ground_current(vectors):
    for key in (f"i({GROUND_SENSE})", f"{GROUND_SENSE}#branch"):
        if key in vectors:
            return vectors[key]
    raise FigureError(f"the run does not save the current of {GROUND_SENSE}")


def pair_leak(vectors, hvdd, hvss):
    """Worst mean current of the core's ground pin over the second half of each MP and MN command.

    With a rail holding the output and both pairs off, only a pair that conducts passes current
    between the output and ground, so this is the pairs' leakage.
    """
    time, current = vectors["time"], ground_current(vectors)
    ups, downs = commands(vectors, hvdd, hvss)
    worst = 0.0
    for start, stop in ups + downs:
        worst = max(worst, abs(waves.mean(time, current, start + (stop - start) / 2, stop)))
    return worst * UA


def figures(vectors, devices, params):
    hvdd, hvss = params["hvdd"], params["hvss"]
    found = edges(vectors, hvdd, hvss)
    found["pair_leak_ua"] = pair_leak(vectors, hvdd, hvss)
    for name, (value, _) in channel.stress(vectors, devices).items():
        found[name] = value
    found["s_min_v"] = float(min(np.min(voltage(vectors, "xdut.sp")), np.min(voltage(vectors, "xdut.sn"))))
    return found
