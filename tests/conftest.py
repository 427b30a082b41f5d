import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ASCII raw files of a 1 kohm, 1 pF step, written by ngspice."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder), "HOME": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"
