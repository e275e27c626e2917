"""Switch commands of np_timing for a burst fired from receive, as PWL sources for the model's decks.

The sequence follows the generator clock by clock: a clock of tx with both pairs still on, the
settle and start count with tx alone, ncyc cycles of four slots with a dead clock opening each,
and the fixed return (rzn for 5 clocks, then both pairs for 7) before receive.
"""

CLOCK = 1 / 150e6
NAMES = ("up", "down", "rzp", "rzn", "tx", "sleep")

RECEIVE = (0, 0, 1, 1, 0, 0)
ARM = (0, 0, 1, 1, 1, 0)
TX_ONLY = (0, 0, 0, 0, 1, 0)
SLOTS = ((1, 0, 0, 0, 1, 0), (0, 0, 1, 0, 1, 0), (0, 1, 0, 0, 1, 0), (0, 0, 0, 1, 1, 0))
RETURN_RZN = (0, 0, 0, 1, 1, 0)
RETURN_BOTH = (0, 0, 1, 1, 1, 0)

GATE_SETTLE = 12
RETURN_RZN_CLOCKS = 5
RETURN_BOTH_CLOCKS = 7

# holds with every HV switch off, after reset release and after power-down release
RESET_HOLD = 256
WAKE_HOLD = 32

# Clocks that rst_n's release and sleep_req spend in their synchronizers after the rising edge
# that first samples them. fire and the configuration pins have none.
SYNC_CLOCKS = 2


class SequenceError(ValueError):
    pass


def burst(start, pw, rzw, ncyc, before, after):
    """Commands clock by clock: `before` clocks of receive, the fire, the burst, its return and `after` clocks of receive."""
    if not (1 <= ncyc <= 63 and 2 <= pw <= 31 and (rzw == 0 or 2 <= rzw <= 31) and 0 <= start <= 4095):
        raise SequenceError(f"the generator fires nothing at start={start} pw={pw} rzw={rzw} ncyc={ncyc}")
    clocks = [RECEIVE] * before + [ARM] + [TX_ONLY] * (start + GATE_SETTLE)
    slots = (0, 2) if rzw == 0 else (0, 1, 2, 3)
    for _ in range(ncyc):
        for slot in slots:
            width = rzw if slot % 2 else pw
            clocks += [TX_ONLY] + [SLOTS[slot]] * (width - 1)
    if rzw == 0:
        clocks.append(TX_ONLY)
    clocks += [RETURN_RZN] * RETURN_RZN_CLOCKS + [RETURN_BOTH] * RETURN_BOTH_CLOCKS
    clocks += [RECEIVE] * after
    return clocks


def pwl(clocks, vdd, delay=0.3e-9, edge=0.3e-9):
    """One PWL list (times and levels) per command. Each change starts delay after its clock edge."""
    sources = {}
    for index, name in enumerate(NAMES):
        points = [(0.0, clocks[0][index] * vdd)]
        for count in range(1, len(clocks)):
            old, new = clocks[count - 1][index], clocks[count][index]
            if old != new:
                when = count * CLOCK + delay
                points += [(when, old * vdd), (when + edge, new * vdd)]
        sources[name] = points
    return sources


def sources(clocks, vdd, ground="vgnd", resistance=50):
    """SPICE lines: each command as a PWL source behind its source resistance, on the chip ground."""
    lines = []
    for name, points in pwl(clocks, vdd).items():
        words = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        lines.append(f"v{name} {name}_source {ground} pwl({words})")
        lines.append(f"r{name} {name}_source {name} {resistance}")
    return "\n".join(lines)


def end_time(clocks):
    return len(clocks) * CLOCK
