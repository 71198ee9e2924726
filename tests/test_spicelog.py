import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_ngspice
from nerveband.spicelog import SimulationError, check_log, open_run

# logs in tests/cases were printed by ngspice 45 for the deck of the same name
FAILED_LOGS = {
    "op_fallback.log": "transient fallback",
    "failed_meas.log": "failure",
    "missing_vector.log": "failure",
    "unknown_cell.log": "failure",
}


def test_clean_log_passes():
    check_log((CASES / "band_pass.log").read_text())


def test_live_clean_log_passes(band_pass_run):
    _, log = band_pass_run
    assert "Initial Transient Solution" in log
    check_log(log)


@pytest.mark.parametrize("name, message", sorted(FAILED_LOGS.items()))
def test_failed_log_raises(name, message):
    with pytest.raises(SimulationError, match=message):
        check_log((CASES / name).read_text())


def test_live_op_fallback_raises(tmp_path):
    log = run_ngspice("op_fallback.cir", tmp_path)
    assert "Transient op started" in log
    with pytest.raises(SimulationError, match="transient fallback"):
        check_log(log)


def test_failed_meas_names_the_line():
    with pytest.raises(SimulationError, match="f_corner"):
        check_log((CASES / "failed_meas.log").read_text())


# typed lines: no small deck here made ngspice 45 recover by source stepping or
# stop on its time step, so these follow the wording of ngspice's messages
STEPPING_RECOVERED = """\
Warning: singular matrix:  check node nn

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed

Circuit: channel step recovery

No. of Data Rows : 4001
"""

TIMESTEP = """\
doAnalyses: TRAN:  Timestep too small; time = 1.00005e-06, timestep = 1.25e-22: trouble with node "out"

tran simulation(s) aborted
"""

OP_ABORTED = """\
Warning: singular matrix:  check node nn
Warning: source stepping failed
op simulation(s) aborted
"""

# copied from an ngspice 45 transient run: progress lines and a title that holds alarming words
CHATTER = """\
Circuit: gain error after a failed offset step

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  7.23550e-08 Reference value :  1.53835e-07 Reference value :  2.35385e-07
No. of Data Rows : 89744
gain_drop_db = 0.42
failed_periods = 0
Note: Simulation executed from .control section
"""


def test_stepping_that_recovers_passes():
    check_log(STEPPING_RECOVERED)


def test_chatter_passes():
    check_log(CHATTER)


@pytest.mark.parametrize("text", [TIMESTEP, OP_ABORTED])
def test_aborted_run_raises(text):
    with pytest.raises(SimulationError):
        check_log(text)


def test_fallback_anywhere_raises():
    with pytest.raises(SimulationError, match="transient fallback"):
        check_log(STEPPING_RECOVERED + "Note: Transient op finished successfully\n")


# the run folder as a post script finds it

@pytest.fixture
def clean_run(band_pass_run, tmp_path):
    folder, log = band_pass_run
    shutil.copy(folder / "band_pass.raw", tmp_path / "band_pass.raw")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_open_run_returns_plots(clean_run):
    plots = open_run("band_pass.raw", clean_run)
    assert plots[0].plotname == "AC Analysis"


def test_open_run_reads_signoff_dir(clean_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(clean_run))
    assert len(open_run("band_pass.raw")) == 4


def test_open_run_without_folder_exits(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        open_run("band_pass.raw")
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_open_run_on_fallback_exits(clean_run, capsys):
    shutil.copy(CASES / "op_fallback.log", clean_run / "run.log")
    with pytest.raises(SystemExit) as stop:
        open_run("band_pass.raw", clean_run)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert "transient fallback" in output.err and output.out == ""


def test_open_run_on_missing_log_exits(clean_run, capsys):
    (clean_run / "run.log").unlink()
    with pytest.raises(SystemExit) as stop:
        open_run("band_pass.raw", clean_run)
    assert stop.value.code == 1
    assert "cannot read log" in capsys.readouterr().err


def test_open_run_on_truncated_raw_exits(clean_run, capsys):
    raw = clean_run / "band_pass.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(SystemExit) as stop:
        open_run("band_pass.raw", clean_run)
    assert stop.value.code == 1
    assert "truncated" in capsys.readouterr().err


POST_SCRIPT = """\
from nerveband.measure import gain_db_at
from nerveband.rawfile import find_plot
from nerveband.spicelog import open_run

ac = find_plot(open_run("band_pass.raw"), "AC Analysis")
print(f"gain_db = {gain_db_at(ac['frequency'], ac['v(out)'], 1e3):.4f}")
"""


@pytest.mark.parametrize("log_name, passes", [("band_pass.log", True), ("op_fallback.log", False)])
def test_post_script_prints_no_figure_on_fallback(clean_run, log_name, passes):
    shutil.copy(CASES / log_name, clean_run / "run.log")
    script = clean_run / "post.py"
    script.write_text(POST_SCRIPT)
    environment = dict(os.environ, SIGNOFF_DIR=str(clean_run), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    if passes:
        assert result.returncode == 0
        assert result.stdout.startswith("gain_db = 26.2")
    else:
        assert result.returncode == 1
        assert result.stdout == ""
        assert "transient fallback" in result.stderr
