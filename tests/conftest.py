import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "stress"


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """The case deck run in ngspice, so that the raw and wrdata files are fresh ones."""
    folder = tmp_path_factory.mktemp("stress")
    for name in ("top.spice", "cells.spice"):
        shutil.copy(CASE / name, folder)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "top.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (folder / "stress.raw").exists() and (folder / "stress.txt").exists()
    return folder
