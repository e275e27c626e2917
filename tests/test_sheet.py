import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import sheet, sheet_plots, sweep
from measure.plot import RunError

CASE = Path(__file__).parent / "cases" / "sheet"


@pytest.fixture()
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case):
    sheet.generate([case / "run"], case / "datasheet.md", case / "pending", "abc1234, \"Tiny\"", "make check",
                   config_dir=case / "signoff", root=case)
    return (case / "datasheet.md").read_text()


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start!r} found {len(found)} times"
    return found[0]


# Known answer

def test_the_tiny_run_gives_its_rows(case):
    text = generate(case)
    assert text.startswith("# tiny\n\nWritten by hand.\n")
    assert "old results" not in text
    assert "`make check` on the commit abc1234, \"Tiny\"" in text
    assert line_of(text, "| function |") == ("| function | smallest plateau of the burst | at least 95 % | 99.10 % | ss_hot | met "
                                           "| extracted core |")
    assert line_of(text, "| edge_time |").split(" | ")[3:5] == ["9.500 ns", "ss_hot"]
    assert line_of(text, "| burst_rate |").split(" | ")[2:5] == ["7.45 to 7.55 MHz", "7.500 MHz", "ss_hot"]
    assert "| well_charge | p-well junction charge \\| per cycle | at most 1 pC | 2.000 pC | ss_hot | missed |" in text
    assert "| model_agreement | edge-time error of the model | at most 15 % | not measured |" in text


def test_reasons_come_from_the_run_then_from_pending(case):
    text = generate(case)
    assert "- tiny `well_charge`, missed: the release of RZN's gate, after three attempts" in text
    assert "an older reason" not in text
    assert "- tiny `model_agreement`, not measured: the channel model is not built yet" in text


def test_per_corner_figures_and_the_collector_estimate(case):
    text = generate(case)
    assert line_of(text, "| ss_hot | 8.400 |") == "| ss_hot | 8.400 | 8.000 | 9.000 | 9.500 | 18.75 | 1.100 | 7.500 |"
    # 39 x 2 pC x 7.5 MHz = 0.585 mA, at 5.0 V of VCE 2.925 mW
    assert line_of(text, "| ss_hot | 5.000 |") == "| ss_hot | 5.000 | 2.000 | 0.5850 | 2.925 | 1.500 |"
    assert "The parasitic bench is not part of these runs" in text


def test_the_readme_gets_the_specification_rows_alone(case):
    sheet.generate([case / "run"], case / "datasheet.md", case / "pending", "abc1234, \"Tiny\"", "make check",
                   config_dir=case / "signoff", root=case, readme_path=case / "README.md")
    text = (case / "README.md").read_text()
    assert text.startswith("# tiny\n\nWhat the IP is.\n") and text.endswith("More by hand.\n")
    assert "old summary" not in text
    assert "`make check` on the commit abc1234" in text
    assert line_of(text, "| edge_time |") == "| edge_time | at most 15 ns | 9.500 ns | ss_hot | met | extracted core |"
    assert line_of(text, "| model_agreement |").split(" | ")[2] == "not measured"
    # rows of the project's own stay in the datasheet
    assert "| burst_rate |" not in text and "| well_charge |" not in text
    assert "| burst_rate |" in (case / "datasheet.md").read_text()


def test_the_readme_shows_chosen_project_rows_after_the_specification(case):
    sheet.generate([case / "run"], case / "datasheet.md", case / "pending", "abc1234", "make check",
                   config_dir=case / "signoff", root=case, readme_path=case / "README.md", readme_rows=("burst_rate",))
    text = (case / "README.md").read_text()
    assert line_of(text, "| burst_rate (project) |").startswith("| burst_rate (project) | 7.45 to 7.55 MHz |")
    assert text.index("| edge_time |") < text.index("| burst_rate (project) |")
    assert "| well_charge" not in text
    with pytest.raises(sheet.SheetError, match="no row ron_long"):
        sheet.generate([case / "run"], case / "datasheet.md", case / "pending", "abc1234", "make check",
                       config_dir=case / "signoff", root=case, readme_path=case / "README.md", readme_rows=("ron_long",))


def test_a_readme_without_its_section_is_refused_and_nothing_is_written(case):
    (case / "README.md").write_text("# tiny\n")
    before = (case / "datasheet.md").read_text()
    with pytest.raises(sheet.SheetError, match="summary 0 times"):
        sheet.generate([case / "run"], case / "datasheet.md", case / "pending", "abc1234", "make check",
                       config_dir=case / "signoff", root=case, readme_path=case / "README.md")
    assert (case / "datasheet.md").read_text() == before
    assert (case / "README.md").read_text() == "# tiny\n"


def with_flow(case, printed):
    with open(case / "signoff/tiny.toml", "a") as config:
        config.write('\n[[bench]]\nname = "flow"\ncommand = "bash flow/run.sh"\n')
    (case / "run/spec/flow/tt").mkdir(parents=True)
    (case / "run/spec/flow/tt/command.log").write_text(printed)


