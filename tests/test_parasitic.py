import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, parasitic, rawfile, waves
from measure.netlist import Device

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NPN = "sky130_fd_pr__npn_05v5_w1p00l1p00"
PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"
CASES = Path(__file__).parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
TIME = np.linspace(0, 400e-9, 40001)


def pulse(start, stop, height=1.0):
    return np.where((TIME >= start) & (TIME < stop), height, 0.0)


def commands(cycles):
    """up and down commands of a burst, one pair every 100 ns."""
    up = sum(pulse(10e-9 + 100e-9 * k, 30e-9 + 100e-9 * k, 1.8) for k in range(cycles))
    down = sum(pulse(50e-9 + 100e-9 * k, 70e-9 + 100e-9 * k, 1.8) for k in range(cycles))
    return {"time": TIME, "v(up)": up, "v(down)": down}


def driver(name="xdut.xcore.xdriver", well="xdut.dp"):
    return Device(name, PFET, ["xdut.xcore.gp", "0", well, well])


def junction(device):
    return f"i(@m.{device.name}.m{PFET}[ibd])"


# Substrate injection

def injection_case(sign):
    """Two cycles: 2 mA for 1 ns with the drain forward each cycle, and a current of the other
    sign while it is reversed, which must not count."""
    vectors = commands(2)
    device = driver()
    forward = pulse(35e-9, 36e-9) + pulse(135e-9, 136e-9)
    reverse = pulse(80e-9, 90e-9)
    vectors["v(xdut.xcore.gp)"] = 1.0 * forward - 2.0 * reverse
    vectors["v(xdut.dp)"] = np.zeros_like(TIME)
    vectors[junction(device)] = sign * (2e-3 * forward - 5e-3 * reverse)
    return vectors, device


@pytest.mark.parametrize("sign", [1, -1])
def test_injection_counts_only_the_forward_charge(sign):
    vectors, device = injection_case(sign)
    found = parasitic.injection(vectors, [device], 1.8)
    assert found["injection_pc"] == pytest.approx(2.0, rel=0.01)


def test_injection_ignores_wells_on_a_rail_and_sums_the_others():
    vectors, device = injection_case(1)
    second = driver("xdut.xcore.xsecond", "xdut.dq")
    vectors["v(xdut.dq)"] = np.zeros_like(TIME)
    vectors[junction(second)] = 2 * vectors[junction(device)]
    on_rail = Device("xdut.xcore.xmp", PFET, ["out", "pg", "hvdd", "hvdd"])
    for order in ([device, second, on_rail], [on_rail, second, device]):
        assert parasitic.injection(vectors, order, 1.8)["injection_pc"] == pytest.approx(6.0, rel=0.01)


def test_injection_skips_a_source_tied_to_its_well():
    assert parasitic.moving_nwell_diffusions([driver()]) == [(driver(), 0, "ibd")]
    assert parasitic.injection_vectors([driver()]) == [f"@m.xdut.xcore.xdriver.m{PFET}[ibd]"]


def test_injection_without_its_current_fails():
    vectors, device = injection_case(1)
    del vectors[junction(device)]
    with pytest.raises(parasitic.FigureError):
        parasitic.injection(vectors, [device], 1.8)


def test_injection_without_a_moving_well_fails():
    vectors, _ = injection_case(1)
    with pytest.raises(parasitic.FigureError):
        parasitic.injection(vectors, [Device("xdut.xcore.xmp", PFET, ["out", "pg", "hvdd", "hvdd"])], 1.8)


def test_injection_without_commands_fails():
    vectors, device = injection_case(1)
    vectors["v(down)"] = np.zeros_like(TIME)
    with pytest.raises(parasitic.FigureError):
        parasitic.injection(vectors, [device], 1.8)


# Bipolars

def bipolar_case():
    """Two cycles. Each NPN carries 1 mA for 2 ns a cycle plus a displacement current that nets
    to zero; the second one also runs in reverse. The PNP sends 0.5 mA for 2 ns into the substrate."""
    vectors = commands(2)
    npns = [Device("xnpn_a", NPN, ["vgnd", "xdut.xcore.sp", "out", "hvss"]),
            Device("xnpn_b", NPN, ["vgnd", "xdut.xcore.sn", "out", "hvss"])]
    pnp = Device("xpnp", PNP, ["hvss", "xdut.dp", "xdut.xcore.gp"])
    displacement = 3e-3 * (pulse(40e-9, 41e-9) - pulse(60e-9, 61e-9))
    transport = 1e-3 * (pulse(40e-9, 42e-9) + pulse(140e-9, 142e-9))
    vectors[f"i(@q.xnpn_a.q{NPN}[ic])"] = transport + displacement
    vectors[f"i(@q.xnpn_b.q{NPN}[ic])"] = 2 * transport - 8e-3 * pulse(200e-9, 201e-9)
    vectors[f"i(@q.xpnp.q{PNP}[ic])"] = -0.5 * transport
    return vectors, npns, pnp


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_collector_charge(order):
    vectors, npns, pnp = bipolar_case()
    found = parasitic.collector_charge(vectors, [npns[i] for i in order] + [pnp], 1.8)
    # a: 4 pC forward; b: 8 pC forward and 8 pC reverse, so nothing
    assert found["npn_charge_pc"] == pytest.approx(2.0, rel=0.01)
    assert found["pnp_charge_pc"] == pytest.approx(1.0, rel=0.01)


