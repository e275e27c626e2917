"""Plots of the datasheet: python3 -m measure.sheet_plots bursts|edges|ron FOLDER PNG.

bursts and edges read the burst runs of a sign-off run folder (spec/burst/CORNER), ron reads the
runs of the ron sweep (spec/ron_sweep/*).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import rawfile, waves  # noqa: E402
from .channel import plateau  # noqa: E402
from .plot import RunError, checked_run  # noqa: E402
from .sheet import SheetError, printed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CLOCK = 1 / 150e6
NS = 1e9


def commands(vectors, name):
    """(start, stop) of every pulse of a 1.8 V command, at half its own swing."""
    level = rawfile.voltage(vectors, name)
    return waves.pulses(vectors["time"], level, float(np.max(level)) / 2)


def first_cycle(vectors):
    ups, downs = commands(vectors, "up"), commands(vectors, "down")
    if len(ups) < 2 or not downs:
        raise RunError(f"the run has {len(ups)} up and {len(downs)} down commands, at least 2 and 1 are needed")
    return ups[0], downs[0], ups[1]


def edge_marks(time, value, start, stop, begin, end):
    """(10 % time, 90 % time) of the edge from begin to end in [start, stop], as waves.edge_time takes it."""
    mask = waves.window(time, start, stop)
    share = (value[mask] - begin) / (end - begin)
    ninety = waves.crossings(time[mask], share, 0.9, +1)
    ten = waves.crossings(time[mask], share, 0.1, +1)
    if not ninety.size or not ten[ten <= ninety[0]].size:
        raise RunError(f"no whole edge between {start:g} and {stop:g} s")
    return ten[ten <= ninety[0]][-1], ninety[0]


def edges(vectors):
    """The four edge kinds of the first cycle: (kind, begin level, end level, 10 % time, 90 % time)."""
    time, out = vectors["time"], rawfile.voltage(vectors, "out")
    up, down, next_up = first_cycle(vectors)
    high, low = plateau(time, out, *up), plateau(time, out, *down)
    found = []
    for kind, (start, stop), begin, end in (("rise", up, 0.0, high), ("return from high", (up[1], down[0]), high, 0.0),
                                            ("fall", down, 0.0, low), ("return from low", (down[1], next_up[0]), low, 0.0)):
        found.append((kind, begin, end, *edge_marks(time, out, start, stop, begin, end)))
    return found


def plot_bursts(folder, target):
    runs = {}
    for corner in CORNERS:
        runs[corner] = checked_run(Path(folder) / "spec" / "burst" / corner)
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(7, 7.5), sharex=True, dpi=100)
    for axis, (corner, vectors) in zip(axes, runs.items()):
        time = vectors["time"]
        up, _, _ = first_cycle(vectors)
        span = waves.window(time, up[0] - 60e-9, up[0] + 620e-9)
        axis.plot((time[span] - up[0]) * NS, rawfile.voltage(vectors, "out")[span], lw=0.8)
        axis.set_ylabel(f"{corner}\nOUT (V)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title("first 4-cycle burst of the burst bench, extracted core, schematic shifters", fontsize=9)
    axes[-1].set_xlabel("time from the first up command (ns)")
    save(figure, target)


def plot_edges(folder, target):
    vectors = checked_run(Path(folder) / "spec" / "burst" / "tt")
    time, out = vectors["time"], rawfile.voltage(vectors, "out")
    figure, axes = plt.subplots(1, 4, figsize=(9, 2.8), dpi=100)
    for axis, (kind, begin, end, ten, ninety) in zip(axes, edges(vectors)):
        span = waves.window(time, ten - 8e-9, ninety + 8e-9)
        axis.plot((time[span] - ten) * NS, out[span], lw=1)
        for share in (0.1, 0.9):
            axis.axhline(begin + share * (end - begin), color="gray", lw=0.6, ls="--")
        for mark in (ten, ninety):
            axis.axvline((mark - ten) * NS, color="tab:red", lw=0.6)
        axis.set_title(f"{kind}\n10-90 % {(ninety - ten) * NS:.2f} ns", fontsize=8)
        axis.set_xlabel("ns from the 10 % mark", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    figure.suptitle("first cycle of the burst bench at tt, extracted core", fontsize=9)
    save(figure, target)


def sweep_points(folder):
    """(MHz, on-resistance after a burst, after wake-up) of every run of the sweep, by frequency."""
    runs = sorted(path for path in (Path(folder) / "spec" / "ron_sweep").glob("*") if path.is_dir())
    if not runs:
        raise RunError(f"{folder} holds no ron_sweep run")
    points = []
    for run in runs:
        figures = printed(run)
        try:
            points.append(tuple(figures[name][-1] for name in ("probe_mhz", "ron_ohm", "ron_wake_ohm")))
        except KeyError as error:
            raise RunError(f"{run} printed no {error.args[0]}") from None
    return sorted(points)


def plot_ron(folder, target):
    points = np.array(sweep_points(folder))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(points[:, 0], points[:, 1], "o-", label="after a burst (both pairs on)")
    axis.plot(points[:, 0], points[:, 2], "s-", label="after wake-up (RZP alone)")
    axis.axvline(7.5, color="gray", lw=0.6, ls="--")
    axis.set_xlabel("probe frequency (MHz)")
    axis.set_ylabel("on-resistance (Ohm)")
    axis.set_ylim(bottom=0)
    axis.set_title("T/R on-resistance in receive, tt only, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


PLOTS = {"bursts": plot_bursts, "edges": plot_edges, "ron": plot_ron}


def main(argv):
    if len(argv) != 3 or argv[0] not in PLOTS:
        print(f"usage: python3 -m measure.sheet_plots {'|'.join(PLOTS)} FOLDER PNG", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](argv[1], argv[2])
    except (RunError, SheetError, rawfile.RawError, waves.WaveError) as error:
        print(f"measure.sheet_plots {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
