"""Long records on the model: the 63-cycle burst with its spectrum, and a burst at start = 4095.

Run by signoff as the command of bench records in corners/records.toml, outside CI. The model is
fitted at the corner first, as in the model bench.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import waves
from measure.rawfile import RawError, read, voltage

from . import bench, commands, fit, spice

NS, US = 1e9, 1e6
PERIOD = 20 * commands.CLOCK
FUNDAMENTAL = 1 / PERIOD

# the spectrum's window: whole cycles after the first, ending before the last two
SKIP, WHOLE = 1, 60
# uniform grid of the spectrum
SAMPLE = 0.1e-9


class RecordError(ValueError):
    pass


def first_slot(clocks):
    """Time of the first clock of the first positive slot."""
    for index, state in enumerate(clocks):
        if state[0]:
            return (index - 1) * commands.CLOCK
    raise RecordError("the sequence has no up command")


def spectrum(time, out, start):
    """One-sided amplitude spectrum of OUT over WHOLE cycles from start, rectangular window, coherent."""
    grid = start + np.arange(round(WHOLE * PERIOD / SAMPLE)) * SAMPLE
    if grid[-1] > time[-1] or grid[0] < time[0]:
        raise RecordError(f"the run ends before the spectrum's window ({grid[-1]:g} s)")
    values = np.interp(grid, time, out)
    amplitude = 2 * np.abs(np.fft.rfft(values)) / grid.size
    frequency = np.fft.rfftfreq(grid.size, SAMPLE)
    return frequency, amplitude


def harmonic_dbc(frequency, amplitude, order):
    """Amplitude of a harmonic of 7.5 MHz against the fundamental, in dBc, from the exact bins."""
    step = frequency[1] - frequency[0]
    bins = [int(round(k * FUNDAMENTAL / step)) for k in (1, order)]
    if any(abs(frequency[b] - k * FUNDAMENTAL) > 1e-3 * step for b, k in zip(bins, (1, order))):
        raise RecordError("the window does not hold whole cycles of 7.5 MHz")
    if amplitude[bins[0]] <= 0:
        raise RecordError("no fundamental in the spectrum")
    return 20 * np.log10(max(amplitude[bins[1]], 1e-300) / amplitude[bins[0]])


def model_run(folder, name, clocks, supplies, step):
    spice.run(folder, name, bench.model_deck(clocks, supplies, "np_channel_model.inc", f"{name}.raw", step=step),
              raw=f"{name}.raw", osdi=True)
    return read(Path(folder) / f"{name}.raw")


def burst63(folder, supplies):
    clocks = commands.burst(start=0, pw=5, rzw=5, ncyc=63, before=bench.BEFORE, after=20)
    vectors = model_run(folder, "burst63", clocks, supplies, "0.2n")
    figures = bench.edge_figures(vectors, supplies, ncyc=63)
    time, out = vectors["time"], voltage(vectors, "out")
    start = first_slot(clocks) + SKIP * PERIOD
    frequency, amplitude = spectrum(time, out, start)
    np.savetxt(Path(folder) / "burst63_spectrum.csv", np.column_stack([frequency, amplitude]), delimiter=",",
               header="frequency_hz,amplitude_v", comments="")
    found = {f"burst63_{name}": value for name, value in figures.items()}
    found["burst63_fundamental_v"] = float(amplitude[int(round(FUNDAMENTAL / frequency[1]))])
    found["burst63_hd2_dbc"] = harmonic_dbc(frequency, amplitude, 2)
    found["burst63_hd3_dbc"] = harmonic_dbc(frequency, amplitude, 3)
    found["burst63_window_us"] = WHOLE * PERIOD * US
    rises = waves.crossings(time, out, supplies["hvdd"] / 2, +1)
    if len(rises) != 63:
        raise RecordError(f"{len(rises)} positive pulses in the 63-cycle burst")
    found["burst63_mhz"] = 1e-6 / float(np.median(np.diff(rises)))
    return found


def start4095(folder, supplies):
    clocks = commands.burst(start=4095, pw=5, rzw=5, ncyc=4, before=bench.BEFORE, after=10)
    vectors = model_run(folder, "start4095", clocks, supplies, "1n")
    figures = bench.edge_figures(vectors, supplies, ncyc=4)
    time, out = vectors["time"], voltage(vectors, "out")
    fire = (bench.BEFORE) * commands.CLOCK
    rises = waves.crossings(time, out, supplies["hvdd"] / 2, +1)
    if len(rises) != 4:
        raise RecordError(f"{len(rises)} positive pulses in the burst at start = 4095")
    expected = first_slot(clocks) + commands.CLOCK - fire
    found = {f"start4095_{name}": value for name, value in figures.items()}
    found["start4095_first_rise_us"] = (rises[0] - fire) * US
    found["start4095_command_us"] = expected * US
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("model.records: error: SIGNOFF_DIR not set: run through signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        card, fitted = fit.fit_corner(folder)
        supplies = spice.params()
        found = burst63(folder, supplies)
        found.update(start4095(folder, supplies))
    except (RecordError, bench.BenchError, fit.FitError, commands.SequenceError, RawError, spice.RunError,
            waves.WaveError, OSError) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for line in fit.printed(card, fitted):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
