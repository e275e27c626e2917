"""Plots of the model's long records: python3 -m model.plot RUNS OUTDIR.

RUNS holds one folder per corner as signoff leaves them (RUNS/tt/burst63.raw and the like).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.rawfile import RawError, read, voltage

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FUNDAMENTAL = 7.5e6


def spectra(runs):
    found = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "burst63_spectrum.csv"
        if path.is_file():
            table = np.loadtxt(path, delimiter=",", skiprows=1)
            found[corner] = table[:, 0], table[:, 1]
    if "tt" not in found:
        raise FileNotFoundError(f"no spectrum at tt under {runs}")
    return found


def plot_spectra(found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner, (frequency, amplitude) in found.items():
        fundamental = amplitude[np.argmin(np.abs(frequency - FUNDAMENTAL))]
        keep = frequency <= 61e6
        level = 20 * np.log10(np.maximum(amplitude[keep], 1e-12) / fundamental)
        axes.plot(frequency[keep] / 1e6, level, lw=0.8, label=corner)
    for order in range(1, 9):
        axes.axvline(order * FUNDAMENTAL / 1e6, color="0.85", lw=0.5, zorder=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("OUT (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title("63-cycle burst on the model, 60 whole cycles, rectangular window", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_burst(vectors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, out = vectors["time"], voltage(vectors, "out")
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100, gridspec_kw={"width_ratios": [2, 1]})
    whole.plot(time * 1e6, out, lw=0.4)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("OUT (V)")
    first = time[np.argmax(out > 2.5)]
    window = (time > first - 20e-9) & (time < first + 300e-9)
    detail.plot((time[window] - first) * 1e9, out[window], lw=0.8)
    detail.set_xlabel("from the first rise (ns)")
    whole.set_title("63-cycle burst on the model at tt", fontsize=9)
    detail.set_title("first two cycles", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("runs")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        found = spectra(args.runs)
        vectors = read(Path(args.runs) / "tt" / "burst63.raw")
        plot_spectra(found, Path(args.outdir) / "model_hd2.png")
        plot_burst(vectors, Path(args.outdir) / "model_burst63.png")
    except (RawError, OSError, ValueError) as error:
        print(f"model.plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
