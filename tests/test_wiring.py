import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, wiring
from measure.channel import FigureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RECORD = ROOT / wiring.RECORD


def write(tmp_path, text):
    path = tmp_path / "record"
    path.write_text(text)
    return path


# Resistance of a record

TWO_STAGES = """\
# comment
cut xa OUT contact via1 10 0 0 1 1
metal xa OUT riser m3 2.0 4.0
metal xa OUT riser m3 2.0 4.0
cut xa OUT landing via2 5 0 0 1 1
cut xa OUT landing via2 5 2 0 3 1
"""


def test_stages_in_series_and_lines_in_parallel(tmp_path):
    terminals, rings = wiring.read_record(write(tmp_path, TWO_STAGES))
    # 4.5/10 + two 2 um risers of 2 squares in parallel + 3.41/10
    expected = 0.45 + 0.047 * 2 / 2 + 0.341
    assert wiring.resistance(terminals["xa", "OUT"]) == pytest.approx(expected, rel=1e-9)
    assert rings == {}


def test_current_splits_by_conductance_and_cuts_share_evenly(tmp_path):
    terminals, _ = wiring.read_record(write(tmp_path, TWO_STAGES))
    lines = terminals["xa", "OUT"]
    # 1.45 mA over ten via1 cuts is half their rating, below the risers and the via2 landing
    ratio, where = wiring.ratings(lines, 1.45e-3, 1.45e-3)
    assert ratio == pytest.approx(0.5) and where == "contact via1"
    # an rms of 60 mA puts 30 mA in each 2 um metal3 riser, rated 14.9 mA per um
    ratio, where = wiring.ratings(lines, 0.1e-3, 60e-3)
    assert ratio == pytest.approx(30e-3 / (2 * 14.9e-3)) and where == "riser m3"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_terminal_is_found_in_either_order(tmp_path, order):
    lines = ["cut xa OUT strap via2 4 0 0 1 1", "cut xb OUT strap via2 40 0 0 1 1"][::order]
    terminals, _ = wiring.read_record(write(tmp_path, "\n".join(lines) + "\n"))
    ratios = {name: wiring.ratings(terminals[name, "OUT"], 1e-3, 1e-3)[0] for name in ("xa", "xb")}
    assert ratios["xa"] == pytest.approx(1e-3 / 4 / 0.48e-3)
    assert ratios["xb"] == pytest.approx(ratios["xa"] / 10)


def test_pair_path_skips_its_bridged_common_node(tmp_path):
    text = "\n".join(
        f"cut {device} {net} strap via2 10 0 0 1 1\nmetal {device} {net} riser m3 1.0 10.0"
        for device, net in (("xrzp_out", "OUT"), ("xrzp_out", "sp"), ("xrzp_xr", "sp"), ("xrzp_xr", "xr"))) + "\n"
    terminals, _ = wiring.read_record(write(tmp_path, text))
    via, riser = 0.341, 0.47
    assert wiring.path_resistance(terminals, "rzp") == pytest.approx(4 * via + 2 * riser)


