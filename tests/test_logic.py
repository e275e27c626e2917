import numpy as np
import pytest

from measure import logic
from model import commands as sequence

TCLK = logic.TCLK
VDD, HVDD, HVSS = 1.8, 5.0, -5.0


def test_burst_commands_known_answer():
    trace = logic.burst_commands(start=0, pw=5, rzw=5, ncyc=1)
    assert len(trace) == 12 + 20 + 12
    assert trace[:13] == [logic.OFF] * 13
    assert trace[13:17] == [logic.UP] * 4
    assert trace[17] == logic.OFF and trace[18:22] == [logic.RZP] * 4
    assert trace[22] == logic.OFF and trace[23:27] == [logic.DOWN] * 4
    assert trace[27] == logic.OFF and trace[28:32] == [logic.RZN] * 4
    assert trace[32:] == [logic.RZN] * 5 + [logic.BOTH] * 7


def test_nrz_burst_ends_with_a_dead_clock_before_the_return():
    trace = logic.burst_commands(start=3, pw=2, rzw=0, ncyc=2)
    assert trace[15:23] == [logic.OFF, logic.UP, logic.OFF, logic.DOWN] * 2
    assert trace[23] == logic.OFF and trace[24] == logic.RZN


@pytest.mark.parametrize("pw, rzw, ncyc, fires", [
    (5, 5, 1, True), (2, 0, 63, True), (31, 31, 1, True),
    (5, 5, 0, False), (0, 5, 2, False), (1, 5, 2, False), (5, 1, 2, False),
])
def test_out_of_range_values_fire_nothing(pw, rzw, ncyc, fires):
    assert logic.valid(pw, rzw, ncyc) == fires


def test_command_codes_follow_the_generator_sequence():
    assert logic.code(sequence.TX_ONLY) == logic.OFF
    assert [logic.code(levels) for levels in sequence.SLOTS] == [logic.UP, logic.RZP, logic.DOWN, logic.RZN]
    assert logic.code(sequence.ARM) == logic.BOTH and logic.code(sequence.RECEIVE) == logic.LISTEN
    assert logic.RETURN == [logic.RZN] * 5 + [logic.BOTH] * 7


def test_runs_known_answer():
    assert logic.runs([1, 1, 2, 1, 3, 1, 1, 1], 1) == [(0, 1), (3, 3), (5, 7)]
    assert logic.runs([2, 2], 1) == []


def test_pwl_keeps_levels_between_changes():
    text = logic.pwl([(0, 0), (3, 1), (5, 1), (6, 0)])
    assert text.split()[0:2] == ["0.0000n", "{vdd*0}"]
    assert "20.0000n {vdd*0}" in text and "20.3000n {vdd*1}" in text
    assert "40.0000n {vdd*1}" in text and "40.3000n {vdd*0}" in text


def test_unknown_outputs_parse():
    assert logic.unknown_outputs("samples = 740\nunknown_outputs = 2\n") == 2
    for broken, status in (("samples = 740\n", 0), ("unknown_outputs = 0\n", 1),
                           ("unknown_outputs = 0\nunknown_outputs = 0\n", 0), ("unknown_outputs = x\n", 0)):
        with pytest.raises(logic.BenchError):
            logic.unknown_outputs(broken, status)


# A made-up channel: each path pulls OUT to its level through 2 ns, RXN follows OUT in receive.