FLOW_LOG = "note: pin_setup_ns is set by ncyc[2] at the slow corner\npin_setup_ns = 4.12\npin_hold_ns = -0.35\npower_mw = 1.4\n"


def test_the_pin_times_come_from_the_flow_bench(case):
    with_flow(case, FLOW_LOG)
    text = generate(case)
    assert line_of(text, "| fire, start, pw, rzw, ncyc |") == (
        "| fire, start, pw, rzw, ncyc | 4.120 ns | -0.3500 ns | routed logic (OpenROAD), worst of the slow and fast corners |")


def test_without_the_flow_bench_the_pin_times_are_not_measured(case):
    text = generate(case)
    section = text.split("<!-- generated by measure.sheet: pins -->")[1].split("<!-- end of generated pins -->")[0]
    assert section.strip() == "The flow bench is not part of these runs, so its figures are not measured."


def test_the_datasheet_holds_every_generated_section_once():
    text = (Path(__file__).parent.parent / "doc/datasheet.md").read_text()
    names = sorted(name for name, _, _ in sheet.SECTION.findall(text))
    assert names == sorted(name[len("section_"):] for name in dir(sheet.Sheet)
                           if name.startswith("section_") and name[len("section_"):] not in sheet.README_SECTIONS)


def test_a_flow_run_without_pin_times_fails(case):
    with_flow(case, FLOW_LOG.replace("pin_hold_ns = -0.35\n", ""))
    refused(case, "printed no pin_hold_ns")


# Worst value

@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_in_both_orders(values):
    assert sheet.worst(values, high=5) == ("b", 3.0)
    assert sheet.worst(values, low=0) == ("a", 1.0)
    assert sheet.worst(values) == ("b", 3.0)
    assert sheet.worst(values, low=0.5, high=3.2) == ("b", 3.0)
    assert sheet.worst(values, low=0.9, high=5) == ("a", 1.0)


def test_a_value_past_its_limit_is_the_worst():
    assert sheet.worst([("tt", 9.0), ("ss_hot", 16.0), ("ff", 15.0)], high=15) == ("ss_hot", 16.0)
    assert sheet.worst([("tt", 7.5), ("ss_hot", 7.44), ("ff", 7.56)], low=7.45, high=7.55) == ("ss_hot", 7.44)


# Bad input fails and leaves the datasheet as it was

def refused(case, match):
    before = (case / "datasheet.md").read_text()
    with pytest.raises(sheet.SheetError, match=match):
        generate(case)
    assert (case / "datasheet.md").read_text() == before
    assert [path.name for path in case.iterdir() if path.name.startswith(".datasheet")] == []


def test_a_garbled_csv_fails(case):
    values = case / "run/spec/values.csv"
    values.write_text(values.read_text().replace("edge_time,ss_hot,9.5,ns", "edge_time,ss_hot,9.5 ns,ns"))
    refused(case, "not a number")


def test_a_short_csv_line_fails(case):
    values = case / "run/spec/values.csv"
    values.write_text(values.read_text() + "edge_time,tt,7.0\n")
    refused(case, "unparsed line")


@pytest.mark.parametrize("name", ["run/spec/table.md", "run/spec/values.csv", "run/report.json", "pending",
                                  "signoff/tiny.limits.toml", "run/spec/burst/tt/post.log"])
def test_a_missing_file_fails(case, name):
    (case / name).unlink()
    refused(case, "cannot read|holds neither")


def test_an_unknown_row_fails(case):
    values = case / "run/spec/values.csv"
    values.write_text(values.read_text() + "nosuchrow,tt,1.0,%,schematic\n")
    refused(case, "unknown row nosuchrow")


def test_an_unknown_status_fails(case):
    table = case / "run/spec/table.md"
    table.write_text(table.read_text().replace("| met on the schematic |\n| longest", "| fine |\n| longest"))
    refused(case, "unknown status")


def test_a_garbled_post_log_fails(case):
    with open(case / "run/spec/burst/tt/post.log", "a") as log:
        log.write("edge_fall_ns 6.8\n")
    refused(case, "unparsed line")


def test_a_command_bench_is_read_from_its_command_log(tmp_path):
    (tmp_path / "command.log").write_text("note: fit at tt\nslack_slow_ns = 0.0314\nviolations = 0\n")
    assert sheet.printed(tmp_path) == {"slack_slow_ns": [0.0314], "violations": [0.0]}
    (tmp_path / "command.log").write_text("slack_slow_ns 0.0314\n")
    with pytest.raises(sheet.SheetError, match="unparsed line"):
        sheet.printed(tmp_path)


def test_a_row_not_measured_without_a_reason_fails(case):
    (case / "pending").write_text("tiny:spec:other  a reason for another row\n")
    refused(case, "gives no reason")


