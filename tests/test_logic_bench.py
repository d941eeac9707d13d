"""The logic bench's command (benches/logic/run_logic.py) fails, with no figure, on a parameter set
that is missing or garbled: a case file that cannot be read is never a pass or a silent skip."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN_LOGIC = ROOT / "benches" / "logic" / "run_logic.py"
CASES = ROOT / "tests" / "cases" / "logic"


@pytest.mark.parametrize("damage", ("missing", "garbled", "not_a_set"))
def test_run_logic_fails_on_a_bad_case_file(tmp_path, damage):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    target = cases / "ss_hr.toml"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text()[:200] + "\n[w1p41\nhead = = 3\n")
    else:
        target.write_text('name = "ss_hr"\nvbe0 = 0.69\n')
    run = subprocess.run([sys.executable, str(RUN_LOGIC), "--cases", str(cases)],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")},
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0, run.stdout
    assert "ss_hr" in run.stderr, run.stderr
    assert "failures =" not in run.stdout, run.stdout
