"""Shared set-up of the product tests: build the d_cosim libraries from source, or fail clearly."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def build_cosim(libraries, what):
    """Run `make -f mk/build.mk build` and check that each library in `libraries` exists.

    `what` names the code under test in the failure messages. Any missing tool, failed build or
    missing library fails the test module; nothing is skipped.
    """
    for tool in ("make", "ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: {what} cannot be built or run")
    run = subprocess.run(["make", "-j4", "-f", "mk/build.mk", "build"], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail("make -f mk/build.mk build failed:\n" + run.stdout + run.stderr)
    for lib in libraries:
        if not Path(lib).is_file():
            pytest.fail(f"{lib} is missing after make -f mk/build.mk build")
