#-------------------------------------------------------------------------------
# spicetest.py  runs a small ngspice deck for the control-file tests
#-------------------------------------------------------------------------------
import re
import shutil
import subprocess


# A check that cannot run fails: a missing ngspice is a failed test.
def ngspice(folder, deck):
    """Run deck (text) in folder; returns (stdout + stderr, {name: value})
    for every 'name = number' line it prints."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the control files cannot be tested"
    path = folder / "t.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, flags=re.M):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            continue
    return done.stdout + done.stderr, figures
