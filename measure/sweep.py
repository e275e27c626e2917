"""On-resistance in receive at the probe frequency of one ron_sweep run."""

import argparse
import os
import sys

from . import rawfile
from .__main__ import deck_params, number
from .channel import ron


def probe_hz(params):
    # signoff sets a swept parameter in the environment as well as in the deck
    if "SIGNOFF_FPROBE" in os.environ:
        return number(os.environ["SIGNOFF_FPROBE"])
    if "fprobe" not in params:
        raise ValueError("the deck sets no fprobe")
    return params["fprobe"]


def figures(vectors, params):
    frequency = probe_hz(params)
    return {
        "probe_mhz": frequency / 1e6,
        "ron_ohm": ron(vectors, params["ron_from"], params["ron_to"], frequency),
        "ron_wake_ohm": ron(vectors, params["ron_wake_from"], params["ron_wake_to"], frequency),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sweep")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    try:
        params = deck_params(os.path.join(args.dir, "run.sp"))
        vectors = rawfile.read(os.path.join(args.dir, "ron.raw"))
        found = figures(vectors, params)
    except (ValueError, KeyError, OSError) as error:
        print(f"measure.sweep: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