def synthetic(codes, step=0.1e-9, tau=2e-9, shift=None):
    time = np.arange(0, (len(codes) + 1) * TCLK, step)
    clock = np.clip(np.floor(time / TCLK - 0.5).astype(int), 0, len(codes) - 1)
    before = time < 0.5 * TCLK
    code = np.where(before, logic.ASLEEP, np.asarray(codes)[clock])
    vectors = {"time": time}
    for position, pin in enumerate(logic.PINS):
        level = VDD * ((code >> (5 - position)) & 1).astype(float)
        vectors[f"v({pin}_drive)"] = level
        vectors[f"v({pin})"] = level
    out = np.zeros_like(time)
    for index in range(1, time.size):
        value, now = out[index - 1], code[index]
        if now & 0b100000:
            target = HVDD
        elif now & 0b010000:
            target = HVSS
        elif now & 0b001100:
            target = 0.0
        else:
            target = value
        out[index] = value + (target - value) * step / tau
    echo = 0.01 * np.sin(2 * np.pi * logic.ECHO_HZ * time)
    receive = (code == logic.LISTEN).astype(float)
    vectors["v(out)"] = out + echo
    vectors["v(rxn)"] = receive * (out + echo) + (1 - receive) * 0.001 * echo
    return vectors


def short_script():
    script = logic.Script("short")
    script.reset("reset release")
    script.fire("rz burst", start=0, pw=5, rzw=5, ncyc=2)
    script.fire("nrz burst", start=0, pw=5, rzw=0, ncyc=2)
    script.fire("out of range, pw = 1", start=0, pw=1, rzw=5, ncyc=2)
    script.end(40)
    return script


def test_a_channel_that_follows_the_commands_passes():
    script = short_script()
    report = logic.judge(script, synthetic(script.expected), VDD, HVDD, HVSS)
    assert report.failed == []
    assert report.checks > 20


def test_a_dropped_dead_clock_fails():
    script = short_script()
    codes = list(script.expected)
    for index in range(1, len(codes)):
        if codes[index] == logic.OFF and codes[index - 1] == logic.UP and codes[index + 1] == logic.RZP:
            codes[index] = logic.RZP
    report = logic.judge(script, synthetic(codes), VDD, HVDD, HVSS)
    names = " ".join(report.failed)
    assert "rz burst: commands" in names
    assert "dead clock between paths" in names


def test_a_swapped_polarity_fails_the_pulse_sequence():
    script = short_script()
    swap = {logic.UP: logic.DOWN, logic.DOWN: logic.UP}
    report = logic.judge(script, synthetic([swap.get(code, code) for code in script.expected]), VDD, HVDD, HVSS)
    assert any("pulse sequence on OUT" in line for line in report.failed)


def test_a_pulse_one_clock_short_fails_its_width():
    script = short_script()
    codes = list(script.expected)
    first = codes.index(logic.UP)
    codes[first] = logic.OFF
    report = logic.judge(script, synthetic(codes), VDD, HVDD, HVSS)
    assert any("pulse widths on OUT" in line for line in report.failed)


def one_burst(name, **config):
    script = logic.Script(name)
    script.reset("reset release")
    script.fire(name, start=0, ncyc=2, **config)
    script.end(40)
    return script


def test_short_slots_need_out_to_move_towards_each_rail():
    script = one_burst("pw = rzw = 2", pw=2, rzw=2)
    good = synthetic(script.expected)
    assert logic.judge(script, good, VDD, HVDD, HVSS).failed == []
    stuck = synthetic([logic.OFF if code == logic.UP else code for code in script.expected])
    good["v(out)"] = stuck["v(out)"]
    report = logic.judge(script, good, VDD, HVDD, HVSS)
    assert any("OUT moves towards each rail" in line for line in report.failed)


def test_nrz_widths_are_read_where_each_edge_leaves_its_level():
    script = one_burst("nrz burst", pw=5, rzw=0)
    # slow edges (4 ns time constant) still read their slot
    assert logic.judge(script, synthetic(script.expected, tau=4e-9), VDD, HVDD, HVSS).failed == []


def test_the_dead_clock_check_reads_either_order():
    time = np.arange(0, 60e-9, 0.1e-9)
    for first, second in (("up", "rzp"), ("rzp", "up")):
        for gap, fails in ((0.5 * TCLK, True), (1.0 * TCLK, False)):
            vectors = {f"v({pin})": np.zeros_like(time) for pin in logic.PINS}
            vectors["v(tx)"] = np.full_like(time, VDD)
            vectors[f"v({first})"] = np.where((time > 5e-9) & (time < 20e-9), VDD, 0.0)
            vectors[f"v({second})"] = np.where(time > 20e-9 + gap, VDD, 0.0)
            report = logic.Report()
            logic.check_overlap(report, logic.Script("pair"), time, vectors, VDD)
            assert bool(report.failed) == fails, (first, second, gap)


