#-------------------------------------------------------------------------------
# spice.py  one batch ngspice run, its two streams apart
#-------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR_STARTS = ("error", "fatal")


# ngspice buffers stdout and flushes it at 4 kB and at its progress lines,
# whose count depends on the run's speed, while stderr is written at once.
# In one file the gmin notes can land inside a printed figure's line, so the
# figures are read from stdout alone.
def run(deck, folder, name, markers=()):
    """Run deck in folder: stdout to NAME.log, stderr to NAME.err. Returns
    (exit code, log path, error lines of either stream)."""
    folder = Path(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "spice"), PDK="ihp-sg13g2",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(err, "w") as errs:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=out, stderr=errs)
    lines = log.read_text(errors="replace").splitlines() + err.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith(ERROR_STARTS)
              or any(marker in line.lower() for marker in markers)]
    return done.returncode, log, errors
