import numpy as np
import pytest
from PIL import Image

from conftest import CASES, ROOT
from nerveband import curves
from nerveband.rawfile import RawFileError
from test_post import VDD, ascii_plot, band_pass


def ac_folder(rundir, corner, names=("frequency", "v(out)", "v(sp)", "v(sn)")):
    folder = rundir / "ac" / "spec" / "ac" / corner
    folder.mkdir(parents=True)
    freq = np.logspace(0, 7, 141)
    rows = [(f, band_pass(f), 0.5 + 0j, -0.5 + 0j)[:len(names)] for f in freq]
    text = ascii_plot("Operating Point", ["v(out)"], [(VDD / 2,)], False)
    text += ascii_plot("AC Analysis", list(names), rows, True)
    (folder / "ac.raw").write_text(text)
    (folder / "run.log").write_text((CASES / "band_pass.log").read_text())


@pytest.fixture
def rundir(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return tmp_path / "runs"


def test_ac_curves_name_their_runs(rundir, tmp_path):
    for corner in curves.AC_CORNERS:
        ac_folder(rundir, corner)
    picture = tmp_path / "ac.png"
    figure, source, folders = curves.draw_ac(rundir)
    curves.save(figure, picture, source, folders, "0000000")
    image = Image.open(picture)
    assert image.size == (800, 500)
    assert image.info["Software"].startswith("nerveband/curves.py")
    assert "ac bench" in image.info["Source"] and "commit 0000000" in image.info["Source"]
    assert str(rundir / "ac" / "spec" / "ac" / "fast") in image.info["Comment"]


def test_missing_corner_fails(rundir, tmp_path):
    ac_folder(rundir, "tt")
    ac_folder(rundir, "slow")
    with pytest.raises(curves.CurveError, match="fast"):
        curves.draw_ac(rundir)


def test_missing_vector_fails(rundir, tmp_path):
    for corner in curves.AC_CORNERS:
        ac_folder(rundir, corner, names=("frequency", "v(out)", "v(sp)"))
    with pytest.raises(RawFileError, match="v\\(sn\\)"):
        curves.draw_ac(rundir)


def test_missing_raw_file_fails(rundir, tmp_path):
    for corner in curves.AC_CORNERS:
        ac_folder(rundir, corner)
    (rundir / "ac" / "spec" / "ac" / "slow" / "ac.raw").unlink()
    with pytest.raises(SystemExit):
        curves.draw_ac(rundir)


def test_missing_run_draws_nothing(rundir, capsys):
    for corner in curves.AC_CORNERS:
        ac_folder(rundir, corner)
    before = {path: path.stat().st_mtime_ns for path in (ROOT / "doc").glob("*.png")}
    assert curves.main(["curves", str(rundir)]) == 1
    assert "noise run at tt" in capsys.readouterr().err
    assert {path: path.stat().st_mtime_ns for path in (ROOT / "doc").glob("*.png")} == before
