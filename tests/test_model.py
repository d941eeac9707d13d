"""Tests of Peltrim's model and of its bench's fits."""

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

# ---- the circuit typed again here, so that the tests do not share the model's constants
K_OVER_Q = 8.617333262e-5   # V/K
T0 = 300.15
BODY1 = 230.0               # ohm/um of the 1.41 um body in the typed sets
R1 = 152.1 * BODY1
R2 = 10 * 112.8 * BODY1
R3 = 2 * 70.0 * BODY1
COPY = 5 * 16.8 / (4 * 16.0)    # M4Q over one branch, 1.3125
N3 = 7 / 2                      # Q3 units over Q1 units
LEG_ZERO_A = 1e-12          # "no leg current": 1 pA against ~200 nA at 125 C


def ideal_params(vbe0=0.65, body1=BODY1, body5=56.64):
    """Heads zero, no resistor TC, eta = 1 (VBE linear in T), ideal dVBE, no offsets, Q3 the same
    unit as Q1: without the legs the slope of VREF is nulled when V_G0 - V_BE0 = (R2 / R1) (k T0 / q)
    ln 8, with R2 / R1 = 10 x 112.8 / 152.1 by count and length."""
    vg0 = vbe0 + 10 * 112.8 / 152.1 * K_OVER_Q * T0 * math.log(8)
    flat1 = pm.Resistor(0.0, 0.0, 0.0, body1, 0.0, 0.0)
    flat5 = pm.Resistor(0.0, 0.0, 0.0, body5, 0.0, 0.0)
    return pm.Params("ideal", vbe0, vg0, 1.0, 1.0, flat1, flat5), vg0


@pytest.fixture
def legs_open(monkeypatch):
    """The core without its curvature legs (R3a and R3b open), for the Banba core's known answers."""
    monkeypatch.setattr(pm, "R3_UNITS", math.inf)


def test_vref_at_nulled_slope_is_bandgap_times_ratio(legs_open):
    # At the null, I R2 = V_G0 at every temperature, so VREF(k) = V_G0 (R_base + k Ru) / R2,
    # with R_base = 8 x 71.78 um, R2 = 10 x 112.8 um of the 1.41 um body and Ru = 5.27 um of 5.73.
    p, vg0 = ideal_params()
    r2 = R2
    for k in (0, 31.5, 63):
        want = vg0 * (8 * 71.78 * 230.0 + k * 5.27 * 56.64) / r2
        for t in (-40.0, 27.0, 125.0):
            assert float(p.vref(t, k)) == pytest.approx(want, rel=1e-9)
    assert pm.tc_box(p, 31.5) == pytest.approx(0.0, abs=1e-6)


def test_vref_off_the_null_has_the_ptat_slope(legs_open):
    # Raise V_BE0 by 10 mV at the same V_G0: the CTAT slope falls by 10 mV / T0 / R2, so dVREF/dT
    # = (R_tap / R2) (10 mV / T0): a factor of 2, a swapped sign or a swapped ln N all miss this.
    p, vg0 = ideal_params()
    p.vbe0 += 0.010
    r2, rtap = R2, 8 * 71.78 * 230.0 + 31.5 * 5.27 * 56.64
    slope = float(p.vref(28.0, 31.5) - p.vref(26.0, 31.5)) / 2
    assert slope == pytest.approx(rtap / r2 * 0.010 / T0, rel=1e-6)
    # and at 27 C VREF moved by R_tap / R2 x 10 mV only (V_T ln 8 / R1 is unchanged)
    p0, _ = ideal_params()
    assert float(p.vref(27.0, 31.5) - p0.vref(27.0, 31.5)) == pytest.approx(rtap / r2 * 0.010, rel=1e-6)


def test_ptat_term_counts_ln8_and_one_r1(legs_open):
    # The PTAT current alone: V_BE0 = V_G0 = 0 and eta = 1 leave I = V_T ln 8 / R1.
    flat1 = pm.Resistor(0.0, 0.0, 0.0, 230.0, 0.0, 0.0)
    flat5 = pm.Resistor(0.0, 0.0, 0.0, 56.64, 0.0, 0.0)
    p = pm.Params("ptat", 1e-30, 1e-30, 1.0, 1.0, flat1, flat5)
    want = K_OVER_Q * T0 * math.log(8) / R1
    assert float(p.i_branch(27.0)) == pytest.approx(want, rel=1e-6)


def test_heads_and_bodies_carry_their_own_tc():
    r = pm.Resistor(100.0, 1e-4, 0.0, 200.0, 5e-4, 0.0)
    assert float(r.unit(10.0, 127.0)) == pytest.approx(100 * 1.01 + 2000 * 1.05, rel=1e-12)