def test_collector_charge_needs_both_kinds():
    vectors, npns, _ = bipolar_case()
    with pytest.raises(parasitic.FigureError):
        parasitic.collector_charge(vectors, npns, 1.8)


def test_collector_charge_without_its_current_fails():
    vectors, npns, pnp = bipolar_case()
    del vectors[f"i(@q.xpnp.q{PNP}[ic])"]
    with pytest.raises(parasitic.FigureError):
        parasitic.collector_charge(vectors, npns + [pnp], 1.8)


# The same on a raw file that ngspice wrote with the kit's devices

@pytest.fixture(scope="module")
def junction_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("junctions")
    title, body = (CASES / "junctions.sp").read_text().split("\n", 1)
    (folder / "junctions.sp").write_text(f"{title}\n.lib {LIBRARY} tt\n{body}")
    subprocess.run(["ngspice", "-b", "junctions.sp"], cwd=folder, check=True, capture_output=True)
    return rawfile.read(folder / "junctions.raw"), netlist.devices(CASES / "junctions.sp")


def test_injection_from_ngspice(junction_run):
    vectors, devices = junction_run
    time = vectors["time"]
    resistor = waves.integral(time, rawfile.voltage(vectors, "gp") / 100e3, time[0], time[-1])
    found = parasitic.injection(vectors, devices, 1.8)
    assert found["injection_pc"] == pytest.approx((2e-12 - resistor) * 1e12, rel=0.01)


def test_collector_charge_from_ngspice(junction_run):
    vectors, devices = junction_run
    time = vectors["time"]
    npn = -waves.integral(time, vectors["i(vcollector)"], time[0], time[-1])
    pnp = waves.integral(time, vectors["i(vpnp_collector)"], time[0], time[-1])
    found = parasitic.collector_charge(vectors, devices, 1.8)
    assert npn > 0.1e-12 and pnp > 0.05e-12
    assert found["npn_charge_pc"] == pytest.approx(npn * 1e12, rel=0.01)
    assert found["pnp_charge_pc"] == pytest.approx(pnp * 1e12, rel=0.01)


def tub_run(folder, temp):
    """The tub junction deck at temp, with tubs.inc's np_pw2dn cards pasted in."""
    tubs = (CASES.parent.parent / "benches" / "tubs.inc").read_text().splitlines()
    cards, keep = [], False
    for line in tubs:
        if line.startswith(".model"):
            keep = line.split()[1] in ("np_pw2dn", "np_pw2dn_sw")
        elif not line.startswith("+"):
            keep = False
        if keep:
            cards.append(line)
    assert [line.split()[1] for line in cards if line.startswith(".model")] == ["np_pw2dn", "np_pw2dn_sw"]
    title, body = (CASES / "tub_junction.sp").read_text().split("\n", 1)
    (folder / "tub_junction.sp").write_text(f"{title}\n.lib {LIBRARY} tt\n.temp {temp}\n" + "\n".join(cards) + f"\n{body}")
    subprocess.run(["ngspice", "-b", "tub_junction.sp"], cwd=folder, check=True, capture_output=True)
    vectors = rawfile.read(folder / "tub_junction.raw")
    return rawfile.voltage(vectors, "a"), -vectors["i(vone)"], -vectors["i(vsplit)"]


@pytest.mark.parametrize("temp", [0, 85])
def test_tub_junction_split_is_the_one_card_diode(tmp_path, temp):
    volts, one, split = tub_run(tmp_path, temp)
    # below fc times the sidewall's potential (0.29 V at 0 C, 0.22 V at 85 C) the pair is the card
    below = volts < 0.2
    assert np.abs(one[below]).max() > 1e-5
    assert np.abs(split[below] - one[below]).max() < 1e-6 * np.abs(one[below]).max() + 1e-11
    # past it the one card's sidewall charge steps, and its current jumps while the pair's rises smoothly
    above = volts >= 0.2
    assert np.abs(one[above] - split[above]).max() > 0.1 * split[above].max()
    assert np.all(np.diff(split[volts > -4.9]) > -1e-9)
