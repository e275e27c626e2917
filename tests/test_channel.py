import numpy as np
import pytest

from measure import channel
from measure.netlist import Device

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LVN = "sky130_fd_pr__nfet_01v8"
TIME = np.linspace(0, 100e-9, 1001)


def flat(value):
    return np.full_like(TIME, float(value))


def vectors_of(**nodes):
    found = {"time": TIME}
    found.update({f"v({name.replace('__', '.')})": flat(value) if np.isscalar(value) else value for name, value in nodes.items()})
    return found


# Stress

def stress_case(order):
    devices = [Device("xdut.mn", NFET, ["d1", "g1", "s1", "s1"]), Device("xdut.mp", PFET, ["d2", "g2", "s2", "s2"]),
               Device("xdut.lv", LVN, ["a", "b", "c", "e"])]
    return [devices[i] for i in order] + devices[2:]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stress_picks_the_worst_in_either_order(order):
    # nfet: drain below source, so the drain is its electrical source: VGS = 1 - (-4) = 5
    # pfet: drain above source, so the drain is its electrical source: |VGS| = |0 - 5.2| = 5.2
    vectors = vectors_of(d1=-4, g1=1, s1=0, d2=5.2, g2=0, s2=-3, a=0, b=1.9, c=-0.2, e=0.3)
    found = channel.stress(vectors, stress_case(order))
    assert found["hv_vgs_max_v"] == (pytest.approx(5.2), "xdut.mp")
    assert found["hv_vds_max_v"] == (pytest.approx(8.2), "xdut.mp")
    assert found["lv_vmax_v"] == (pytest.approx(2.1), "xdut.lv")


def test_stress_nfet_against_its_lower_diffusion():
    # A naive VGS against the named source would read 1 V here.
    vectors = vectors_of(d1=-4.6, g1=1, s1=0, d2=0, g2=0, s2=0, a=0, b=0, c=0, e=0)
    assert channel.stress(vectors, stress_case((0, 1)))["hv_vgs_max_v"][0] == pytest.approx(5.6)


def test_stress_needs_both_kinds():
    with pytest.raises(channel.FigureError):
        channel.stress(vectors_of(d1=0, g1=0, s1=0), [Device("xdut.mn", NFET, ["d1", "g1", "s1", "s1"])])
    # devices outside the channel do not count
    with pytest.raises(channel.FigureError):
        channel.stress(vectors_of(d1=0, g1=0, s1=0, a=0, b=0, c=0, e=0),
                       [Device("xbuf.mn", NFET, ["d1", "g1", "s1", "s1"]), Device("xbuf.lv", LVN, ["a", "b", "c", "e"])])


def step(times, levels):
    """A signal that takes each level from its time on."""
    return np.array(levels)[np.searchsorted(times, TIME, side="right") - 1]


def test_stress_within_a_window_leaves_out_the_peak_outside():
    # 1.8 V device: 2.3 V across b-a before 20 ns, 1.9 V afterwards
    across = step([0, 20e-9], [2.3, 1.9])
    vectors = vectors_of(d1=0, g1=0, s1=0, d2=0, g2=0, s2=0, a=0, b=across, c=0, e=0)
    assert channel.stress(vectors, stress_case((0, 1)))["lv_vmax_v"][0] == pytest.approx(2.3)
    later = TIME > 30e-9
    assert channel.stress(vectors, stress_case((0, 1)), later)["lv_vmax_v"][0] == pytest.approx(1.9)
    with pytest.raises(channel.FigureError):
        channel.stress(vectors, stress_case((0, 1)), np.zeros_like(later))


def test_burst_spans_from_arming_to_after_the_return():
    # tx high from the start until 10 ns (no burst), then from 30 to 70 ns around an up at 40 to 50 ns
    vdd = 1.8
    vectors = vectors_of(tx=step([0, 10e-9, 30e-9, 70e-9], [vdd, 0, vdd, 0]), up=step([0, 40e-9, 50e-9], [0, vdd, 0]))
    spans = channel.burst_spans(vectors, vdd, after=5e-9)
    assert len(spans) == 1
    assert spans[0] == (pytest.approx(30e-9, abs=0.2e-9), pytest.approx(75e-9, abs=0.2e-9))
    mask = channel.burst_mask(vectors, vdd)
    assert not mask[TIME < 29e-9].any() and mask[(TIME > 31e-9) & (TIME < 74e-9)].all()