def test_amplifier_offset_solves_every_node(monkeypatch):
    # +1 mV of VB - VA: Q1 then carries more than the bank, so dVBE grows too, and the legs carry
    # unequal currents. The node equations are solved here on their own (scipy's fsolve) and must
    # give the model's I and leg currents:
    #   IQ2 R1 = V_T ln(8 IQ1 / IQ2) + Vos,   VA = VBE(T) + V_T ln(IQ1 / IQ0), IQ0 = V_T ln 8 / R1
    #   IQ1 + VA / R2 + (VA - VE3) / R3 = IQ2 + VB / R2 + (VB - VE3) / R3 = I,   VB = VA + Vos
    #   VE3 = VBE(T) + V_T ln(IQ3 / (3.5 IQ0)),   IQ3 = 1.3125 I + (VA - VE3) / R3 + (VB - VE3) / R3
    from scipy.optimize import fsolve
    p, _ = ideal_params()
    v0 = float(p.vref(27.0, 31.5))
    vos = 1e-3
    p.vos0 = vos
    vt = K_OVER_Q * T0
    iq0 = vt * math.log(8) / R1

    def nodes(x):
        iq1, iq2 = x[:2] * 1e-6
        ve3 = x[2]
        va = p.vbe0 + vt * math.log(iq1 / iq0)
        vb = va + vos
        i = iq2 + vb / R2 + (vb - ve3) / R3
        iq3 = COPY * i + (va - ve3) / R3 + (vb - ve3) / R3
        return [(iq2 * R1 - vt * math.log(8 * iq1 / iq2) - vos) * 1e3,
                (iq1 + va / R2 + (va - ve3) / R3 - i) * 1e9,
                (p.vbe0 + vt * math.log(iq3 / (N3 * iq0)) - ve3) * 1e3]
    x = fsolve(nodes, [iq0 * 1e6, iq0 * 1e6, p.vbe0], xtol=1e-13)
    iq1, iq2, ve3 = x[0] * 1e-6, x[1] * 1e-6, x[2]
    va = p.vbe0 + vt * math.log(iq1 / iq0)
    core = p.solve(27.0)
    assert float(core.i) == pytest.approx(iq2 + (va + vos) / R2 + (va + vos - ve3) / R3, rel=1e-7)
    assert float(core.leg_a) == pytest.approx((va - ve3) / R3, rel=1e-5)
    assert float(core.leg_b) == pytest.approx((va + vos - ve3) / R3, rel=1e-5)
    # The legs give the offset a second path, VB through E3 to VA, so 1 mV moves VREF by ~2.4%
    # against ~0.9% with them open. The trim bench read 0.97% for 1 mV in series with the
    # amplifier's input on the core without legs (design notes, the mirror's matching).
    with_legs = float(p.vref(27.0, 31.5)) / v0 - 1
    monkeypatch.setattr(pm, "R3_UNITS", math.inf)
    p.vos0 = 0.0
    v0 = float(p.vref(27.0, 31.5))
    p.vos0 = vos
    legs_open = float(p.vref(27.0, 31.5)) / v0 - 1
    assert 0.008 < legs_open < 0.011
    assert 0.021 < with_legs < 0.027


# ---- the curvature legs
def balanced_params():
    """The typed set with V_BE0 chosen so that the copy puts Q3 at Q1's current density at 27 C:
    with no leg current I = IQ0 + V_BE0 / R2 must equal (3.5 / 1.3125) IQ0. V_G0 nulls the slope
    of the core without legs, so that I is flat and the legs' current grows away from 27 C."""
    iq0 = K_OVER_Q * T0 * math.log(8) / R1
    p, _ = ideal_params(vbe0=R2 * iq0 * (N3 / COPY - 1))
    return p


def legs_balanced_at_27c(p):
    core = p.solve(27.0)
    return abs(float(core.leg_a)) < LEG_ZERO_A and abs(float(core.leg_b)) < LEG_ZERO_A


def test_legs_carry_nothing_at_27c_at_q1_density():
    p = balanced_params()
    assert 0.6 < p.vbe0 < 0.75
    assert legs_balanced_at_27c(p)
    core = p.solve(27.0)
    assert abs(float(core.va - core.ve3)) < 1e-6
    assert float(core.iq3) == pytest.approx(N3 * float(core.iq1), rel=1e-9)
    # away from 27 C the flat I leaves Q3 below Q1's density when hot and above it when cold
    assert float(p.solve(125.0).leg_a) > 20e-9
    assert float(p.solve(-40.0).leg_a) < -20e-9


@pytest.mark.parametrize("name, value", [
    ("N_Q3", 6 / 2),                    # Q3 one unit short
    ("N_Q3", 8 / 2),                    # one unit over
    ("M4Q_RATIO", 4 * 16.8 / 64.0),     # the copy one unit short
    ("M4Q_RATIO", 6 * 16.8 / 64.0),     # one unit over
])
def test_a_wrong_q3_or_copy_count_unbalances_the_legs(monkeypatch, name, value):
    # One unit wrong moves Q3's density by 1/7 or 1/5, which is 3.5 to 5.8 mV of VBE, and the legs'
    # own current takes it back to 2.3 to 3.7 mV at 27 C.
    monkeypatch.setattr(pm, name, value)
    p = balanced_params()
    assert not legs_balanced_at_27c(p)
    core = p.solve(27.0)
    assert abs(float(core.va - core.ve3)) > 0.5e-3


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
    # Q3's own fit, written and read back; a set without it takes Q1's
    assert float(p.vbe3(125.0)) == float(p.vbe(125.0))
    p.q3_vbe0, p.q3_vg0, p.q3_eta = p.vbe0 + 1e-3, p.vg0, p.eta - 0.5
    out.write_text(p.dumps("round trip"))
    q = pm.Params.load(out)
    assert float(q.vbe3(125.0)) == float(p.vbe3(125.0)) != float(p.vbe(125.0))
    assert float(q.vref(125.0, 33)) == float(p.vref(125.0, 33))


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