def test_a_missing_section_fails(case):
    datasheet = case / "datasheet.md"
    datasheet.write_text(datasheet.read_text().replace("<!-- end of generated npn -->", ""))
    refused(case, "npn")


def test_the_command_fails_without_writing(case, capsys):
    (case / "run/spec/table.md").unlink()
    before = (case / "datasheet.md").read_text()
    argv = [str(case / "run"), "--commit", "x", "--command", "y", "--sheet", str(case / "datasheet.md"),
            "--pending", str(case / "pending"), "--configs", str(case / "signoff"), "--root", str(case)]
    assert sheet.main(argv) == 1
    assert "table.md" in capsys.readouterr().err
    assert (case / "datasheet.md").read_text() == before


# On-resistance at the probe frequency

def receive_vectors(frequency, ohm):
    """OUT and RXN of a series resistor into the LNA load, driven at frequency."""
    time = np.linspace(0, 3e-6, 120001)
    admittance = 1 / 10e3 + 2j * np.pi * frequency * 5e-12
    far = 0.01 * np.exp(1j * 2 * np.pi * frequency * time)
    near = far * (1 + ohm * admittance)
    return {"time": time, "v(out)": near.real, "v(rxn)": far.real}


def test_sweep_takes_on_resistance_at_its_own_frequency(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FPROBE", raising=False)
    params = {"fprobe": 20e6, "ron_from": 2050e-9, "ron_to": 2750e-9, "ron_wake_from": 600e-9, "ron_wake_to": 1150e-9}
    found = sweep.figures(receive_vectors(20e6, 120.0), params)
    assert found["probe_mhz"] == pytest.approx(20)
    assert found["ron_ohm"] == pytest.approx(120, rel=0.01)
    assert found["ron_wake_ohm"] == pytest.approx(120, rel=0.01)
    # the 7.5 MHz default would read the wrong admittance
    assert sweep.figures(receive_vectors(20e6, 120.0), dict(params, fprobe=7.5e6))["ron_ohm"] != pytest.approx(120, rel=0.1)


def test_sweep_takes_the_frequency_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FPROBE", "5meg")
    assert sweep.probe_hz({"fprobe": 7.5e6}) == 5e6
    monkeypatch.delenv("SIGNOFF_FPROBE")
    with pytest.raises(ValueError):
        sweep.probe_hz({})


# Plots

def test_edge_marks_of_a_ramp():
    time = np.linspace(0, 40e-9, 4001)
    rising = np.clip((time - 10e-9) / 10e-9, 0, 1) * 5
    ten, ninety = sheet_plots.edge_marks(time, rising, 0, 40e-9, 0.0, 5.0)
    assert (ten, ninety) == (pytest.approx(11e-9), pytest.approx(19e-9))
    falling = -rising
    assert sheet_plots.edge_marks(time, falling, 0, 40e-9, 0.0, -5.0) == (pytest.approx(11e-9), pytest.approx(19e-9))
    returning = 5 - rising
    assert sheet_plots.edge_marks(time, returning, 0, 40e-9, 5.0, 0.0) == (pytest.approx(11e-9), pytest.approx(19e-9))
    with pytest.raises(RunError):
        sheet_plots.edge_marks(time, rising, 0, 15e-9, 0.0, 5.0)


def test_the_burst_plot_needs_every_corner(case, tmp_path):
    with pytest.raises(RunError, match="ss_cold|tt"):
        sheet_plots.plot_bursts(case / "run", tmp_path / "bursts.png")
    assert not (tmp_path / "bursts.png").exists()


def test_sweep_points_are_sorted_and_complete(tmp_path):
    for name, text in (("tt_fprobe_5meg", "probe_mhz = 5\nron_ohm = 76\nron_wake_ohm = 125\n"),
                       ("tt_fprobe_10meg", "probe_mhz = 10\nron_ohm = 80\nron_wake_ohm = 133\n")):
        (tmp_path / "spec/ron_sweep" / name).mkdir(parents=True)
        (tmp_path / "spec/ron_sweep" / name / "post.log").write_text(text)
    assert sheet_plots.sweep_points(tmp_path) == [(5, 76, 125), (10, 80, 133)]
    (tmp_path / "spec/ron_sweep/tt_fprobe_10meg/post.log").write_text("probe_mhz = 10\nron_ohm = 80\n")
    with pytest.raises(RunError, match="ron_wake_ohm"):
        sheet_plots.sweep_points(tmp_path)


def deck_lines(name):
    text = (Path(__file__).parent.parent / "benches" / name).read_text()
    return [line for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def test_the_sweep_deck_is_the_ron_bench_with_its_probe_swept():
    swept = [line.replace("{10.8u*fprobe/7.5meg} {fprobe}", "10.8u 7.5meg") for line in deck_lines("ron_sweep.sp")
             if line != ".param fprobe=7.5meg"]
    assert swept == deck_lines("ron.sp")
