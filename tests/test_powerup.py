import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import __main__ as command
from measure import powerup
from measure.channel import FigureError

TIME = np.linspace(0, 10e-6, 10001)


def ramp_vectors(out, lhvdd=0.0, lhvss=0.0):
    # VDD is 0 up to 4 us, ramps to 1.8 V by 6 us and stays there
    vdd = np.interp(TIME, [0, 4e-6, 6e-6, 10e-6], [0, 0, 1.8, 1.8])
    return {"time": TIME, "v(vdd_source)": vdd, "v(vdd)": vdd, "v(vgnd)": np.zeros_like(TIME), "v(out)": out,
            "i(lhvdd)": np.full_like(TIME, lhvdd), "lhvss#branch": np.full_like(TIME, lhvss)}


# Output while VDD is low

def test_out_low_counts_only_while_vdd_is_low():
    # 60 mV at 2 us (VDD 0), -80 mV at 5.7 us (VDD 1.53 V, still low), 3 V at 8 us (VDD up)
    out = np.zeros_like(TIME)
    out[2000], out[5700], out[8000] = 0.06, -0.08, 3.0
    assert powerup.out_low_mv(ramp_vectors(out), 1.62) == pytest.approx(80)


def test_out_low_reads_the_supply_ahead_of_the_package():
    # The chip's VDD dips to 1.55 V in a burst while the supply sits at 1.62 V: no low window there.
    vectors = ramp_vectors(np.where(TIME > 7e-6, 4.5, 0.01))
    vectors["v(vdd_source)"] = np.where(TIME < 6e-6, 0.0, 1.62)
    vectors["v(vdd)"] = np.where(TIME > 7e-6, 1.55, vectors["v(vdd_source)"])
    assert powerup.out_low_mv(vectors, 1.62) == pytest.approx(10)
    vectors["v(vdd_source)"] = np.where(TIME < 6e-6, 0.0, 1.6)
    assert powerup.out_low_mv(vectors, 1.62) == pytest.approx(4500)


def test_out_low_needs_a_low_vdd():
    vectors = ramp_vectors(np.zeros_like(TIME))
    vectors["v(vdd_source)"] = np.full_like(TIME, 1.8)
    with pytest.raises(FigureError):
        powerup.out_low_mv(vectors, 1.62)
    del vectors["v(vdd_source)"]
    with pytest.raises(ValueError):
        powerup.out_low_mv(vectors, 1.62)


# HV current without VDD

@pytest.mark.parametrize("hvdd_ua, hvss_ua", [(-1.5, 0.4), (0.4, -1.5)])
def test_hv_current_takes_the_larger_pin_in_either_order(hvdd_ua, hvss_ua):
    vectors = ramp_vectors(np.zeros_like(TIME), hvdd_ua * 1e-6, hvss_ua * 1e-6)
    assert powerup.hv_current_ua(vectors, 1e-6, 3e-6) == pytest.approx(1.5)


def test_hv_current_averages_over_the_window():
    # 4 uA for the first quarter of the window and 0 after
    vectors = ramp_vectors(np.zeros_like(TIME))
    vectors["i(lhvdd)"] = np.where(TIME < 1.5e-6, 4e-6, 0.0)
    assert powerup.hv_current_ua(vectors, 1e-6, 3e-6) == pytest.approx(1.0, rel=0.01)


def test_hv_current_fails_where_vdd_is_up_or_a_current_is_missing():
    vectors = ramp_vectors(np.zeros_like(TIME), 1e-6, 1e-6)
    with pytest.raises(FigureError):
        powerup.hv_current_ua(vectors, 3e-6, 5e-6)
    del vectors["lhvss#branch"]
    with pytest.raises(FigureError):
        powerup.hv_current_ua(vectors, 1e-6, 3e-6)


# Operating point

CONVERGED = """No. of Data Rows : 2001
powerup: operating point without VDD
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Note: vvdd: dc value used for op instead of transient time=0 value.
op-plot op1
op-result out -4.25e-05
Note: Simulation executed from .control section
"""


def test_operating_point_reads_out():
    assert powerup.operating_point(CONVERGED) == pytest.approx(-4.25e-05)


def test_operating_point_ignores_the_transient_before_the_marker():
    log = "Note: Transient op started\nNote: Transient op finished successfully\n" + CONVERGED
    assert powerup.operating_point(log) == pytest.approx(-4.25e-05)


@pytest.mark.parametrize("log", [
    CONVERGED.replace("Note: True gmin stepping completed", "Warning: source stepping failed\nNote: Transient op started\n"
                      "Note: Transient op finished successfully"),
    CONVERGED.replace("op-plot op1", "doAnalyses: op simulation(s) aborted\nop-plot tran1"),
    CONVERGED.replace("op-plot op1", "op-plot tran1"),
    CONVERGED.replace("op-result out -4.25e-05", "op-result out -4.25e-05 -4.31e-05"),
    CONVERGED.replace("op-result out -4.25e-05", "op-result out nan-ish"),
    CONVERGED.replace("op-result out -4.25e-05", "op-result out nan"),
    CONVERGED.replace("op-result out -4.25e-05\n", ""),
    CONVERGED.replace("powerup: operating point without VDD", ""),
    "",
], ids=["transient fallback", "aborted", "no op plot", "a vector", "garbled", "nan", "no result", "no marker", "empty"])
def test_operating_point_without_a_dc_solution_has_no_figure(log):
    with pytest.raises(FigureError):
        powerup.operating_point(log)


# Operating points that ngspice ran

CASES = Path(__file__).parent / "cases"


def ngspice_log(deck, folder):
    shutil.copy(CASES / deck, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=True)
    return run.stdout + run.stderr


def test_operating_point_of_an_ngspice_run(tmp_path):
    # 5 V through 1 kOhm into a diode at about 0.6 V, then halved by 1 kOhm and 1 kOhm
    value = powerup.operating_point(ngspice_log("op_divider.sp", tmp_path))
    assert 0.25 < value < 0.4


def test_operating_point_that_fell_back_to_a_transient(tmp_path):
    log = ngspice_log("op_floating.sp", tmp_path)
    assert "op-result out" in log
    with pytest.raises(FigureError):
        powerup.operating_point(log)


def test_operating_point_bench_reads_its_log(tmp_path, capsys):
    assert command.main(["powerup_op", "--dir", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(CONVERGED)
    assert command.main(["powerup_op", "--dir", str(tmp_path)]) == 0
    assert "out_op_mv = 0.0425" in capsys.readouterr().out
    (tmp_path / "run.log").write_text(CONVERGED.replace("op-plot op1", "Note: Transient op started\nop-plot op1"))
    assert command.main(["powerup_op", "--dir", str(tmp_path)]) == 1
