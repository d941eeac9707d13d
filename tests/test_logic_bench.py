"""The logic bench's command (benches/logic/run_logic.py): it fails, with no figure, on a parameter
set that is missing or garbled (a case file that cannot be read is never a pass or a silent skip),
and its emulation and TC table give known answers."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN_LOGIC = ROOT / "benches" / "logic" / "run_logic.py"
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(RUN_LOGIC.parent))
import run_logic as rl  # noqa: E402


@pytest.mark.parametrize("damage", ("missing", "garbled", "not_a_set", "no_noise",
                                    "noise_not_whole"))
def test_run_logic_fails_on_a_bad_case_file(tmp_path, damage):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    target = cases / "ss_hr.toml"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text()[:200] + "\n[w1p41\nhead = = 3\n")
    elif damage == "not_a_set":
        target.write_text('name = "ss_hr"\nvbe0 = 0.69\n')
    elif damage == "no_noise":
        text = target.read_text()
        target.write_text(text[:text.index("[noise]")])
    else:
        target.write_text(target.read_text().replace("flicker_vrms = 6.6e-05",
                                                     "flicker_vrms = 1.32e-04"))
    run = subprocess.run([sys.executable, str(RUN_LOGIC), "--cases", str(cases)],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")},
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0, run.stdout
    assert "ss_hr" in run.stderr, run.stderr
    assert "failures =" not in run.stdout, run.stdout


def test_tc_table_is_the_models_knob():
    """VREF(100 C) at each TC code is the model's own, rising with s by about 149 ppm of VREF(27 C)
    a code (the nominal part's TC step at T2, tt), and code 32 is the blank part's."""
    p, _, _ = rl.load_set(CASES / "tt.toml")
    table = rl.tc_table(p, 25)
    assert table.shape == (64,)
    for s in (0, 7, 8, 32, 63):
        assert table[s] == pytest.approx(float(p.vref(100.0, 25, s)), rel=1e-12)
    assert table[32] == pytest.approx(float(p.vref(100.0, 25)), rel=1e-12)
    steps = np.diff(table) / float(p.vref(27.0, 25))
    assert np.all(steps > 0)
    assert steps.mean() == pytest.approx(149e-6, rel=0.05)


def test_votes_take_the_majority_of_each_window():
    """Three strobes a decision: one strobe above VTST in a window is outvoted, two are not."""
    table = 0.55 + 0.001 * np.arange(64)      # code 32's threshold at 0.582 V
    vtst = table[32] + 0.0005                 # search ends on 32 without noise
    quiet = np.zeros(18)
    assert rl.sar_votes(table, vtst, 0.0, quiet, 3) == 32
    one_up = quiet.copy()
    one_up[0] = 0.01                          # bit 5's window: one of three strobes above
    assert rl.sar_votes(table, vtst, 0.0, one_up, 3) == 32
    two_up = one_up.copy()
    two_up[2] = 0.01                          # two of three: bit 5 cleared, the code falls to 31
    assert rl.sar_votes(table, vtst, 0.0, two_up, 3) == 31
    assert rl.majority(0.6, 0.0, [0.001, -0.001, 0.001], 0.6) is True
    assert rl.majority(0.6, 0.0, [-0.001, -0.001, 0.001], 0.6) is False


def test_tester_search_lands_within_one_lsb_and_reads_inverted():
    """The tester's search of VTST on noiseless decisions ends on the bin holding the threshold,
    and a threshold 1 mV higher ends on a higher code."""
    lsb = rl.SEARCH_LSB
    for threshold in (0.5931234, 0.600, 0.6071):
        code = rl.tester_search(threshold, 0.0, np.zeros(30), 3)
        centre = rl.SEARCH_LOW + code * lsb + lsb / 2
        assert abs(centre - threshold) <= lsb / 2 + 1e-15
    low = rl.tester_search(0.600, 0.0, np.zeros(30), 3)
    assert rl.tester_search(0.601, 0.0, np.zeros(30), 3) == low + 64
