import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawError, read
from model import bench, commands, fit, records, spice

SUPPLIES = {"vdd": 1.8, "hvdd": 5.0, "hvss": -5.0}
CASES = Path(__file__).parent / "cases"
NS = 1e-9


def core_run(g_on, lag, i_sat=1.0, rail=5.0, start=10 * NS, stop=36 * NS, step=1e-12):
    """MP's edge into the element: a gate step on PG, the gate behind it by one lag, OUT by a fine Euler step."""
    time = np.arange(0, 60 * NS, step)
    pin = ((time >= start) & (time < stop)).astype(float)
    gate = np.zeros_like(time)
    out = np.zeros_like(time)
    capacitance = fit.C_LOAD + fit.C_OUT
    for index in range(1, time.size):
        gate[index] = gate[index - 1] + step * (pin[index - 1] - gate[index - 1]) / lag
        on = float(fit.conduct(gate[index - 1]))
        drop = rail - out[index - 1]
        g = g_on * on
        path = fit.G_OFF * drop + g * drop / math.sqrt(1 + (g * drop / (i_sat * on ** 2 + 1e-12)) ** 2)
        out[index] = out[index - 1] + step * (path - out[index - 1] / fit.R_LOAD) / capacitance
    # keep every 20th point, as a raw file would
    keep = slice(None, None, 20)
    return {"time": time[keep], "v(pg)": rail * (1 - pin[keep]), "v(out)": out[keep], "v(hvdd)": np.full(time[keep].size, rail)}


# Fit of a path

@pytest.mark.parametrize("g_on, lag, i_sat", [(10e-3, 0.5e-9, 15e-3), (10e-3, 10e-12, 15e-3)])
def test_fit_returns_the_conductance_lag_and_limit_of_a_known_step(g_on, lag, i_sat):
    found = fit.fit_path(core_run(g_on, lag, i_sat), "mp", SUPPLIES, shunt=1.0)
    assert found["g_on"] == pytest.approx(g_on, rel=0.05)
    assert found["i_sat"] == pytest.approx(i_sat, rel=0.03)
    assert found["lag"] == pytest.approx(lag, rel=0.1) if lag > 0.1e-9 else found["lag"] < 0.1e-9
    assert found["model_edge"] == pytest.approx(found["edge"], rel=0.01)


# Without a current-limited part the edge does not tell the lag from the limit, so the fit only has
# to give the same edge back.
@pytest.mark.parametrize("g_on, lag", [(10e-3, 1e-9), (20e-3, 1e-9), (10e-3, 3e-9)])
def test_fit_gives_back_an_edge_without_a_current_limit(g_on, lag):
    vectors = core_run(g_on, lag)
    found = fit.fit_path(vectors, "mp", SUPPLIES, shunt=1.0)
    assert found["model_edge"] == pytest.approx(found["edge"], rel=0.01)
    assert found["residual"] < 0.01
    grid, trace = fit.simulate(vectors, "mp", fit.edges_of(vectors, "mp", SUPPLIES)[0], found["g_on"], found["lag"],
                               found["i_sat"], 1.0, SUPPLIES)
    truth = np.interp(grid, vectors["time"], vectors["v(out)"])
    assert np.max(np.abs(trace - truth)) < 0.05 * 5.0


def test_fit_tells_a_conductance_from_twice_it():
    single = fit.fit_path(core_run(10e-3, 1e-9), "mp", SUPPLIES, shunt=1.0)
    double = fit.fit_path(core_run(20e-3, 1e-9), "mp", SUPPLIES, shunt=1.0)
    assert double["g_on"] / single["g_on"] == pytest.approx(2.0, rel=0.05)
    assert double["edge"] < 0.7 * single["edge"]


def test_fit_refuses_a_path_that_never_switches():
    vectors = core_run(10e-3, 1e-9)
    vectors["v(out)"] = np.zeros_like(vectors["v(out)"])
    with pytest.raises(fit.FitError):
        fit.fit_path(vectors, "mp", SUPPLIES, shunt=1.0)


def test_fit_refuses_a_missing_vector():
    vectors = core_run(10e-3, 1e-9)
    del vectors["v(pg)"]
    with pytest.raises(RawError):
        fit.fit_path(vectors, "mp", SUPPLIES, shunt=1.0)


# Shifter stage

@pytest.mark.parametrize("delay, fast, slow, jump", [(1.5 * NS, 0.2 * NS, 3 * NS, 0.6), (2.5 * NS, 0.5 * NS, 8 * NS, 0.8)])
def test_step_fit_returns_known_lags(delay, fast, slow, jump):
    share = fit.step_response(fit.STEP_GRID, delay, fast, slow, jump)
    found = fit.fit_step(fit.STEP_GRID, share)
    assert found["delay"] == pytest.approx(delay, abs=0.05 * NS)
    assert found["fast"] == pytest.approx(fast, rel=0.1)
    assert found["slow"] == pytest.approx(slow, rel=0.05)
    assert found["jump"] == pytest.approx(jump, abs=0.03)