def test_burst_span_opening_with_the_run_starts_at_the_first_up():
    vdd = 1.8
    vectors = vectors_of(tx=step([0, 70e-9], [vdd, 0]), up=step([0, 40e-9, 50e-9], [0, vdd, 0]))
    start, _ = channel.burst_spans(vectors, vdd, after=5e-9)[0]
    assert start == pytest.approx(40e-9, abs=0.2e-9)


def test_burst_spans_need_an_up_command():
    vdd = 1.8
    vectors = vectors_of(tx=step([0, 30e-9, 70e-9], [0, vdd, 0]), up=flat(0))
    with pytest.raises(channel.FigureError):
        channel.burst_spans(vectors, vdd)


def test_npn_vce_against_the_deep_nwell_tie():
    devices = [Device("xdut.xcore.pair", NFET, ["out", "g", "xr", "s"]), Device("xdut.xcore.mn", NFET, ["out", "g", "hvss", "hvss"]),
               Device("xdut.xshdn.other", NFET, ["a", "g", "hvss", "s"])]
    out = np.interp(TIME, [0, 50e-9, 51e-9], [5, 5, -5])
    vectors = vectors_of(out=out, g=0, xr=0.3, s=0, vgnd=0, hvss=-5, a=-5)
    # The substrate nfet and the one outside the core do not count.
    assert channel.npn_vce(vectors, devices) == (pytest.approx(5.0), "xdut.xcore.pair")
    vectors = vectors_of(out=-1, g=0, xr=-4.2, s=0, vgnd=0.5, hvss=-5, a=-5)
    assert channel.npn_vce(vectors, devices) == (pytest.approx(4.7), "xdut.xcore.pair")
    with pytest.raises(channel.FigureError):
        channel.npn_vce(vectors, devices[1:])


def test_feedthrough_ignores_receive_outside_the_window():
    time = np.linspace(0, 2e-6, 20001)
    tx = np.interp(time, [0, 100e-9, 100.3e-9, 400e-9, 400.3e-9], [0, 0, 1.8, 1.8, 0])
    rxn = np.interp(time, [0, 300e-9, 301e-9, 302e-9, 1.5e-6, 1.501e-6, 1.502e-6], [0, 0, 0.07, 0, 0, 0.5, 0])
    vectors = {"time": time, "v(tx)": tx, "v(rxn)": rxn}
    assert channel.feedthrough_mv(vectors, 1.8) == pytest.approx(70, rel=1e-3)
    rxn_late = np.interp(time, [0, 850e-9, 851e-9, 852e-9], [0, 0, -0.09, 0])
    assert channel.feedthrough_mv({"time": time, "v(tx)": tx, "v(rxn)": rxn_late}, 1.8) == pytest.approx(90, rel=1e-3)


# A synthetic RZ burst of two cycles with known edges

CLOCK = 1 / 150e6


def synthetic_burst(ramps, residuals, plateaus, missing=False):
    """Commands and output of a 2-cycle RZ burst; ramps in s for rise, return from high, fall, return from low."""
    time = np.linspace(0, 600e-9, 120001)
    vdd, hvdd, hvss = 1.8, 5.0, -5.0
    times, values = [0.0], [0.0]
    up, down, rzp, rzn = ([0.0], [0.0]), ([0.0], [0.0]), ([0.0], [0.0]), ([0.0], [0.0])

    def command(wave, start, stop):
        wave[0].extend([start, start + 0.3e-9, stop, stop + 0.3e-9])
        wave[1].extend([0, vdd, vdd, 0])

    slot = 5 * CLOCK
    base = 50e-9
    level = 0.0
    for cycle in range(2):
        for phase, (wave, sign) in enumerate(((up, +1), (rzp, 0), (down, -1), (rzn, 0))):
            start = base + (4 * cycle + phase) * slot
            command(wave, start + CLOCK, start + slot)
            if sign:
                target = plateaus[2 * cycle + (sign < 0)] * (hvdd if sign > 0 else -hvss) * sign
                if missing and cycle == 1 and sign > 0:
                    target = 0.0
                ramp = ramps[0] if sign > 0 else ramps[2]
                times.extend([start + CLOCK + 1e-9, start + CLOCK + 1e-9 + ramp])
                values.extend([level, target])
                level = target
            else:
                ramp = ramps[1] if phase == 1 else ramps[3]
                end = residuals[0] if phase == 1 else residuals[1]
                times.extend([start + 1e-9, start + 1e-9 + ramp])
                values.extend([level, end])
                level = end
    times.append(time[-1])
    values.append(level)
    vectors = {"time": time, "v(out)": np.interp(time, times, values)}
    for name, wave in (("up", up), ("down", down), ("rzp", rzp), ("rzn", rzn)):
        vectors[f"v({name})"] = np.interp(time, wave[0], wave[1])
    vectors.update({"v(xdut.xcore.gp)": np.full_like(time, 4.3), "v(xdut.xcore.sp)": np.full_like(time, 0.1),
                    "v(xdut.xcore.gn)": np.full_like(time, 3.0), "v(xdut.xcore.sn)": np.full_like(time, -0.5)})
    params = {"vdd": vdd, "hvdd": hvdd, "hvss": hvss, "pw": 5, "rzw": 5, "ncyc": 2}
    return vectors, params


