"""Charge figures of the parasitic junctions and bipolars around the core, per burst cycle."""

import numpy as np

from . import waves
from .channel import CHANNEL, FigureError, burst_window, current
from .rawfile import voltage

# Nodes that no n-well can move with: a well tied to one of these injects nothing by itself.
RAILS = ("0", "hvdd", "hvss", "vdd", "vgnd")
PC = 1e12


# Substrate injection

def moving_nwell_diffusions(devices):
    """(device, terminal index, junction) of every p+ diffusion of the channel in an n-well off the rails."""
    found = []
    for device in devices:
        if not device.is_mos or device.is_nmos or not device.name.startswith(CHANNEL):
            continue
        well = device.nodes[3]
        if well in RAILS:
            continue
        for index, junction in ((0, "ibd"), (2, "ibs")):
            if device.nodes[index] != well:
                found.append((device, index, junction))
    return found


def forward_charge(time, anode, cathode, current, start, stop):
    """Charge through a junction while its anode sits above its cathode.

    The direction comes from the node voltages, because the kit's MOS current outputs do not
    all keep their sign.
    """
    flowing = np.where(anode > cathode, np.abs(current), 0.0)
    return waves.integral(time, flowing, start, stop)


def injection(vectors, devices, vdd):
    """Forward charge per cycle of every p+ diffusion in a moving n-well (the substrate PNP's emitters)."""
    found = moving_nwell_diffusions(devices)
    if not found:
        raise FigureError("the channel has no p+ diffusion in a moving n-well")
    start, stop, cycles = burst_window(vectors, vdd)
    time = vectors["time"]
    total = 0.0
    for device, index, junction in found:
        anode = voltage(vectors, device.nodes[index])
        cathode = voltage(vectors, device.nodes[3])
        total += forward_charge(time, anode, cathode, current(vectors, device, junction), start, stop)
    return {"injection_pc": total / cycles * PC}


def injection_vectors(devices):
    """The .save names that injection() needs besides the node voltages."""
    return [f"@m.{device.name}.m{device.model}[{junction}]" for device, _, junction in moving_nwell_diffusions(devices)]


# Bipolars of the parasitic bench

def bipolars(devices, kind):
    return [device for device in devices if f"__{kind}_05v5" in device.model]


def collector_charge(vectors, devices, vdd):
    """Collector charge per cycle of the vertical NPNs (into their collectors) and of the PNPs (into the substrate).

    Each device's charge is its net over the window, which begins and ends with the output at
    zero, so the displacement current of its junction capacitances cancels. An NPN whose net
    is negative ran in reverse and adds nothing to npn_charge_pc.
    """
    npns, pnps = bipolars(devices, "npn"), bipolars(devices, "pnp")
    if not npns or not pnps:
        raise FigureError(f"the deck has {len(npns)} NPNs and {len(pnps)} PNPs; both kinds are expected")
    start, stop, cycles = burst_window(vectors, vdd)
    time = vectors["time"]
    npn = sum(max(waves.integral(time, current(vectors, device, "ic", kind="q"), start, stop), 0.0) for device in npns)
    # A PNP's collector current leaves it into the substrate, so ngspice gives it a negative sign.
    pnp = sum(-waves.integral(time, current(vectors, device, "ic", kind="q"), start, stop) for device in pnps)
    return {"npn_charge_pc": npn / cycles * PC, "pnp_charge_pc": pnp / cycles * PC}
