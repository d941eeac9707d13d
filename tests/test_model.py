"""Tests of Peltrim's model (model/peltrim_model.py) and of its bench's fits (model/model_bench.py).

Known answers from hand-set parameters, the worst-case pickers in both orders, the search's
emulation, bad input files, and R_base / Ru at tt, 27 C from the kit's resistor units.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import peltrim_model as pm  # noqa: E402
import model_bench as mb  # noqa: E402

K_OVER_Q = 8.617333262e-5   # V/K, typed here so that the test does not share the model's constants
T0 = 300.15


def ideal_params(vbe0=0.65, body1=230.0, body5=56.64):
    """Heads zero, no resistor TC, eta = 1 (VBE linear in T), ideal dVBE, no offsets: the slope
    of VREF is nulled when V_G0 - V_BE0 = (R2 / R1) (k T0 / q) ln 8, with R2 / R1 = 10 by count."""
    vg0 = vbe0 + 10 * K_OVER_Q * T0 * math.log(8)
    flat1 = pm.Resistor(0.0, 0.0, 0.0, body1, 0.0, 0.0)
    flat5 = pm.Resistor(0.0, 0.0, 0.0, body5, 0.0, 0.0)
    return pm.Params("ideal", vbe0, vg0, 1.0, 1.0, flat1, flat5), vg0


def test_vref_at_nulled_slope_is_bandgap_times_ratio():
    # At the null, I R2 = V_G0 at every temperature, so VREF(k) = V_G0 (R_base + k Ru) / R2,
    # with R_base = 8 x 71.78 um, R2 = 10 x 130.4 um of the 1.41 um body and Ru = 5.27 um of 5.73.
    p, vg0 = ideal_params()
    r2 = 10 * 130.4 * 230.0
    for k in (0, 31.5, 63):
        want = vg0 * (8 * 71.78 * 230.0 + k * 5.27 * 56.64) / r2
        for t in (-40.0, 27.0, 125.0):
            assert float(p.vref(t, k)) == pytest.approx(want, rel=1e-9)
    assert pm.tc_box(p, 31.5) == pytest.approx(0.0, abs=1e-6)


def test_vref_off_the_null_has_the_ptat_slope():
    # Raise V_BE0 by 10 mV at the same V_G0: the CTAT slope falls by 10 mV / T0 / R2, so dVREF/dT
    # = (R_tap / R2) (10 mV / T0): a factor of 2, a swapped sign or a swapped ln N all miss this.
    p, vg0 = ideal_params()
    p.vbe0 += 0.010
    r2, rtap = 10 * 130.4 * 230.0, 8 * 71.78 * 230.0 + 31.5 * 5.27 * 56.64
    slope = float(p.vref(28.0, 31.5) - p.vref(26.0, 31.5)) / 2
    assert slope == pytest.approx(rtap / r2 * 0.010 / T0, rel=1e-6)
    # and at 27 C VREF moved by R_tap / R2 x 10 mV only (V_T ln 8 / R1 is unchanged)
    p0, _ = ideal_params()
    assert float(p.vref(27.0, 31.5) - p0.vref(27.0, 31.5)) == pytest.approx(rtap / r2 * 0.010, rel=1e-6)


def test_ptat_term_counts_ln8_and_one_r1():
    # The PTAT current alone: V_BE0 = V_G0 = 0 and eta = 1 leave I = V_T ln 8 / R1.
    flat1 = pm.Resistor(0.0, 0.0, 0.0, 230.0, 0.0, 0.0)
    flat5 = pm.Resistor(0.0, 0.0, 0.0, 56.64, 0.0, 0.0)
    p = pm.Params("ptat", 1e-30, 1e-30, 1.0, 1.0, flat1, flat5)
    r1 = 130.4 * 230.0
    want = K_OVER_Q * T0 * math.log(8) / r1
    assert float(p.i_branch(27.0)) == pytest.approx(want, rel=1e-6)


def test_heads_and_bodies_carry_their_own_tc():
    r = pm.Resistor(100.0, 1e-4, 0.0, 200.0, 5e-4, 0.0)
    assert float(r.unit(10.0, 127.0)) == pytest.approx(100 * 1.01 + 2000 * 1.05, rel=1e-12)


def test_amplifier_offset_solves_both_branches():
    # +1 mV of VB - VA: Q1 then carries Vos / R2 more than the bank, so dVBE grows too. The two
    # branch equations are solved here on their own (scipy's fsolve) and must give the model's I:
    #   IQ2 R1 = V_T ln(8 IQ1 / IQ2) + Vos,   IQ1 + VA / R2 = IQ2 + (VA + Vos) / R2,
    #   VA = VBE(T) + V_T ln(IQ1 / IQ0), IQ0 = V_T ln 8 / R1
    from scipy.optimize import fsolve
    p, _ = ideal_params()
    v0 = float(p.vref(27.0, 31.5))
    p.vos0 = 1e-3
    r1, r2 = 130.4 * 230.0, 10 * 130.4 * 230.0
    vt = K_OVER_Q * T0
    iq0 = vt * math.log(8) / r1

    def branches(x):
        iq1, iq2 = x * 1e-6
        va = p.vbe0 + vt * math.log(iq1 / iq0)
        return [(iq2 * r1 - vt * math.log(8 * iq1 / iq2) - 1e-3) * 1e3,
                (iq1 + va / r2 - iq2 - (va + 1e-3) / r2) * 1e9]
    iq1, iq2 = fsolve(branches, [iq0 * 1e6, iq0 * 1e6], xtol=1e-13) * 1e-6
    va = p.vbe0 + vt * math.log(iq1 / iq0)
    assert float(p.i_branch(27.0)) == pytest.approx(iq2 + (va + 1e-3) / r2, rel=1e-7)
    # about 1% for 1 mV (the trim bench read 0.97% for 1 mV in series with the amplifier's input:
    # design notes, the mirror's matching)
    assert 0.009 < float(p.vref(27.0, 31.5)) / v0 - 1 < 0.011


def test_box_tc_picks_max_minus_min_in_both_orders():
    p, _ = ideal_params()
    up, down = [0.600, 0.601, 0.6005], [0.6005, 0.601, 0.600]
    for values in (up, down, up[::-1]):
        class Fake:
            def vref(self, t, k, v=values):
                return {-40: v[0], 27: v[1], 125: v[2]}[t]
        got = pm.tc_box(Fake(), 0, temps=(-40, 27, 125))
        assert got == pytest.approx(1e6 * 0.001 / (0.601 * 165), rel=1e-9)


def test_worst_yield_in_both_orders():
    a = {"tt": 0.9990, "ss_cold": 0.9950}
    b = dict(reversed(list(a.items())))
    assert pm.worst(a) == ("ss_cold", 0.9950)
    assert pm.worst(b) == ("ss_cold", 0.9950)


def test_search_finds_largest_code_at_or_below_vtst():
    table = 0.552 + 0.0015 * np.arange(64)
    for want in (0, 1, 17, 32, 62, 63):
        vtst = table[want] + 0.0007
        assert int(pm.sar(table, vtst=vtst)) == want
    assert int(pm.sar(table, vtst=0.5)) == 0          # below code 0
    assert int(pm.sar(table, vtst=0.7)) == 63         # above code 63
    # an offset of +1 LSB on the comparator reads VREF high: one code lower
    assert int(pm.sar(table, vtst=table[40] + 0.0007, vcos=0.0015)) == 39
    # many parts at once give the same codes as one at a time
    tables = np.stack([table, table + 0.003], axis=1)
    assert list(pm.sar(tables, vtst=table[20] + 0.0007)) == [20, 18]


def test_missing_or_garbled_parameter_set_fails(tmp_path):
    with pytest.raises(ValueError):
        pm.Params.load(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("vbe0 = = 0.7\n")
    with pytest.raises(ValueError):
        pm.Params.load(bad)
    short = tmp_path / "short.toml"
    short.write_text((ROOT / "tests/cases/model/tt.toml").read_text().replace("eta =", "etta ="))
    with pytest.raises(ValueError):
        pm.Params.load(short)
    run = subprocess.run([sys.executable, str(ROOT / "model/peltrim_model.py"), "table", str(bad)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "cannot read" in run.stderr


def test_parameter_set_round_trip(tmp_path):
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    out = tmp_path / "again.toml"
    out.write_text(p.dumps("round trip"))
    q = pm.Params.load(out)
    assert float(q.vref(-40.0, 33)) == float(p.vref(-40.0, 33))


def test_base_over_ru_is_362_2_at_tt_27c(tmp_path):
    """R_base / Ru = 362.2 holds at tt, 27 C from the kit's units (Peltrim design review, R18)."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert pdk.is_file(), f"no kit library at {pdk}"
    (tmp_path / ".spiceinit").write_text(mb.SPICEINIT)
    res = mb.resistors(tmp_path, f".lib {pdk} tt\n.param vdd=1.8\n.temp 27")
    w1, w5 = mb.fit_resistors(res)
    p, _ = ideal_params()
    p.w1p41, p.w5p73 = w1, w5
    assert p.base_over_ru(27.0) == pytest.approx(362.2, abs=0.2)
    # and the two TCs differ, so the ratio is no constant over temperature
    assert abs(p.base_over_ru(125.0) / p.base_over_ru(27.0) - 1) > 1e-3
