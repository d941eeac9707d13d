"""Tests of the TC ladder's generator (tools/gen_tc_ladder.py) against the core's netlist."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_tc_ladder as gen  # noqa: E402

# ---- the kit's res_high_po_1p41 at tt, 27 C, typed again here
HEAD = 221.0                # ohm a unit
BODY = 230.31               # ohm/um
LANDED = 2 * (HEAD + BODY * 70.247)


def unit(length):
    return HEAD + BODY * (length + 0.247)


def netlist_r3a(cell_text, ron_main=90.3, ron_fine=180.7 + 3 * 120.5):
    """R3a at every code from the cell's own unit lengths and the switches' typed tt on-resistance."""
    lengths = {m.group(1): float(m.group(2)) for m in
               re.finditer(r"^(XR3\w+) \S+ \S+ VSS sky130_fd_pr__res_high_po_1p41 L=(\S+)$", cell_text, re.M)}
    main0 = sum(unit(lengths[f"XR3M{i}"]) for i in (1, 2)) + ron_main
    fine0 = sum(unit(lengths[f"XR3F{i}"]) for i in (1, 2, 3, 4)) + ron_fine
    r3a = []
    for code in range(64):
        c, f = divmod(code, 8)
        main = main0 + sum(unit(lengths[f"XR3S{k}"]) for k in range(1, c + 1))
        fine = fine0 + sum(unit(lengths[f"XR3G{k}"]) for k in range(1, c + 1)) \
            + sum(unit(lengths[f"XR3P{k}"]) for k in range(1, f + 1))
        r3a.append(1 / (1 / main + 1 / fine))
    return r3a


def test_cell_block_up_to_date():
    run = subprocess.run([sys.executable, "tools/gen_tc_ladder.py", "--check"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_code_32_keeps_the_landed_value():
    r3a = netlist_r3a((ROOT / "cells/pt_core.spice").read_text())
    assert r3a[32] == pytest.approx(LANDED, rel=3e-4)


def test_equal_steps_of_ln_r3a():
    r3a = netlist_r3a((ROOT / "cells/pt_core.spice").read_text())
    steps = [math.log(b / a) for a, b in zip(r3a, r3a[1:])]
    assert min(steps) > 0
    assert max(steps) / min(steps) < 1.02
    assert sum(steps) / 63 == pytest.approx(1.97 / 559, rel=0.01)


def test_a_slip_in_the_cell_shows():
    text = (ROOT / "cells/pt_core.spice").read_text()
    slipped = re.sub(r"^(XR3S7 \S+ \S+ VSS \S+ L=)(\S+)$", lambda m: m.group(1) + str(2 * float(m.group(2))),
                     text, flags=re.M)
    assert slipped != text
    steps = [math.log(b / a) for a, b in zip(netlist_r3a(slipped), netlist_r3a(slipped)[1:])]
    assert max(steps) / min(steps) > 1.5


def test_generator_table_agrees_with_the_cell():
    main_l, fine_l, seg_s, seg_g, seg_p = gen.design()
    text = (ROOT / "cells/pt_core.spice").read_text()
    assert f"XR3M1 VA RM1 VSS sky130_fd_pr__res_high_po_1p41 L={main_l:g}" in text
    assert f"XR3P7 TF6 TF7 VSS sky130_fd_pr__res_high_po_1p41 L={seg_p[-1]:g}" in text
    assert len(seg_s) == len(seg_g) == len(seg_p) == 7
