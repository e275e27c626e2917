import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import channel, rawfile, waves
from measure.netlist import Device

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def direction_raw(tmp_path_factory):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be loaded")
    library = Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no {library}")
    folder = tmp_path_factory.mktemp("direction")
    shutil.copy(CASES / "mos_direction.sp", folder)
    (folder / "kit.inc").write_text(f".lib {library} tt\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "mos_direction.sp"], cwd=folder, check=True, capture_output=True)
    return rawfile.read(folder / "mos_direction.raw")


# The ammeters read the current from hi into MP and from out into MN, and out is joined to MN's
# named source through its ammeter.
MP = Device("xmp", PFET, ["out", "gate_up", "up_source", "hi"])
MN = Device("xmn", NFET, ["lo", "gate_down", "down_source", "lo"])


def flows(vectors):
    return [channel.channel_current(vectors, MP, "out"), channel.channel_current(vectors, MN, "down_source")]


def test_channel_current_matches_the_ammeters(direction_raw):
    time = direction_raw["time"]
    into_out, from_mn = flows(direction_raw)
    for start, stop in ((15e-9, 29e-9), (35e-9, 49e-9)):
        assert waves.mean(time, into_out, start, stop) == pytest.approx(waves.mean(time, direction_raw["i(vsense_up)"], start, stop), rel=0.01)
    for start, stop in ((35e-9, 49e-9), (55e-9, 69e-9)):
        assert waves.mean(time, -from_mn, start, stop) == pytest.approx(waves.mean(time, direction_raw["i(vsense_down)"], start, stop), rel=0.01)
    # MP alone delivers about 0.17 mA into the 10 kOhm load, MN alone takes about 0.19 mA from it
    assert waves.mean(time, into_out, 20e-9, 29e-9) == pytest.approx(0.17e-3, rel=0.1)
    assert waves.mean(time, from_mn, 60e-9, 69e-9) == pytest.approx(-0.19e-3, rel=0.1)


def test_crowbar_of_an_ngspice_run(direction_raw):
    time = direction_raw["time"]
    through = np.minimum(direction_raw["i(vsense_up)"], direction_raw["i(vsense_down)"])
    expected = waves.integral(time, np.maximum(through, 0), 0, 70e-9)
    # about 0.8 mA for 20 ns
    assert expected == pytest.approx(16e-12, rel=0.15)
    assert channel.crowbar(time, flows(direction_raw), 0, 70e-9) == pytest.approx(expected, rel=0.02)
    # Either device alone is no crowbar.
    assert channel.crowbar(time, flows(direction_raw), 12e-9, 29e-9) < 1e-3 * expected
    assert channel.crowbar(time, flows(direction_raw), 52e-9, 70e-9) < 1e-3 * expected


def test_channel_current_needs_a_diffusion_on_the_node(direction_raw):
    with pytest.raises(channel.FigureError):
        channel.channel_current(direction_raw, MP, "lo")
    with pytest.raises(channel.FigureError):
        channel.channel_current(direction_raw, Device("xnone", NFET, ["out", "g", "lo", "lo"]), "out")