@pytest.mark.parametrize("text", [
    "cut xa OUT strap via9 4 0 0 1 1\n",
    "cut xa OUT strap via2 0 0 0 1 1\n",
    "metal xa OUT riser m3 -1 2\n",
    "metal xa OUT riser m3 1\n",
    "well sp 3 0 1 1\ncut xa OUT strap via2 1 0 0 1 1\n",
    "wire xa OUT riser m3 1 2\n",
    "",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(wiring.WiringError):
        wiring.read_record(write(tmp_path, text))


def test_missing_record_and_terminal_fail(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.read_record(tmp_path / "none")
    terminals, _ = wiring.read_record(write(tmp_path, TWO_STAGES))
    with pytest.raises(wiring.WiringError):
        wiring.path_resistance(terminals, "shunt")


# Currents of the burst

TIME = np.linspace(0, 1000e-9, 100001)


def up_commands(starts, width=20e-9):
    value = np.zeros_like(TIME)
    for start in starts:
        value[(TIME >= start) & (TIME < start + width)] = 1.8
    return value


def test_settled_cycles_skip_each_burst_first_cycle():
    # two bursts of three cycles, 100 ns apart, with a gap between the bursts
    vectors = {"time": TIME, "v(up)": up_commands([10e-9, 110e-9, 210e-9, 610e-9, 710e-9, 810e-9])}
    windows = wiring.settled_cycles(vectors, 1.8)
    assert [(round(a * 1e9), round(b * 1e9)) for a, b in windows] == [(110, 210), (610, 710)][:1] + [(710, 810)]


def test_settled_cycles_need_a_second_cycle():
    with pytest.raises(FigureError):
        wiring.settled_cycles({"time": TIME, "v(up)": up_commands([10e-9, 500e-9])}, 1.8)


def test_average_of_the_magnitude_and_rms():
    # +2 mA for a quarter of each 100 ns cycle and -2 mA for another quarter
    phase = (TIME % 100e-9) / 100e-9
    flow = np.where(phase < 0.25, 2e-3, np.where((phase >= 0.5) & (phase < 0.75), -2e-3, 0.0))
    average, rms = wiring.statistics(TIME, flow, [(100e-9, 300e-9)])
    assert average == pytest.approx(1e-3, rel=1e-3)
    assert rms == pytest.approx(2e-3 / np.sqrt(2), rel=1e-3)


def gds_case(values):
    from measure.netlist import Device
    model = "sky130_fd_pr__nfet_01v8"
    fingers = [Device(f"xdut.xcore.x{index}", model, ["a", "g", "b", "0"]) for index in range(len(values))]
    vectors = {"time": TIME}
    for device, value in zip(fingers, values):
        vectors[f"@m.{device.name}.m{model}[gds]"] = value
    return vectors, fingers


@pytest.mark.parametrize("order", [1, -1])
def test_on_resistance_is_the_fully_on_channel_of_all_fingers(order):
    # two fingers reach 30 and 20 mS at different times; together they peak at 40 mS
    first = np.interp(TIME, [0, 400e-9, 600e-9, 1000e-9], [0, 30e-3, 20e-3, 0])
    second = np.interp(TIME, [0, 400e-9, 600e-9, 1000e-9], [0, 5e-3, 20e-3, 0])
    vectors, fingers = gds_case([first, second][::order])
    assert wiring.on_resistance(vectors, fingers) == pytest.approx(25.0, rel=1e-3)


def test_a_switch_that_never_conducts_or_is_not_saved_fails():
    vectors, fingers = gds_case([np.zeros_like(TIME)])
    with pytest.raises(FigureError):
        wiring.on_resistance(vectors, fingers)
    del vectors[next(key for key in vectors if key.endswith("[gds]"))]
    with pytest.raises(FigureError):
        wiring.on_resistance(vectors, fingers)


# The drawn core

def test_every_switch_is_found_with_its_whole_width_in_the_extracted_core():
    found = wiring.switch_devices(netlist.devices(ROOT / "benches/burst.sp", [ROOT / "build/extracted/np_core.spice"]))
    schematic = {}
    for line in (ROOT / "blocks/np_core.spice").read_text().split("\nx")[1:]:
        match = re.match(r"(\w+) .*? w=([\d.]+)", "x" + line, re.S)
        schematic[match[1]] = float(match[2])
    extracted = {}
    for line in (ROOT / "build/extracted/np_core.spice").read_text().splitlines():
        match = re.match(r"X(\d+) .* w=([\d.]+)", line)
        if match:
            extracted[f"xdut.xcore.x{match[1]}"] = float(match[2])
    for name, fingers in found.items():
        assert sum(extracted[device.name] for device in fingers) == pytest.approx(schematic[name]), name
    assert wiring.probe_vectors(netlist.devices(ROOT / "benches/burst.sp", [ROOT / "build/extracted/np_core.spice"]))


GDS_COUNT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
layers = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
for line in open(sys.argv[2]):
    words = line.split()
    if not words or words[0] != "cut":
        continue
    layer = layout.find_layer(*layers[words[4]])
    box = db.DBox(*map(float, words[6:10]))
    shapes = top.begin_shapes_rec_overlapping(layer, box)
    count = 0
    while not shapes.at_end():
        if box.contains(shapes.shape().dbbox().transformed(shapes.dtrans()).center()):
            count += 1
        shapes.next()
    print(count)
"""


def test_record_counts_the_cuts_that_the_gds_holds():
    # The generator's own mcon columns are recorded by a rule that may count one fewer than it
    # draws, and Magic's cut rule gives up to a few more or fewer in a long ring band; every array
    # of a switch terminal must match exactly.
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (the Python with KLayout's module) is not set"
    result = subprocess.run([python, "-c", GDS_COUNT, str(ROOT / "build/layout/np_core.gds"), str(RECORD)],
                            capture_output=True, text=True, check=True)
    drawn = [int(word) for word in result.stdout.split()]
    lines = [line.split() for line in RECORD.read_text().splitlines() if line.startswith("cut ")]
    assert len(drawn) == len(lines) > 100
    for words, count in zip(lines, drawn):
        recorded = int(words[5])
        if words[1].startswith("ring_") and words[3] == "contact":
            assert abs(recorded - count) <= max(2, 0.05 * count), words
        elif words[3] == "contact":
            assert abs(recorded - count) <= 1, words
        else:
            assert recorded == count, words


def test_committed_ring_include_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    committed = (ROOT / "benches/rings.inc").read_text()
    assert f"Generated by python3 -m measure.wiring rings {wiring.RECORD};" in committed
    assert committed == wiring.rings_include(), "benches/rings.inc is out of date: rerun its generator"


def test_drawn_shunt_path_and_every_ring_are_recorded():
    wells = {}
    terminals, rings = wiring.read_record(RECORD, wells)
    assert 0 < wiring.path_resistance(terminals, "shunt") < 0.3
    assert set(rings) >= {"ring_mp", "ring_mp_sub", "ring_mn", "ring_dp", "ring_dp_sub", "ring_hv_dnw", "ring_hv_sub",
                          "ring_lv_pw", "ring_lv_dnw", "ring_lv_sub", "ring_sp", "ring_sn", "ring_xn", "ring_shunt"}
    assert set(wells) == {"mp", "dp", "hv_dnw", "xn", "sp", "shunt", "sn", "lv_dnw", "lv_pw"}


def test_lumped_core_puts_each_terminal_in_series(tmp_path, monkeypatch):
    # one finger of the shunt and one of the series switch, with drain and source swapped on the shunt
    from measure.netlist import Device
    text = ".subckt np_core OUT RXN VGND\nX7 VGND shunt_gate xr VGND sky130_fd_pr__nfet_01v8 w=5\n" \
           "X8 xr series_gate RXN VGND sky130_fd_pr__nfet_01v8 w=5\n.ends np_core\n"
    record = "cut xshunt xr strap via2 10 0 0 1 1\ncut xshunt VGND strap via2 5 0 0 1 1\n" \
             "cut xseries xr strap via2 2 0 0 1 1\ncut xseries RXN strap via2 1 0 0 1 1\n"
    terminals, _ = wiring.read_record(write(tmp_path, record))
    model = "sky130_fd_pr__nfet_01v8"
    devices = [Device("xdut.xcore.x7", model, ["vgnd", "xdut.xcore.shunt_gate", "xdut.xcore.xr", "vgnd"]),
               Device("xdut.xcore.x8", model, ["xdut.xcore.xr", "xdut.xcore.series_gate", "rxn", "vgnd"])]
    found = {"xshunt": devices[:1], "xseries": devices[1:]}
    monkeypatch.setattr(wiring, "switch_devices", lambda _: found)
    result = wiring.lumped_core(text, devices, terminals)
    assert "X7 VGND_xshunt shunt_gate xr_xshunt VGND" in result
    assert "X8 xr_xseries series_gate RXN_xseries VGND" in result
    assert "rwire_xshunt_VGND VGND_xshunt VGND 0.682" in result
    assert "rwire_xshunt_xr xr_xshunt xr 0.341" in result
    assert "rwire_xseries_RXN RXN_xseries RXN 3.41" in result
    assert result.index("rwire_") < result.index(".ends")
    with pytest.raises(wiring.WiringError):
        wiring.lumped_core(text.replace("np_core", "other"), devices, terminals)