def test_burst_edges_residual_and_swing():
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99, 0.98, 0.97, 0.99])
    found = channel.burst(vectors, params)
    assert found["edge_rise_ns"] == pytest.approx(8.0, rel=2e-3)
    # A return ends at the residual, not at zero, so its 10-90% span is a little longer than 0.8 ramps.
    from_high = 0.8 * 4.85 / (4.85 - 0.02) * 12
    from_low = 0.8 * 4.9 / (4.9 - 0.03) * 15
    assert found["edge_return_from_high_ns"] == pytest.approx(from_high, rel=2e-3)
    fall = 0.8 * 4.95 / (4.95 + 0.02) * 9
    assert found["edge_fall_ns"] == pytest.approx(fall, rel=2e-3)
    assert found["edge_return_from_low_ns"] == pytest.approx(from_low, rel=2e-3)
    assert found["edge_max_ns"] == pytest.approx(from_low, rel=2e-3)
    assert found["edge_spread_pct"] == pytest.approx(100 * (from_low / fall - 1), rel=1e-3)
    assert found["rz_residual_mv"] == pytest.approx(30, rel=1e-3)
    assert found["swing_pct"] == pytest.approx(97, rel=1e-3)
    assert found["rzp_vgs_on_v"] == pytest.approx(4.2)
    assert found["rzn_vgs_on_v"] == pytest.approx(3.5)
    assert found["s_min_v"] == pytest.approx(-0.5)
    assert found["burst_mhz"] == pytest.approx(7.5, rel=2e-3)


def test_burst_worst_in_the_other_order():
    vectors, params = synthetic_burst([16e-9, 12e-9, 9e-9, 10e-9], [0.04, -0.01], [0.96, 0.98, 0.99, 0.99])
    found = channel.burst(vectors, params)
    assert found["edge_max_ns"] == pytest.approx(12.8, rel=2e-3)
    assert found["edge_rise_ns"] == pytest.approx(12.8, rel=2e-3)
    assert found["rz_residual_mv"] == pytest.approx(40, rel=1e-3)
    assert found["swing_pct"] == pytest.approx(96, rel=1e-3)


def test_burst_with_a_missing_pulse_has_no_swing():
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99] * 4, missing=True)
    found = channel.burst(vectors, params)
    assert found["swing_pct"] == 0
    assert "edge_max_ns" not in found


def test_burst_with_too_few_cycles_has_no_swing():
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99] * 4)
    params["ncyc"] = 3
    assert channel.burst(vectors, params)["swing_pct"] == 0


# Hazards from device currents

def hazard_case():
    """A synthetic 2-cycle burst with the four output paths and magnitude-only [id], as ngspice gives them."""
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99] * 4)
    vectors.update({"v(hvdd)": flat_like(vectors, 5.0), "v(hvss)": flat_like(vectors, -5.0),
                    "v(pg)": flat_like(vectors, 0.0), "v(ng)": flat_like(vectors, 0.0)})
    devices = [Device("xdut.xcore.xmp", PFET, ["out", "pg", "hvdd", "hvdd"]), Device("xdut.xcore.xmn", NFET, ["hvss", "ng", "out", "hvss"]),
               Device("xdut.xcore.xp1", NFET, ["out", "xdut.xcore.gp", "xdut.xcore.sp", "xdut.xcore.sp"]),
               Device("xdut.xcore.xn1", NFET, ["xdut.xcore.sn", "xdut.xcore.gn", "out", "xdut.xcore.sn"])]
    zero = np.zeros_like(vectors["time"])
    for device in devices:
        for quantity in ("id", "ibd", "ibs"):
            vectors[current_name(device, quantity)] = zero.copy()
    return vectors, params, devices