def test_step_fit_of_one_lag_tells_twice_the_delay():
    first = fit.fit_step(fit.STEP_GRID, fit.step_response(fit.STEP_GRID, 2 * NS, 0.5 * NS, 0.5 * NS, 1.0), creep=False)
    second = fit.fit_step(fit.STEP_GRID, fit.step_response(fit.STEP_GRID, 4 * NS, 0.5 * NS, 0.5 * NS, 1.0), creep=False)
    assert first["fast"] == pytest.approx(0.5 * NS, rel=0.03)
    assert second["delay"] / first["delay"] == pytest.approx(2.0, rel=0.03)


def test_step_fit_refuses_a_pin_that_never_moves():
    with pytest.raises(fit.FitError):
        fit.fit_step(fit.STEP_GRID, np.zeros_like(fit.STEP_GRID))


def test_shifter_lags_put_the_threshold_at_half_the_delay_lag():
    steps = {"on": fit.step_response(fit.STEP_GRID, 2 * NS, 0.3 * NS, 4 * NS, 0.7),
             "off": fit.step_response(fit.STEP_GRID, 1 * NS, 0.2 * NS, 0.2 * NS, 1.0)}
    lags = fit.shifter_lags(steps)
    assert lags["shift_on"] == pytest.approx(2 * NS / math.log(2), rel=0.03)
    assert lags["shift_off"] == pytest.approx(1 * NS / math.log(2), rel=0.05)
    assert lags["creep_on"] == pytest.approx(4 * NS, rel=0.05)
    assert lags["slew_off"] == pytest.approx(0.2 * NS, rel=0.1)


def shifter_run(delay, slew):
    """UP pulses and PG answering each after delay, with a linear fall of slew / 0.8."""
    time = np.arange(0, 800e-9, 0.02e-9)
    up, pg = np.zeros_like(time), np.full(time.size, 5.0)
    for start in (300e-9, 433.3e-9, 566.7e-9):
        up = np.maximum(up, np.interp(time, [start, start + 0.3e-9, start + 26.7e-9, start + 27e-9], [0, 1.8, 1.8, 0], left=0, right=0))
        full = slew / 0.8
        edge = start + 0.15e-9 + delay
        fall = np.interp(time, [edge - full / 2, edge + full / 2, edge + 26.7e-9 - full / 2, edge + 26.7e-9 + full / 2], [0, 5, 5, 0], left=0, right=0)
        pg = np.minimum(pg, 5.0 - fall)
    return {"time": time, "v(up)": up, "v(pg)": pg}


def test_shifter_steps_read_delay_and_slew_each_way():
    figures = fit.step_figures(fit.shifter_steps(shifter_run(2 * NS, 1 * NS), "mp", SUPPLIES, until=700e-9))
    assert figures["delay_on"] == pytest.approx(2 * NS, abs=0.03 * NS)
    assert figures["slew_on"] == pytest.approx(1 * NS, rel=0.03)
    assert figures["delay_off"] == pytest.approx(2 * NS, abs=0.03 * NS)
    doubled = fit.step_figures(fit.shifter_steps(shifter_run(4 * NS, 1 * NS), "mp", SUPPLIES, until=700e-9))
    assert doubled["delay_on"] == pytest.approx(4 * NS, abs=0.03 * NS)


def test_shifter_steps_refuse_a_missing_pin():
    vectors = shifter_run(2 * NS, 1 * NS)
    del vectors["v(pg)"]
    with pytest.raises(RawError):
        fit.shifter_steps(vectors, "mp", SUPPLIES, until=700e-9)


# T/R switch widths from the netlist

def test_switch_widths_of_the_extracted_core():
    widths = fit.switch_widths("tests/cases/np_core_extracted.spice")
    assert widths == {"shunt": pytest.approx(240), "series": pytest.approx(50)}


def test_switch_widths_refuse_a_netlist_without_them(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt np_core OUT RXN\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.switch_widths(path)


# Agreement, the bench's worst

TRANSISTORS = {"edge_rise_ns": 8.0, "edge_return_from_high_ns": 6.0, "edge_fall_ns": 7.0, "edge_return_from_low_ns": 9.0}


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_agreement_takes_the_worst_kind_in_either_order(first, second):
    model = dict(TRANSISTORS)
    model[f"edge_{first}_ns"] *= 1.10
    model[f"edge_{second}_ns"] *= 0.80
    worst, errors = bench.agreement(TRANSISTORS, model)
    assert worst == pytest.approx(20.0)
    assert errors[first] == pytest.approx(10.0)
    assert errors[second] == pytest.approx(20.0)


def test_agreement_counts_a_slow_model_as_much_as_a_fast_one():
    slow = {key: value * 1.5 for key, value in TRANSISTORS.items()}
    fast = {key: value * 0.5 for key, value in TRANSISTORS.items()}
    assert bench.agreement(TRANSISTORS, slow)[0] == pytest.approx(50.0)
    assert bench.agreement(TRANSISTORS, fast)[0] == pytest.approx(50.0)


def test_agreement_refuses_a_missing_transistor_edge():
    broken = dict(TRANSISTORS, edge_fall_ns=0.0)
    with pytest.raises(bench.BenchError):
        bench.agreement(broken, TRANSISTORS)


# Raw files

def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "model.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\n\t0 time\nBinary:\n\x00\x01")
    with pytest.raises(RawError):
        read(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "model.raw")


