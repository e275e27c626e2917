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
op-result rxn 1.3e-06
op-result lslv_down_a 8.55e-07
op-result lslv_rzn_a 8.56e-07
Note: Simulation executed from .control section
"""


def test_operating_point_reads_out():
    assert powerup.operating_point(CONVERGED) == pytest.approx(-4.25e-05)


def test_operating_point_reads_rxn_apart_from_out():
    assert powerup.operating_point(CONVERGED, "rxn") == pytest.approx(1.3e-06)
    log = CONVERGED.replace("op-result rxn 1.3e-06", "op-result rxn -0.21")
    assert powerup.operating_figures(log) == pytest.approx({"out_op_mv": 0.0425, "rxn_op_mv": 210,
                                                            "lslv_latch_v": 8.56e-07})


def test_operating_point_without_rxn_has_no_rxn_figure():
    with pytest.raises(FigureError):
        powerup.operating_figures(CONVERGED.replace("op-result rxn 1.3e-06\n", ""))


@pytest.mark.parametrize("down, rzn", [("0.2", "-3.1"), ("-3.1", "0.2")])
def test_operating_point_takes_the_latch_furthest_from_hvss_in_either_order(down, rzn):
    log = CONVERGED.replace("lslv_down_a 8.55e-07", f"lslv_down_a {down}").replace("lslv_rzn_a 8.56e-07", f"lslv_rzn_a {rzn}")
    assert powerup.operating_figures(log)["lslv_latch_v"] == pytest.approx(3.1)


@pytest.mark.parametrize("line", ["op-result lslv_down_a 8.55e-07\n", "op-result lslv_rzn_a 8.56e-07\n"])
def test_operating_point_without_a_latch_has_no_figures(line):
    with pytest.raises(FigureError):
        powerup.operating_figures(CONVERGED.replace(line, ""))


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
    printed = capsys.readouterr().out
    assert "out_op_mv = 0.0425" in printed and "rxn_op_mv = 0.0013" in printed and "lslv_latch_v = 8.56e-07" in printed
    (tmp_path / "run.log").write_text(CONVERGED.replace("op-plot op1", "Note: Transient op started\nop-plot op1"))
    assert command.main(["powerup_op", "--dir", str(tmp_path)]) == 1


# Release of OUT after VDD is lost in a pulse

def loss_vectors(out):
    # VDD falls from 1.8 V to 0 between 2.00 and 2.02 us, passing 1.62 V at 2.002 us, and is back at 8 us
    vdd = np.interp(TIME, [0, 2e-6, 2.02e-6, 8e-6, 8.02e-6, 10e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    return {"time": TIME, "v(vdd_source)": vdd, "v(vdd)": vdd, "v(vgnd)": np.zeros_like(TIME), "v(out)": out,
            "v(rxn)": np.zeros_like(TIME)}


def decay(rail, let_go):
    # OUT held at the rail until let_go, then decaying with 0.3 us through the element
    return np.where(TIME < let_go, rail, rail * np.exp(-(TIME - let_go) / 0.3e-6))


def test_vdd_low_span_runs_from_the_fall_to_the_return():
    # 1.619 V is passed at 2.002011 us on the way down and at 8.017989 us on the way back up
    fall, back = powerup.vdd_low_span(loss_vectors(np.zeros_like(TIME)), 1.62)
    assert fall == pytest.approx(2.002011e-6, abs=1e-11) and back == pytest.approx(8.017989e-6, abs=1e-11)
    vectors = loss_vectors(np.zeros_like(TIME))
    vectors["v(vdd_source)"] = np.interp(TIME, [0, 2e-6, 2.02e-6, 10e-6], [1.8, 1.8, 0, 0])
    assert powerup.vdd_low_span(vectors, 1.62)[1] == TIME[-1]


@pytest.mark.parametrize("rail", [5.0, -5.0])
def test_release_runs_from_vdd_at_1v62_to_out_within_100mv(rail):
    # OUT reaches 100 mV 0.3 us x ln 50 = 1.1736 us after 2.3 us, 1.4716 us after VDD passes 1.62 V
    assert powerup.release_us(loss_vectors(decay(rail, 2.3e-6)), 1.62) == pytest.approx(1.4716, abs=2e-3)


def test_release_waits_for_out_to_stay_low():
    # a second excursion of 0.2 V from 5.0 to 5.2 us pushes the release out to 5.2 us
    out = decay(-5.0, 2.3e-6) + np.where((TIME > 5e-6) & (TIME < 5.2e-6), 0.2, 0.0)
    assert powerup.release_us(loss_vectors(out), 1.62) == pytest.approx(3.198, abs=2e-3)


def test_release_is_zero_when_out_is_already_low():
    assert powerup.release_us(loss_vectors(np.full_like(TIME, 0.05)), 1.62) == 0.0


@pytest.mark.parametrize("vectors", [
    loss_vectors(np.full_like(TIME, -5.0)),
    {**loss_vectors(decay(5.0, 2.3e-6)), "v(vdd_source)": np.full_like(TIME, 1.8)},
], ids=["OUT never lets go", "VDD never falls"])
def test_release_without_a_release_has_no_figure(vectors):
    with pytest.raises(FigureError):
        powerup.release_us(vectors, 1.62)


def test_release_needs_the_supply_and_out():
    vectors = loss_vectors(decay(5.0, 2.3e-6))
    vectors["v(out)"][3000] = np.nan
    with pytest.raises(FigureError):
        powerup.release_us(vectors, 1.62)
    del vectors["v(out)"]
    with pytest.raises(ValueError):
        powerup.release_us(vectors, 1.62)


def test_out_late_takes_the_largest_magnitude_in_the_window():
    out = np.zeros_like(TIME)
    out[5000], out[6000], out[9000] = 0.03, -0.07, 4.0
    assert powerup.out_late_mv(loss_vectors(out), 4e-6, 7e-6) == pytest.approx(70)
    out[5000], out[6000] = 0.07, -0.03
    assert powerup.out_late_mv(loss_vectors(out), 4e-6, 7e-6) == pytest.approx(70)


def test_out_late_fails_where_vdd_is_up():
    with pytest.raises(FigureError):
        powerup.out_late_mv(loss_vectors(np.zeros_like(TIME)), 7e-6, 9e-6)


# RXN

@pytest.mark.parametrize("high, low", [(0.08, -0.12), (0.12, -0.08)])
def test_rxn_takes_the_larger_excursion_of_either_sign(high, low):
    vectors = loss_vectors(np.zeros_like(TIME))
    vectors["v(rxn)"][3000], vectors["v(rxn)"][7000] = high, low
    assert powerup.rxn_mv(vectors) == pytest.approx(120)


def test_rxn_needs_its_vector():
    vectors = loss_vectors(np.zeros_like(TIME))
    vectors["v(rxn)"][4000] = np.nan
    with pytest.raises(FigureError):
        powerup.rxn_mv(vectors)
    del vectors["v(rxn)"]
    with pytest.raises(ValueError):
        powerup.rxn_mv(vectors)


# OUT while HVSS ramps after VDD

def hvss_ramp_vectors(out):
    # HVSS is 0 up to 3 us, ramps to -5 V by 5 us and stays there
    hvss = np.interp(TIME, [0, 3e-6, 5e-6, 10e-6], [0, 0, -5, -5])
    return {"time": TIME, "v(hvss_source)": hvss, "v(out)": out}


@pytest.mark.parametrize("inside, outside", [(-0.9, 2.0), (0.9, -2.0)])
def test_out_ramp_counts_only_while_hvss_ramps(inside, outside):
    # OUT is 2 V before the ramp and at 8 us, after it; the ramp holds one sample of 0.9 V
    out = np.zeros_like(TIME)
    out[1000], out[4000], out[8000] = outside, inside, outside
    assert powerup.out_ramp_mv(hvss_ramp_vectors(out), -5.0) == pytest.approx(900)


def test_out_ramp_needs_a_ramp_and_its_vectors():
    vectors = hvss_ramp_vectors(np.zeros_like(TIME))
    vectors["v(hvss_source)"] = np.full_like(TIME, -5.0)
    with pytest.raises(FigureError):
        powerup.out_ramp_mv(vectors, -5.0)
    vectors = hvss_ramp_vectors(np.zeros_like(TIME))
    vectors["v(out)"][4000] = np.nan
    with pytest.raises(FigureError):
        powerup.out_ramp_mv(vectors, -5.0)
    del vectors["v(out)"]
    with pytest.raises(ValueError):
        powerup.out_ramp_mv(vectors, -5.0)


# Several drops of VDD, the last one without a return

LATE = np.linspace(0, 14e-6, 14001)


def late_vectors(let_go=(1.3e-6, 8.8e-6)):
    """VDD falls at 1 us and 8 us in 20 ns and returns at 6 us, also in 20 ns, but not after 8 us.

    OUT sits at +5 V until the first let_go and at -5 V from 8 us until the second, and decays with
    0.3 us through the element after each. Every switch is off at both ends, PG 0.4 V short of HVDD
    at the first and DP 0.3 V above GND and RZN's node a 0.45 V above HVSS at the second.
    """
    vdd = np.interp(LATE, [0, 1e-6, 1.02e-6, 6e-6, 6.02e-6, 8e-6, 8.02e-6, 14e-6], [1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    out = np.where(LATE < let_go[0], 5.0, 5.0 * np.exp(-(LATE - let_go[0]) / 0.3e-6))
    out = np.where(LATE > 6.02e-6, 5.0, out)
    out = np.where(LATE >= 8e-6, np.where(LATE < let_go[1], -5.0, -5.0 * np.exp(-(LATE - let_go[1]) / 0.3e-6)), out)

    def level(rest, first=None, second=None):
        value = np.full_like(LATE, rest)
        if first is not None:
            value[(LATE > 5.5e-6) & (LATE < 6.01e-6)] = first
        if second is not None:
            value[LATE > 13.5e-6] = second
        return value

    return {"time": LATE, "v(vdd_source)": vdd, "v(vdd)": vdd, "v(vgnd)": np.zeros_like(LATE), "v(out)": out,
            "v(hvdd)": level(5.0), "v(hvss)": level(-5.0), "i(lhvdd)": level(0.5e-6), "lhvss#branch": level(-0.3e-6),
            "v(xdut.pg)": level(5.0, first=4.6), "v(xdut.ng)": level(-5.0), "v(xdut.dp)": level(0.0, second=0.3),
            "v(xdut.xn)": level(-5.0), "v(xdut.xshdn.a)": level(-5.0, first=-4.8),
            "v(xdut.xshrzn.a)": level(-5.0, second=-4.55)}


LATE_PARAMS = {"vdd_low": 1.62, "release_limit": 0.1, "iwin_length": 3e-6, "drops": 2}


def test_spans_take_every_drop_and_end_the_last_with_the_run():
    # 1.619 V is passed 20 ns x 0.181/1.8 into each fall and 20 ns x 1.619/1.8 into the return
    spans = powerup.vdd_low_spans(late_vectors(), 1.62)
    assert np.array(spans) == pytest.approx(np.array([[1.0020111e-6, 6.0179889e-6], [8.0020111e-6, 14e-6]]), abs=1e-11)


def test_absent_end_is_the_last_sample_with_vdd_at_zero():
    # VDD passes 50 mV 0.56 ns into its return at 6 us, so the last sample within it is at 6 us
    vectors = late_vectors()
    spans = powerup.vdd_low_spans(vectors, 1.62)
    assert powerup.absent_end(vectors, spans[0]) == pytest.approx(6e-6)
    assert powerup.absent_end(vectors, spans[1]) == pytest.approx(14e-6)
    vectors["v(vdd)"] = np.full_like(LATE, 1.8)
    with pytest.raises(FigureError):
        powerup.absent_end(vectors, spans[0])


def test_switch_state_gives_each_distance_from_its_off_level():
    state = powerup.switch_state_v(late_vectors(), 6e-6)
    assert state == pytest.approx({"pg_off_v": 0.4, "ng_off_v": 0.0, "dp_off_v": 0.0, "xn_off_v": 0.0, "lslv_latch_v": 0.2})
    state = powerup.switch_state_v(late_vectors(), 14e-6)
    assert state == pytest.approx({"pg_off_v": 0.0, "ng_off_v": 0.0, "dp_off_v": 0.3, "xn_off_v": 0.0, "lslv_latch_v": 0.45})


def test_switch_state_needs_every_switch():
    vectors = late_vectors()
    del vectors["v(xdut.xn)"]
    with pytest.raises(ValueError):
        powerup.switch_state_v(vectors, 6e-6)
    vectors = late_vectors()
    vectors["v(xdut.xshrzn.a)"][13990] = np.nan
    with pytest.raises(FigureError):
        powerup.switch_state_v(vectors, 14e-6)


@pytest.mark.parametrize("let_go, release", [((1.3e-6, 8.8e-6), 1.9716), ((1.8e-6, 8.3e-6), 1.9716)])
def test_absent_windows_take_the_worst_drop_in_either_order(let_go, release):
    # the later let-go of each pair is 0.798 us after its fall, and 100 mV is 0.3 us x ln 50 after that
    found = powerup.absent_windows(late_vectors(let_go), LATE_PARAMS)
    assert found["release_us"] == pytest.approx(release, abs=2e-3)
    assert found["hv_current_ua"] == pytest.approx(0.5)
    assert found["pg_off_v"] == pytest.approx(0.4) and found["dp_off_v"] == pytest.approx(0.3)
    assert found["lslv_latch_v"] == pytest.approx(0.45)
    # OUT over the last 3 us of each window: 5 V x exp(-(3 - 1.3) / 0.3) at 3 us is 17.3 mV
    assert found["out_late_mv"] == pytest.approx(5e3 * np.exp(-(3e-6 - min(let_go[0], 3e-6)) / 0.3e-6), rel=0.01)


def test_absent_windows_leave_out_a_release_that_never_comes():
    notes = []
    found = powerup.absent_windows(late_vectors((1.3e-6, 20e-6)), LATE_PARAMS, notes)
    assert "release_us" not in found and len(notes) == 1 and "8.00201e-06" in notes[0]
    assert found["out_late_mv"] == pytest.approx(5000)


@pytest.mark.parametrize("params", [{**LATE_PARAMS, "drops": 3}, {**LATE_PARAMS, "iwin_length": 6e-6}],
                         ids=["a drop too few", "window longer than the drop"])
def test_absent_windows_refuse_a_run_that_does_not_fit(params):
    with pytest.raises(FigureError):
        powerup.absent_windows(late_vectors(), params)


def test_after_last_return_runs_to_the_next_drop():
    part = powerup.after_last_return(late_vectors(), LATE_PARAMS)
    assert part["time"][0] >= 6.0179889e-6 and part["time"][-1] <= 8.0020111e-6
    assert part["time"][-1] > 8.0e-6 - 2e-9 and len(part["v(out)"]) == len(part["time"])
    vectors = late_vectors()
    vectors["v(vdd_source)"] = np.where(LATE < 1e-6, 1.8, 0.0)
    with pytest.raises(FigureError):
        powerup.after_last_return(vectors, LATE_PARAMS)
