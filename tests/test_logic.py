#-------------------------------------------------------------------------------
# test_logic.py  Icarus bench of the band-select RTL
#-------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RTL  = (ROOT / "rtl" / "band_select.sv").read_text()


# A check that cannot run fails: a missing iverilog is a failed test.
def run(tmp_path, rtl=RTL, path=None):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH: the logic bench cannot run"
    src = tmp_path / "band_select.sv"
    src.write_text(rtl)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run(["bash", str(ROOT / "tb" / "run.sh"), str(src)], env=env,
                          capture_output=True, text=True, timeout=60)
    counts = {k: int(v) for k, v in re.findall(r"^(failures|unknowns) = (\d+)$", done.stdout, re.M)}
    return done.returncode, counts


#---- known answers -------------------------------------------------------------
def test_rtl_passes(tmp_path):
    assert run(tmp_path) == (0, {"failures": 0, "unknowns": 0})


def test_undriven_output_counts_unknowns(tmp_path):
    # en[3] left undriven: z on en[3], x on en_b[3], at each of the 40 checks
    rtl = RTL.replace("  assign en[3] = nsel[1] & nsel[0];\n", "")
    assert rtl != RTL
    assert run(tmp_path, rtl) == (0, {"failures": 40, "unknowns": 40})


def test_slip_counts_failures(tmp_path):
    # en1 by exclusive or: wrong at code 3 only, 1 + 3 + 2 * 3 checks
    rtl = RTL.replace("nsel[1] | nsel[0]", "nsel[1] ^ nsel[0]")
    assert rtl != RTL
    assert run(tmp_path, rtl) == (0, {"failures": 10, "unknowns": 0})


def test_swapped_outputs_fail(tmp_path):
    rtl = RTL.replace("assign en_b  = ~en;", "assign en_b  = en;")
    assert rtl != RTL
    code, counts = run(tmp_path, rtl)
    assert code == 0 and counts["failures"] == 40


#---- a bench that cannot run fails ---------------------------------------------
def test_compile_error_exits_nonzero(tmp_path):
    code, counts = run(tmp_path, RTL.replace("endmodule", ""))
    assert code != 0 and counts == {}


def test_missing_iverilog_exits_nonzero(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("bash", "dirname", "mkdir", "cat", "grep"):
        os.symlink(shutil.which(tool), bin_dir / tool)
    code, counts = run(tmp_path, path=str(bin_dir))
    assert code != 0 and counts == {}