# Generator sequence

def test_four_cycle_burst_sequence():
    clocks = commands.burst(start=0, pw=5, rzw=5, ncyc=4, before=3, after=2)
    up = [state[0] for state in clocks]
    rzn = [state[3] for state in clocks]
    tx = [state[4] for state in clocks]
    starts = [index for index in range(1, len(up)) if up[index] and not up[index - 1]]
    assert len(starts) == 4
    assert np.diff(starts).tolist() == [20, 20, 20]
    # receive, one clock of tx with the pairs on, then 12 settle clocks and the dead clock
    assert starts[0] == 3 + 1 + 12 + 1
    assert sum(up) == 16
    # the return holds rzn for 12 clocks after the last RZ slot, before receive
    assert rzn[-2 - 12:-2] == [1] * 12 and tx[-2 - 12:-2] == [1] * 12 and tx[-2:] == [0, 0]


def test_a_value_out_of_range_fires_nothing():
    with pytest.raises(commands.SequenceError):
        commands.burst(start=0, pw=5, rzw=1, ncyc=4, before=1, after=1)
    with pytest.raises(commands.SequenceError):
        commands.burst(start=0, pw=5, rzw=5, ncyc=0, before=1, after=1)


def test_pwl_edges_follow_the_clock():
    clocks = [commands.RECEIVE, commands.ARM, commands.TX_ONLY]
    tx = commands.pwl(clocks, 1.8)["tx"]
    assert tx[1][0] == pytest.approx(commands.CLOCK + 0.3e-9)
    assert tx[2] == pytest.approx((commands.CLOCK + 0.6e-9, 1.8))


# Deck text

def test_bench_body_drops_title_block_includes_and_end(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("title\n.include ../blocks/np_core.spice\n.include probes.inc\nr1 a 0 1\n.end\n")
    body = spice.bench_body(path)
    assert "title" not in body and "np_core.spice" not in body and ".end" not in body
    assert "probes.inc" in body and "r1 a 0 1" in body


# RZN's one-way release

def test_release_is_one_way():
    assert fit.rise(np.array(-0.1)) < 1e-12
    assert fit.rise(np.array(0.2)) == pytest.approx(0.2, rel=1e-3)


def test_rzn_hold_refuses_a_run_without_its_gate():
    vectors = core_run(10e-3, 1e-9)
    with pytest.raises(RawError):
        fit.rzn_hold(vectors, SUPPLIES)


# Spectrum of the long burst

def tone(second, phase=0.3, cycles=70):
    time = np.arange(0, cycles * records.PERIOD, 0.05e-9)
    omega = 2 * np.pi * records.FUNDAMENTAL
    return time, 4.0 * np.sin(omega * time) + 4.0 * second * np.sin(2 * omega * time + phase)


@pytest.mark.parametrize("second, expected", [(0.01, -40.0), (0.02, -33.98)])
def test_hd2_of_a_known_tone(second, expected):
    time, out = tone(second)
    frequency, amplitude = records.spectrum(time, out, 2 * records.PERIOD)
    assert records.harmonic_dbc(frequency, amplitude, 2) == pytest.approx(expected, abs=0.05)
    assert amplitude[int(round(records.FUNDAMENTAL / frequency[1]))] == pytest.approx(4.0, rel=1e-3)


def test_spectrum_refuses_a_run_shorter_than_its_window():
    time, out = tone(0.01, cycles=30)
    with pytest.raises(records.RecordError):
        records.spectrum(time, out, 2 * records.PERIOD)


# The compiled model in ngspice

@pytest.fixture(scope="module")
def model_burst(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    shutil.copy(CASES / "np_fit_tt.inc", folder / "np_channel_model.inc")
    clocks = commands.burst(start=0, pw=5, rzw=5, ncyc=2, before=bench.BEFORE, after=4)
    spice.run(folder, "model", bench.model_deck(clocks, SUPPLIES, "np_channel_model.inc", "model.raw"),
              raw="model.raw", osdi=True)
    return read(folder / "model.raw")


def test_model_drives_both_rails_and_returns(model_burst):
    out = model_burst["v(out)"]
    assert out.max() > 0.95 * SUPPLIES["hvdd"] and out.min() < 0.95 * SUPPLIES["hvss"]
    assert abs(out[-1]) < 0.05
    figures = bench.edge_figures(model_burst, SUPPLIES, ncyc=2)
    assert 3 < figures["edge_max_ns"] < 15


def test_model_holds_the_element_at_zero_in_receive_before_the_first_burst(model_burst):
    time, out = model_burst["time"], model_burst["v(out)"]
    before = time < bench.BEFORE * commands.CLOCK
    assert np.max(np.abs(out[before])) < 1e-3
