#-------------------------------------------------------------------------------
# test_spice.py  the ngspice runner's two streams
#-------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from coaxtune import blocks as m
from coaxtune import spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'ngspice_fake'}{os.pathsep}{os.environ['PATH']}")


def copy_case(tmp_path, name):
    deck = tmp_path / name
    shutil.copy(CASES / name, deck)
    return deck


def test_figure_cut_by_stderr_is_read_whole(tmp_path, fake):
    code, log, errors = spice.run(copy_case(tmp_path, "ngspice_split.sh"), tmp_path, "cdu_zin")
    assert (code, errors) == (0, [])
    figures = m.read_figures(log)
    assert figures["g_zc_n1_im"] == pytest.approx(9.8598115102e-03, rel=1e-9)
    assert figures["g_zc_n1_re"] == pytest.approx(1.0113972445, rel=1e-9)
    assert "gmin" in (tmp_path / "cdu_zin.err").read_text()


def test_both_streams_in_one_file_lose_the_figure(tmp_path):
    """The fault the runner mends: merged, the cut line is no figure."""
    deck = copy_case(tmp_path, "ngspice_split.sh")
    merged = tmp_path / "merged.log"
    with open(merged, "w") as out:
        subprocess.run(["sh", str(deck)], stdout=out, stderr=subprocess.STDOUT, check=True)
    assert "g_zc_n1_im" not in m.read_figures(merged)


def test_error_on_stderr_is_caught(tmp_path, fake):
    code, _log, errors = spice.run(copy_case(tmp_path, "ngspice_stderr_error.sh"), tmp_path, "ota3_gm")
    assert code == 0 and errors == ["Error: unknown subckt: ota3"]


def test_exit_code_is_returned(tmp_path, fake):
    code, _log, _errors = spice.run(copy_case(tmp_path, "ngspice_exit_one.sh"), tmp_path, "ota3_gm")
    assert code == 1


def test_model_refuses_an_error_on_stderr(tmp_path, fake):
    with pytest.raises(m.ModelError):
        m.ngspice(copy_case(tmp_path, "ngspice_stderr_error.sh"), tmp_path, "ota3_gm")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        spice.run(copy_case(tmp_path, "ngspice_exit_one.sh"), tmp_path, "ota3_gm")
