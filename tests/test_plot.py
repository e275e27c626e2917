import shutil
import subprocess
from pathlib import Path

import pytest

from measure import plot

CASES = Path(__file__).parent / "cases"


@pytest.fixture()
def run_folder(tmp_path):
    shutil.copy(CASES / "short_burst.sp", tmp_path / "run.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0
    return tmp_path


def test_a_finished_run_is_plotted(run_folder):
    target = run_folder / "plots/burst.png"
    assert plot.main([str(run_folder), str(target)]) == 0
    assert target.stat().st_size > 1000


def test_a_run_that_stopped_early_is_refused(run_folder):
    deck = run_folder / "run.sp"
    deck.write_text(deck.read_text().replace("tran 0.05n 60n", "tran 0.05n 120n"))
    with pytest.raises(plot.RunError, match="before the deck's stop time"):
        plot.checked_run(run_folder)


def test_an_error_in_the_log_is_refused(run_folder):
    with open(run_folder / "run.log", "a") as log:
        log.write("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n")
    with pytest.raises(plot.RunError):
        plot.checked_run(run_folder)


def test_a_missing_or_garbled_raw_is_refused(run_folder):
    raw = run_folder / "burst.raw"
    raw.write_bytes(raw.read_bytes()[:-200])
    with pytest.raises(plot.RunError):
        plot.checked_run(run_folder)
    raw.unlink()
    target = run_folder / "burst.png"
    assert plot.main([str(run_folder), str(target)]) == 1
    assert not target.exists()