def test_a_run_shorter_than_the_script_fails():
    script = short_script()
    vectors = synthetic(script.expected[:100])
    with pytest.raises(logic.BenchError):
        logic.judge(script, vectors, VDD, HVDD, HVSS)


def test_reset_release_waits_for_the_synchronizer():
    script = logic.Script("reset")
    script.reset("early", clocks=4)
    script.reset("late", clocks=4, release=0.9)
    early, late = script.segments[1], script.segments[3]
    assert early.expected[:3] == [logic.ASLEEP] * 2 + [logic.OFF]
    assert early.expected[2:258] == [logic.OFF] * 256 and early.expected[258] == logic.RZN
    assert late.expected[:4] == [logic.ASLEEP] * 3 + [logic.OFF]
    assert early.settled == early.first + 2 + 256 and late.settled == late.first + 3 + 256
    releases = [clock for clock, name, value in script.events if name == "rst_n" and value == 1]
    assert releases == [early.first, late.first + 0.9]


def test_a_release_on_the_rising_edge_is_refused():
    with pytest.raises(ValueError):
        logic.Script("edge").reset("on the edge", release=0.5)


def test_sleep_waits_for_the_synchronizer_both_ways():
    script = logic.Script("sleep")
    script.reset("reset release")
    script.listen("receive", 10)
    script.sleep_and_wake("sleep", asleep=10, fire_asleep=False)
    entry, wake = script.segments[-2], script.segments[-1]
    assert entry.expected == [logic.LISTEN] * 2 + [logic.BOTH, logic.OFF] + [logic.ASLEEP] * 10
    assert wake.expected[:3] == [logic.ASLEEP] * 2 + [logic.OFF] and wake.expected[2:34] == [logic.OFF] * 32


def test_a_generator_without_synchronizers_fails():
    script = short_script()
    codes = list(script.expected)
    first = script.segments[1].first
    del codes[first:first + 2]
    codes += [logic.LISTEN] * 2
    report = logic.judge(script, synthetic(codes), VDD, HVDD, HVSS)
    assert any("reset release: hold and return: commands" in line for line in report.failed)


def test_reset_in_sleep_wakes_through_the_short_hold():
    script = logic.Script("asleep")
    script.reset_asleep("asleep", asleep=50, start=0, pw=5, rzw=5, ncyc=1)
    held, asleep, wake = script.segments
    assert held.expected == [logic.ASLEEP] * 4 and asleep.expected == [logic.ASLEEP] * 50
    assert wake.expected[:2] == [logic.ASLEEP] * 2 and wake.expected[2:34] == [logic.OFF] * 32
    assert wake.expected[34:] == logic.burst_commands(start=0, pw=5, rzw=5, ncyc=1)
    assert wake.bursts == [(wake.first + 34, dict(start=0, pw=5, rzw=5, ncyc=1))]
    fires = [clock for clock, name, value in script.events if name == "fire" and value == 1]
    assert fires == [wake.first + 2]


def test_a_first_wake_through_the_reset_hold_fails():
    script = logic.Script("asleep")
    script.reset_asleep("asleep", asleep=50, start=0, pw=5, rzw=5, ncyc=1)
    script.end(40)
    wake = script.segments[2]
    codes = list(script.expected)
    codes[wake.first + 34:wake.first + 34] = [logic.OFF] * 224
    report = logic.judge(script, synthetic(codes[:len(script.expected)]), VDD, HVDD, HVSS)
    assert any("asleep: burst after the wake hold: commands" in line for line in report.failed)


def test_cell_models_fail_without_the_kit(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.cell_models("")
    with pytest.raises(logic.BenchError):
        logic.cell_models(str(tmp_path))