def flat_like(vectors, value):
    return np.full_like(vectors["time"], value)


def current_name(device, quantity):
    return f"@m.{device.name}.m{device.model}[{quantity}]"


def slot_mask(vectors, name, index):
    """Second half of the index-th command pulse of up or down."""
    start, stop = channel.command_pulses(vectors, name, 1.8)[index]
    time = vectors["time"]
    return (time > start + (stop - start) / 2) & (time < stop)


@pytest.mark.parametrize("rzp_ua, rzn_ua", [(35, 12), (12, 35)])
def test_pair_leak_holds_both_pairs_in_both_slots(rzp_ua, rzn_ua):
    vectors, params, devices = hazard_case()
    # RZP in the second up slot and RZN in the first down slot, where the old figure never looked
    vectors[current_name(devices[2], "id")] = np.where(slot_mask(vectors, "up", 1), rzp_ua * 1e-6, 0.0)
    vectors[current_name(devices[3], "id")] = np.where(slot_mask(vectors, "down", 0), rzn_ua * 1e-6, 0.0)
    notes = []
    found = channel.hazards(vectors, devices, params, notes)
    assert found["pair_leak_ua"] == pytest.approx(35, rel=1e-3)
    assert ("gp pair in the up slot" if rzp_ua > rzn_ua else "gn pair in the down slot") in notes[0]


def test_crowbar_takes_direction_from_the_terminals():
    vectors, params, devices = hazard_case()
    time = vectors["time"]
    # 1 mA from MP straight through RZP for 2 ns while out rises in the first cycle. Both [id] are
    # magnitudes, and MP's named drain is out, so a sign taken from the names would see two sinks.
    overlap = np.where((time > 60e-9) & (time < 62e-9), 1e-3, 0.0)
    vectors[current_name(devices[0], "id")] = overlap
    vectors[current_name(devices[2], "id")] = overlap.copy()
    # MN alone pulling out down is no crowbar
    vectors[current_name(devices[1], "id")] = np.where(slot_mask(vectors, "down", 1), 5e-3, 0.0)
    found = channel.hazards(vectors, devices, params)
    assert found["shoot_nc"] == pytest.approx(2e-12 / 2 * 1e9, rel=0.02)
    # the same overlap against MN, with RZN delivering from sn above out, in the second cycle
    vectors, params, devices = hazard_case()
    down = channel.command_pulses(vectors, "down", 1.8)[1]
    overlap = np.where((time > down[0] + 5e-9) & (time < down[0] + 8e-9), 2e-3, 0.0)
    vectors[current_name(devices[1], "id")] = overlap
    vectors[current_name(devices[3], "id")] = overlap.copy()
    assert channel.hazards(vectors, devices, params)["shoot_nc"] == pytest.approx(6e-12 / 2 * 1e9, rel=0.02)


def test_junction_charge_and_missing_currents():
    vectors, params, devices = hazard_case()
    time = vectors["time"]
    # 0.5 mA of forward junction current for 1 ns, once, and 0.2 mA for 0.5 ns; reverse leakage does not count
    vectors[current_name(devices[2], "ibd")] = np.where((time > 200e-9) & (time < 201e-9), 0.5e-3, -1e-9)
    vectors[current_name(devices[3], "ibs")] = np.where((time > 300e-9) & (time < 300.5e-9), 0.2e-3, 0.0)
    found = channel.hazards(vectors, devices, params)
    assert found["well_charge_pc"] == pytest.approx((0.5e-12 + 0.1e-12) / 2 * 1e12, rel=0.02)
    del vectors[current_name(devices[2], "ibs")]
    with pytest.raises(channel.FigureError):
        channel.hazards(vectors, devices, params)
    vectors, params, devices = hazard_case()
    del vectors[current_name(devices[0], "id")]
    with pytest.raises(channel.FigureError):
        channel.hazards(vectors, devices, params)


def test_output_paths_need_every_kind():
    _, _, devices = hazard_case()
    assert channel.output_paths(devices)[0] == devices[:1]
    for missing in range(4):
        with pytest.raises(channel.FigureError):
            channel.output_paths(devices[:missing] + devices[missing + 1:])


# Power, on-resistance, wake-up

