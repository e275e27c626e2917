"""Plot OUT and RXN of a burst run: python3 -m measure.plot RUN_FOLDER PNG [TITLE].

RUN_FOLDER is the folder of one signoff sim run (run.sp, run.log, burst.raw). The plot is written
only if that simulation ran to its end, whatever the rows of the bench made of it.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import rawfile  # noqa: E402
from .__main__ import number  # noqa: E402

DEFAULT_TITLE = "burst bench, tt corner, extracted core with schematic shifters"
FAILED = re.compile(r"\berror\b|timestep too small|aborted|fatal", re.I)


class RunError(ValueError):
    pass


def stop_time(deck):
    """Stop time of the deck's tran line."""
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran") and len(words) >= 3:
            return number(words[2])
    raise RunError(f"{deck} has no tran line")


def checked_run(folder):
    """The vectors of a burst run that ngspice finished without error, or RunError."""
    deck, log, raw = folder / "run.sp", folder / "run.log", folder / "burst.raw"
    for path in (deck, log, raw):
        if not path.is_file():
            raise RunError(f"the run left no {path}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if errors:
        raise RunError(f"{log}: {errors[0]}")
    try:
        vectors = rawfile.read(raw)
    except (rawfile.RawError, OSError) as error:
        raise RunError(str(error)) from None
    stop = stop_time(deck)
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise RunError(f"{raw} ends at {vectors['time'][-1]:g} s, before the deck's stop time of {stop:g} s")
    return vectors


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.plot RUN_FOLDER PNG [TITLE]", file=sys.stderr)
        return 2
    folder, target = Path(argv[0]), Path(argv[1])
    title = argv[2] if len(argv) > 2 else DEFAULT_TITLE
    try:
        vectors = checked_run(folder)
    except RunError as error:
        print(f"the burst run failed: {error}", file=sys.stderr)
        return 1
    time = vectors["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, dpi=100)
    top.plot(time, rawfile.voltage(vectors, "out"), lw=0.8)
    top.set_ylabel("OUT (V)")
    bottom.plot(time, rawfile.voltage(vectors, "rxn") * 1e3, lw=0.8, color="tab:red")
    bottom.set_ylabel("RXN (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(title, fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target} from {folder / 'burst.raw'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