def test_power_of_known_currents():
    time = np.linspace(0, 3e-6, 30001)
    out = 5 * (np.sin(2 * np.pi * 7.5e6 * time) > 0)
    vectors = {"time": time, "v(out)": out, "vhvdd#branch": np.full_like(time, -1e-3),
               "vhvss#branch": np.full_like(time, 0.8e-3), "vvdd#branch": np.full_like(time, -0.5e-3)}
    found = channel.power(vectors, {"vhvdd": 5.0, "vhvss": -5.0, "vvdd": 1.8}, 5.0)
    assert found["power_mw"] == pytest.approx(5 + 4 + 0.9, rel=1e-3)
    assert found["burst_mhz"] == pytest.approx(7.5, rel=2e-3)
    with pytest.raises(channel.FigureError):
        channel.power(vectors, {"vhvdd": 5.0}, 5.0, skip=20)


def test_ron_of_a_known_divider():
    time = np.linspace(0, 2e-6, 40001)
    admittance = 1 / 10e3 + 2j * np.pi * 7.5e6 * 5e-12
    far = 0.004
    near = far * (1 + 180 * admittance)
    signal = lambda phasor: np.real(phasor * np.exp(2j * np.pi * 7.5e6 * time))
    vectors = {"time": time, "v(out)": signal(near), "v(rxn)": signal(far)}
    assert channel.ron(vectors, 0.4e-6, 1.6e-6) == pytest.approx(180, rel=1e-3)
    vectors["v(rxn)"] = np.zeros_like(time)
    with pytest.raises(channel.FigureError):
        channel.ron(vectors, 0.4e-6, 1.6e-6)


def test_ron_of_two_windows():
    time = np.linspace(0, 2e-6, 40001)
    admittance = 1 / 10e3 + 2j * np.pi * 7.5e6 * 5e-12
    far = 0.004 * np.exp(2j * np.pi * 7.5e6 * time)
    # 250 Ohm before 1 us and 120 Ohm after
    series = np.where(time < 1e-6, 250, 120)
    vectors = {"time": time, "v(out)": np.real(far * (1 + series * admittance)), "v(rxn)": np.real(far)}
    assert channel.ron(vectors, 0.2e-6, 0.95e-6) == pytest.approx(250, rel=2e-3)
    assert channel.ron(vectors, 1.05e-6, 1.9e-6) == pytest.approx(120, rel=2e-3)


def test_rail_power_of_a_window():
    time = np.linspace(0, 2e-6, 20001)
    # 20 uA from HVDD and into HVSS, 50 uA from VDD after 1 us; 4 mA of charging before it
    vectors = {"time": time, "vhvdd#branch": np.where(time < 1e-6, -4e-3, -20e-6),
               "vhvss#branch": np.where(time < 1e-6, 4e-3, 20e-6), "vvdd#branch": np.where(time < 1e-6, -1e-3, -50e-6)}
    supplies = {"vhvdd": 5.0, "vhvss": -5.0, "vvdd": 1.8}
    assert channel.rail_power(vectors, supplies, 1.2e-6, 2e-6) == pytest.approx(100e-6 + 100e-6 + 90e-6, rel=1e-6)
    del vectors["vvdd#branch"]
    with pytest.raises(channel.FigureError):
        channel.rail_power(vectors, supplies, 1.2e-6, 2e-6)


def test_wake_takes_the_first_good_edge():
    time = np.linspace(0, 600e-9, 60001)
    # an earlier release and sleep do not count
    sleep_req = np.interp(time, [0, 2e-9, 2.3e-9, 5e-9, 5.3e-9, 10e-9, 10.3e-9], [1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    up = np.interp(time, [0, 100e-9, 100.3e-9, 130e-9, 130.3e-9, 250e-9, 250.3e-9, 280e-9, 280.3e-9], [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    # A slow first edge (40 ns ramp, 32 ns 10-90%), then a good one (10 ns ramp)
    out = np.interp(time, [0, 101e-9, 141e-9, 150e-9, 160e-9, 251e-9, 261e-9, 285e-9, 295e-9], [0, 0, 5, 5, 0, 0, 5, 5, 0])
    vectors = {"time": time, "v(sleep_req)": sleep_req, "v(up)": up, "v(out)": out}
    found = channel.wake(vectors, {"vdd": 1.8, "hvdd": 5.0})
    assert found["wake_ns"] == pytest.approx(251 + 9 - 10.15, rel=1e-3)


def test_receive_vgs_after_each_burst():
    time = np.linspace(0, 2e-6, 20001)
    vdd = 1.8
    # bursts at 100 ns and 1000 ns, tx low from 400 to 900 ns and from 1300 ns on
    up = np.interp(time, [0, 100e-9, 100.3e-9, 120e-9, 120.3e-9, 1000e-9, 1000.3e-9, 1020e-9, 1020.3e-9], [0, 0, vdd, vdd, 0, 0, vdd, vdd, 0])
    tx = np.interp(time, [0, 50e-9, 50.3e-9, 400e-9, 400.3e-9, 900e-9, 900.3e-9, 1300e-9, 1300.3e-9], [0, 0, vdd, vdd, 0, 0, vdd, vdd, 0])
    # RZN's VGS sags to 2.6 V in the second receive; RZP's is lowest in the first; the dips while tx
    # is high or within 50 ns of its fall do not count
    gn = np.interp(time, [0, 380e-9, 400e-9, 1500e-9, 1600e-9, 2e-6], [-0.8, -0.8, 2.9, 2.9, 2.6, 2.7])
    gn = np.where((time > 950e-9) & (time < 1320e-9), -4.0, gn)
    gp = np.interp(time, [0, 500e-9, 700e-9, 1400e-9], [5.0, 4.7, 5.0, 4.9])
    gp = np.where(time < 420e-9, 0.7, gp)
    vectors = {"time": time, "v(up)": up, "v(tx)": tx, "v(xdut.xcore.gp)": gp, "v(xdut.xcore.sp)": np.zeros_like(time),
               "v(xdut.xcore.gn)": gn, "v(xdut.xcore.sn)": np.full_like(time, 0.1)}
    found = channel.receive_vgs(vectors, {"vdd": vdd})
    assert found["rzn_vgs_receive_v"] == pytest.approx(2.5, abs=2e-3)
    assert found["rzp_vgs_receive_v"] == pytest.approx(4.7, abs=2e-3)
    vectors["v(tx)"] = np.where(time > 50e-9, vdd, 0.0)
    with pytest.raises(channel.FigureError):
        channel.receive_vgs(vectors, {"vdd": vdd})


# Shifters, pairs and pulse widths inside the burst

def shifter_case(delay_up, delay_rzp):
    """The synthetic burst's commands with each shifter output following its command after a delay."""
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99] * 4)
    time = vectors["time"]
    delays = {"up": delay_up, "down": 2e-9, "rzp": delay_rzp, "rzn": 1e-9}
    for command, (output, sense, rail) in channel.SHIFTERS.items():
        high = np.interp(time - delays[command], time, vectors[f"v({command})"]) > params["vdd"] / 2
        if sense < 0:
            high = ~high
        low, top = (0.0, params["hvdd"]) if rail == "hvdd" else (params["hvss"], 0.0)
        vectors[f"v(xdut.{output})"] = np.where(high, top, low)
    spans = [(time[0], time[-1])]
    return vectors, params, spans


@pytest.mark.parametrize("up, rzp", [(3.2e-9, 1.5e-9), (1.5e-9, 3.2e-9)])
def test_shifter_delays_per_command(up, rzp):
    vectors, params, spans = shifter_case(up, rzp)
    found = channel.shifter_delays(vectors, params, spans)
    step = 0.01
    assert found["delay_up_ns"] == pytest.approx(up * 1e9, abs=step)
    assert found["delay_rzp_ns"] == pytest.approx(rzp * 1e9, abs=step)
    assert found["delay_down_on_ns"] == pytest.approx(2.0, abs=step)
    assert found["delay_rzn_off_ns"] == pytest.approx(1.0, abs=step)


def test_shifter_delay_takes_the_slower_edge():
    vectors, params, spans = shifter_case(2e-9, 2e-9)
    time = vectors["time"]
    # PG falls 4 ns late on the second up command only, so MP turns on late but off in time
    second = channel.command_pulses(vectors, "up", params["vdd"])[1]
    late = (time > second[0]) & (time < second[0] + 4e-9)
    vectors["v(xdut.pg)"] = np.where(late, params["hvdd"], vectors["v(xdut.pg)"])
    found = channel.shifter_delays(vectors, params, spans)
    assert found["delay_up_on_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["delay_up_off_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["delay_up_ns"] == pytest.approx(4.0, abs=0.02)


def test_shifter_delay_fails_without_an_output_edge():
    vectors, params, spans = shifter_case(2e-9, 2e-9)
    vectors["v(xdut.dp)"] = np.zeros_like(vectors["time"])
    with pytest.raises(channel.FigureError):
        channel.shifter_delays(vectors, params, spans)
    del vectors["v(xdut.dp)"]
    with pytest.raises(ValueError):
        channel.shifter_delays(vectors, params, spans)


def pair_case():
    vectors, params, devices = hazard_case()
    devices += [Device("xdut.xcore.xp2", NFET, ["xdut.xcore.xr", "xdut.xcore.gp", "xdut.xcore.sp", "xdut.xcore.sp"]),
                Device("xdut.xcore.xn2", NFET, ["xdut.xcore.sn", "xdut.xcore.gn", "xdut.xcore.xr", "xdut.xcore.sn"])]
    for device in devices[-2:]:
        vectors[current_name(device, "id")] = np.zeros_like(vectors["time"])
    return vectors, params, devices


def early_in(vectors, name, index, length=3e-9):
    """The first `length` of the index-th command pulse, where the pair_leak figure never looks."""
    start, _ = channel.command_pulses(vectors, name, 1.8)[index]
    time = vectors["time"]
    return (time > start) & (time < start + length)


@pytest.mark.parametrize("rzp_ua, rzn_ua", [(338, 40), (40, 338)])
def test_pair_peak_over_the_whole_slot(rzp_ua, rzn_ua):
    vectors, params, devices = pair_case()
    vectors[current_name(devices[4], "id")] = np.where(early_in(vectors, "down", 1), rzp_ua * 1e-6, 0.0)
    vectors[current_name(devices[5], "id")] = np.where(early_in(vectors, "up", 0), rzn_ua * 1e-6, 0.0)
    # a current outside every pulse slot does not count
    vectors[current_name(devices[4], "id")][vectors["time"] < 40e-9] = 5e-3
    notes = []
    found = channel.pair_peak_figures(vectors, devices, params, notes)
    assert found["pair_peak_ua"] == pytest.approx(338, rel=1e-3)
    assert found["pair_peak_gp_ua"] == pytest.approx(rzp_ua, rel=1e-3)
    assert found["pair_peak_gn_ua"] == pytest.approx(rzn_ua, rel=1e-3)
    assert ("gp pair during the down slot" if rzp_ua > rzn_ua else "gn pair during the up slot") in notes[0]


def test_pair_peak_needs_both_pairs_on_xr():
    vectors, params, devices = pair_case()
    with pytest.raises(channel.FigureError):
        channel.pair_peak_figures(vectors, devices[:-1], params)
    del vectors[current_name(devices[4], "id")]
    with pytest.raises(channel.FigureError):
        channel.pair_peak_figures(vectors, devices, params)


def test_pulse_widths_and_their_difference():
    vectors, params = synthetic_burst([10e-9, 12e-9, 9e-9, 15e-9], [0.02, -0.03], [0.99] * 4)
    found = channel.pulse_widths(vectors, params)
    # Each linear edge crosses half rail at its share of the way from its start level to its end level.
    slot = 5 * CLOCK - CLOCK
    positive = slot - 2.5 / 4.95 * 10e-9 + (4.95 - 2.5) / (4.95 - 0.02) * 12e-9
    negative = slot - 2.5 / 4.95 * 9e-9 + (4.95 - 2.5) / (4.95 - 0.03) * 15e-9
    assert found["width_positive_ns"] == pytest.approx(positive * 1e9, abs=0.02)
    assert found["width_negative_ns"] == pytest.approx(negative * 1e9, abs=0.02)
    assert found["width_difference_ns"] == pytest.approx((positive - negative) * 1e9, abs=0.02)
    assert found["width_difference_ns"] < -1.4
    vectors["v(out)"] = np.maximum(vectors["v(out)"], 0)
    with pytest.raises(channel.FigureError):
        channel.pulse_widths(vectors, params)


def test_power_floor_of_the_element():
    # 2 x 18 pF x 25 V^2 x 7.5 MHz and half the time at 5 V across 17 kOhm
    assert channel.power_floor(5.0, 7.5e6, 0.5) == pytest.approx(6.75e-3 + 0.7353e-3, rel=1e-3)
    assert channel.power_floor(4.5, 7.5e6, 0.0) == pytest.approx(2 * 18e-12 * 20.25 * 7.5e6, rel=1e-9)


def long_receive_case(peak_c_ua, peak_d_ua):
    """Five fires, each followed 90 ns later by an up command whose first slot holds a pair current."""
    time = np.linspace(0, 2.2e-6, 220001)
    fires = [0.2e-6, 0.6e-6, 1.0e-6, 1.4e-6, 1.8e-6]
    delays = [100e-9, 100e-9, 100e-9 + 20e-12, 110e-9, 110e-9 - 45e-12]
    fire, out, up, flow = (np.zeros_like(time) for _ in range(4))
    for index, (when, delay) in enumerate(zip(fires, delays)):
        fire[(time >= when) & (time < when + 20e-9)] = 1.8
        out += np.interp(time, [when + delay - 1e-9, when + delay + 1e-9, when + delay + 20e-9, when + delay + 22e-9],
                         [0, 5, 5, 0], left=0, right=0)
        # the up command lands 60 ps late on c, as the simulator's event placement can put it
        when += 60e-12 if index == 2 else 0.0
        slot = (time >= when + 90e-9) & (time < when + 120e-9)
        up[slot] = 1.8
        flow[slot & (time < when + 95e-9)] = {2: peak_c_ua, 4: peak_d_ua}.get(index, 5) * 1e-6
    devices = [Device("xdut.xcore.xp2", NFET, ["xdut.xcore.xr", "xdut.xcore.gp", "xdut.xcore.sp", "xdut.xcore.sp"]),
               Device("xdut.xcore.xn2", NFET, ["xdut.xcore.sn", "xdut.xcore.gn", "xdut.xcore.xr", "xdut.xcore.sn"])]
    admittance = 1 / 10e3 + 2j * np.pi * 7.5e6 * 5e-12
    probe = 0.004 * np.sin(2 * np.pi * 7.5e6 * time)
    vectors = {"time": time, "v(fire)": fire, "v(out)": out + probe * abs(1 + 90 * admittance), "v(rxn)": probe,
               "v(up)": up, "v(down)": np.zeros_like(time), current_name(devices[0], "id"): flow,
               current_name(devices[1], "id"): np.zeros_like(time),
               "vhvdd#branch": np.full_like(time, -2e-6), "vhvss#branch": np.full_like(time, 1e-6),
               "vvdd#branch": np.full_like(time, -1e-6)}
    params = {"vdd": 1.8, "hvdd": 5.0, "hvss": -5.0, "ron_long_from": 0.3e-6, "ron_long_to": 0.55e-6,
              "rx_from": 0.3e-6, "rx_to": 0.55e-6}
    return vectors, params, devices


@pytest.mark.parametrize("peak_c, peak_d", [(60, 20), (20, 60)])
def test_long_receive_compares_each_start_with_its_settled_burst(peak_c, peak_d):
    vectors, params, devices = long_receive_case(peak_c, peak_d)
    found = channel.long_receive(vectors, devices, params)
    # c: 20 ps later from fire, but 40 ps earlier from its up command; d: 45 ps earlier
    assert found["delay_shift_ps"] == pytest.approx(45, abs=12)
    assert found["delay_long_ns"] - found["delay_settled_ns"] == pytest.approx(0.020, abs=0.012)
    assert found["channel_delay_long_ns"] - found["channel_delay_settled_ns"] == pytest.approx(-0.040, abs=0.012)
    assert found["clock_slip"] == 0
    assert found["first_up_pair_peak_ua"] == pytest.approx(60, rel=1e-3)
    # 2 uA from HVDD at 5 V, 1 uA into HVSS at -5 V and 1 uA from VDD at 1.8 V
    assert found["rx_power_long_uw"] == pytest.approx(16.8, rel=1e-3)


def test_long_receive_counts_a_clock_slip():
    vectors, params, devices = long_receive_case(20, 20)
    # d's up command and output come one clock late
    late = vectors["time"] > 1.85e-6
    clock = 1 / 150e6
    for name in ("v(up)", "v(out)"):
        vectors[name] = np.where(late, np.interp(vectors["time"] - clock, vectors["time"], vectors[name]), vectors[name])
    found = channel.long_receive(vectors, devices, params)
    assert found["clock_slip"] == 1
    assert found["delay_shift_ps"] == pytest.approx(45, abs=12)


def test_long_receive_needs_five_fires():
    vectors, params, devices = long_receive_case(20, 20)
    vectors["v(fire)"][vectors["time"] > 1.7e-6] = 0
    with pytest.raises(channel.FigureError, match="4 fires"):
        channel.long_receive(vectors, devices, params)
