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
R3 = 2 * 70.0 * BODY1          # R3b
R3A_MAIN = (2 * 85.74 + 4.68 + 4.9 + 5.12 + 5.36) * BODY1       # R3a's main leg at TC code 32
R3A_FINE = (4 * 115.97 + 5.8 + 5.9 + 6.0 + 6.1) * BODY1         # its fine leg
R3A = R3A_MAIN * R3A_FINE / (R3A_MAIN + R3A_FINE)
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
    monkeypatch.setattr(pm.Params, "r3a", lambda self, t, s=32: math.inf)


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
    #   IQ1 + VA / R2 + (VA - VE3) / R3a = IQ2 + VB / R2 + (VB - VE3) / R3 = I,   VB = VA + Vos
    #   VE3 = VBE(T) + V_T ln(IQ3 / (3.5 IQ0)),   IQ3 = 1.3125 I + (VA - VE3) / R3a + (VB - VE3) / R3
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
        iq3 = COPY * i + (va - ve3) / R3A + (vb - ve3) / R3
        return [(iq2 * R1 - vt * math.log(8 * iq1 / iq2) - vos) * 1e3,
                (iq1 + va / R2 + (va - ve3) / R3A - i) * 1e9,
                (p.vbe0 + vt * math.log(iq3 / (N3 * iq0)) - ve3) * 1e3]
    x = fsolve(nodes, [iq0 * 1e6, iq0 * 1e6, p.vbe0], xtol=1e-13)
    iq1, iq2, ve3 = x[0] * 1e-6, x[1] * 1e-6, x[2]
    va = p.vbe0 + vt * math.log(iq1 / iq0)
    core = p.solve(27.0)
    assert float(core.i) == pytest.approx(iq2 + (va + vos) / R2 + (va + vos - ve3) / R3, rel=1e-7)
    assert float(core.leg_a) == pytest.approx((va - ve3) / R3A, rel=1e-5)
    assert float(core.leg_b) == pytest.approx((va + vos - ve3) / R3, rel=1e-5)
    # The legs give the offset a second path, VB through E3 to VA, so 1 mV moves VREF by ~2.4%
    # against ~0.9% with them open. The trim bench read 0.97% for 1 mV in series with the
    # amplifier's input on the core without legs (design notes, the mirror's matching).
    with_legs = float(p.vref(27.0, 31.5)) / v0 - 1
    monkeypatch.setattr(pm, "R3_UNITS", math.inf)
    monkeypatch.setattr(pm.Params, "r3a", lambda self, t, s=32: math.inf)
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
            def vref(self, t, k, s=32, v=values):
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


# ---- the PNPs' emission coefficient, the amplifier's drift, M3's drain and the switches' leakage
TEMPS = (-40, -15, 10, 27, 50, 75, 100, 125)


def test_emission_coefficient_scales_every_log_term(legs_open):
    # PTAT alone (V_BE0 = V_G0 = 0) with n = 1.012: the bank carries n V_T ln 8 / R1, 1.2% above the
    # n = 1 answer, and so does Q1, which then sits n V_T ln n above its fit's reference current IQ0
    flat1 = pm.Resistor(0.0, 0.0, 0.0, 230.0, 0.0, 0.0)
    flat5 = pm.Resistor(0.0, 0.0, 0.0, 56.64, 0.0, 0.0)
    p = pm.Params("ptat", 1e-30, 1e-30, 1.0, 1.012, flat1, flat5)
    vt, n = K_OVER_Q * T0, 1.012
    core = p.solve(27.0)
    assert float(core.iq2) == pytest.approx(n * vt * math.log(8) / R1, rel=1e-6)
    assert float(core.va) == pytest.approx(n * vt * math.log(n), rel=1e-6)
    assert float(core.i) == pytest.approx(n * vt * math.log(8) / R1 + n * vt * math.log(n) / R2, rel=1e-6)


def test_legs_carry_n_vt_ln_of_q3_density():
    # VA - VE3 = n V_T ln(3.5 IQ1 / IQ3) at every temperature, and n(T) follows the table given at
    # the bench's temperatures, linear between them
    p = balanced_params()
    p.n_dvbe = 1.0120
    p.n_drift = [-0.0002, -0.0001, -0.00012, 0.0, 0.0002, 0.0005, 0.0008, 0.0012]
    assert float(p.n(88.0)) == pytest.approx(1.0120 * (1 + 0.0005 + 0.0003 * 13 / 25), rel=1e-12)
    for t in (-40.0, 100.0, 125.0):
        core = p.solve(t)
        vt = K_OVER_Q * (t + 273.15)
        want = float(p.n(t)) * vt * math.log(N3 * float(core.iq1) / float(core.iq3))
        assert float(core.va - core.ve3) == pytest.approx(want, rel=1e-9)


def test_vbe_takes_r1s_own_tc_out():
    # VBE at V_T ln 8 / R1(T): the fit's form less n V_T ln(R1(T) / R1(T0))
    p, _ = ideal_params()
    p.w1p41 = pm.Resistor(300.0, 1e-4, 0.0, 230.0, 5e-4, 0.0)
    r1 = lambda t: 300.0 * (1 + 1e-4 * (t - 27)) + 152.1 * 230.0 * (1 + 5e-4 * (t - 27))  # noqa: E731
    want = pm.vbe_fit(125.0, p.vbe0, p.vg0, p.eta) - K_OVER_Q * 398.15 * math.log(r1(125.0) / r1(27.0))
    assert float(p.vbe(125.0)) == pytest.approx(want, abs=1e-9)
    assert float(p.vbe(27.0)) == pytest.approx(p.vbe0, abs=1e-12)


def test_amplifier_drift_is_the_block_runs_table():
    p, _ = ideal_params()
    p.vos0, p.vos_tc = -13e-6, 1e-6          # vos_tc is ignored once there is a table
    p.vos_drift = [3e-6, 2e-6, 1e-6, 0.0, -2e-6, -4e-6, -7e-6, -64e-6]
    assert float(p.vos(125.0)) == pytest.approx(-77e-6, abs=1e-12)
    assert float(p.vos(112.5)) == pytest.approx(-13e-6 - 35.5e-6, abs=1e-12)
    p.vos_drift = None
    assert float(p.vos(127.0)) == pytest.approx(-13e-6 + 100e-6, abs=1e-12)


def test_m3_output_conductance_against_top():
    # I_out = m3 I (1 + g (VB - TOP)) with TOP = I_out R(63), solved for I_out
    p, _ = ideal_params()
    p.g_out, p.g_out_tc = 700e-6, -1.5e-6
    t = 100.0
    core = p.solve(t)
    g = 700e-6 - 1.5e-6 * 73
    i_out = float(p.i_out(t))
    top = i_out * (8 * 71.78 * 230.0 + 63 * 5.27 * 56.64)
    assert i_out == pytest.approx(float(core.i) * (1 + g * (float(core.vb) - top)), rel=1e-12)
    # VB below TOP (hot): M3 gives less than M2, by ~60 ppm here
    assert -200e-6 < i_out / float(core.i) - 1 < -20e-6


@pytest.mark.parametrize("code", [0, 5, 31, 32, 40, 63])
def test_leakage_drop_against_a_tap_by_tap_sum(code):
    # every tap's own fine source; a bus of eight fine drains and a coarse source shared by its taps
    # when its group is off; at the selected tap its bus and the eight coarse drains on VREF
    p, _ = ideal_params()
    fine, coarse = 10e-12, 19e-12
    p.leak_fine = [fine] * 8
    p.leak_coarse = [coarse] * 8
    rb, ru = 8 * 71.78 * 230.0, 5.27 * 56.64
    bus = 8 * fine + coarse
    want = 0.0
    for m in range(64):
        i_m = fine + (0.0 if m // 8 == code // 8 else bus / 8) + (bus + 8 * coarse if m == code else 0.0)
        want += i_m * (rb + min(m, code) * ru)
    assert float(p.leakage_drop(125.0, code)) == pytest.approx(want, rel=1e-12)
    assert float(p.vref(125.0, code)) == pytest.approx(float(p.i_out(125.0)) * (rb + code * ru) - want,
                                                       rel=1e-12)


def test_leakage_is_log_interpolated():
    p, _ = ideal_params()
    p.leak_fine = [1e-15, 1e-15, 1e-15, 1e-15, 1e-14, 1e-13, 1e-12, 1e-11]
    p.leak_coarse = p.leak_fine
    assert float(pm.measured(112.5, p.leak_fine, log=True)) == pytest.approx(10 ** -11.5, rel=1e-9)


# ---- the TC ladder
# the kit's res_high_po_1p41 at tt, 27 C: a head of 221.007 ohm and 230.307 ohm/um over L + 0.247 um
KIT_HEAD, KIT_BODY = 221.007, 230.307
# the switches' on-resistance that the generator types in (tt, 27 C, 0.67 V, gate at 1.8 V, hand run)
RON = {"main": 90.3, "group": 180.7, "tree": 120.5}
# R3a against the TC code from the ladder's generator at those values (its --table)
GENERATOR_R3A = {0: 29298.9, 1: 29402.7, 7: 30030.5, 8: 30137.0, 31: 32681.8, 32: 32797.7,
                 33: 32913.3, 63: 36584.4}


def kit_ladder():
    p, _ = ideal_params()
    p.w1p41 = pm.Resistor(KIT_HEAD + 0.247 * KIT_BODY, 0.0, 0.0, KIT_BODY, 0.0, 0.0)
    for name, ohm in RON.items():
        setattr(p, f"tc_ron_{name}", [ohm] * 8)
    return p


@pytest.mark.parametrize("code", sorted(GENERATOR_R3A))
def test_r3a_ladder_is_the_generators(code):
    assert float(kit_ladder().r3a(27.0, code)) == pytest.approx(GENERATOR_R3A[code], abs=0.15)


def test_r3a_switches_count_in_their_legs():
    # 10 ohm more on TM adds (R3a / main)^2 of it, about half; on a tree level (R3a / fine)^2 x 1
    p = kit_ladder()
    main, fine = (float(x) for x in p.r3a_legs(27.0, 32))
    r32 = float(p.r3a(27.0, 32))
    assert main / (main + fine) == pytest.approx(0.285, abs=0.005)      # the fine leg's share
    p.tc_ron_main = [RON["main"] + 10.0] * 8
    assert float(p.r3a(27.0, 32)) - r32 == pytest.approx(10.0 * (r32 / main) ** 2, rel=1e-3)
    p.tc_ron_main = [RON["main"]] * 8
    p.tc_ron_tree = [RON["tree"] + 10.0] * 8
    assert float(p.r3a(27.0, 32)) - r32 == pytest.approx(30.0 * (r32 / fine) ** 2, rel=1e-3)


def test_tc_knob_is_monotonic_in_equal_steps():
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    codes = np.arange(64)
    for t in (-40.0, 27.0, 125.0):
        r3a = np.array([float(p.r3a(t, s)) for s in codes])
        steps = np.diff(np.log(r3a))
        assert np.all(steps > 0)
        assert steps.max() / steps.min() < 1.05
        assert steps.mean() == pytest.approx(1.97 / 559, rel=0.02)
    assert np.array_equal(p.r3a(27.0, codes), [p.r3a(27.0, s) for s in codes])
    ratio = np.array([float(p.vref(100.0, 32, s) / p.vref(27.0, 32, s)) for s in codes])
    assert np.all(np.diff(ratio) > 0)
    assert float(p.r3a(27.0)) == float(p.r3a(27.0, 32))


def ladder_network(s, p, t, leak):
    """The ladder's generated block read from the cell, its on switches as their resistance and
    the off ones open, every junction a sink of leak[W]; VA and E3 at 0 V. Returns the currents
    that VA and E3 give the ladder (A), found by solving the nodes."""
    import re
    text = (ROOT / "cells/pt_core.spice").read_text()
    c, f = divmod(s, 8)
    bits = {i: (s >> i) & 1 for i in range(6)}
    elements, sinks = [], {}
    for m in re.finditer(r"^XR3\w+ (\S+) (\S+) VSS sky130_fd_pr__res_high_po_1p41 L=(\S+)$", text, re.M):
        if m.group(1) != "VSS":
            elements.append((m.group(1), m.group(2), float(p.w1p41.unit(float(m.group(3)), t))))
    ron = {40.0: RON["main"], 20.0: RON["group"], 30.0: RON["tree"]}
    for m in re.finditer(r"^XMT\w+ (\S+) (\S+) (\S+) VSS sky130_fd_pr__nfet_03v3_nvt W=(\S+) ", text, re.M):
        d, g, src, w = m.group(1), m.group(2), m.group(3), float(m.group(4))
        on = (g == f"DTC{c}" or (g.startswith("TC") and bits[int(g[2:])] == 1)
              or (g.startswith("NTF") and bits[int(g[3:])] == 0))
        if on:
            elements.append((d, src, ron[w]))
        for node in (d, src):
            sinks[node] = sinks.get(node, 0.0) + leak[w]
    nodes = sorted({n for a, b, _ in elements for n in (a, b)} - {"VA", "E3"})
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in elements:
        for x, y in ((a, b), (b, a)):
            if x in index:
                g[index[x], index[x]] += 1 / r
                if y in index:
                    g[index[x], index[y]] -= 1 / r
    v = np.linalg.solve(g, -np.array([sinks.get(n, 0.0) for n in nodes]))
    volts = {**{n: v[i] for n, i in index.items()}, "VA": 0.0, "E3": 0.0}
    into = lambda end: sum((volts[b if a == end else a] - 0.0) / r  # noqa: E731
                           for a, b, r in elements if end in (a, b))
    return -into("VA"), sinks.get("E3", 0.0) - into("E3")


@pytest.mark.parametrize("code", [0, 5, 13, 31, 32, 46, 58, 63])
def test_ladder_leakage_against_the_cells_network(code):
    p = kit_ladder()
    leak = {40.0: 41e-12, 20.0: 21e-12, 30.0: 31e-12}
    p.tc_leak_main, p.tc_leak_group, p.tc_leak_tree = ([leak[w]] * 8 for w in (40.0, 20.0, 30.0))
    from_va, from_e3 = (float(x) for x in p.ladder_leakage(125.0, code))
    want_va, want_e3 = ladder_network(code, p, 125.0, leak)
    assert from_va == pytest.approx(want_va, rel=1e-9)
    assert from_e3 == pytest.approx(want_e3, rel=1e-9)
    # every junction once: 16 of each coarse switch's size and 28 of the tree's
    assert from_va + from_e3 == pytest.approx(16 * 41e-12 + 16 * 21e-12 + 28 * 31e-12, rel=1e-12)


def test_ladder_leakage_from_e3_raises_vref_when_hot():
    # E3's drains and most of the taps' leakage come out of Q3's current, which raises VREF
    # (+10 to +27 uV at 125 C by code in the ladder's own runs at tt)
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    tight = pm.Params(**{**{f: getattr(p, f) for f in p.__dataclass_fields__},
                         "tc_leak_main": None, "tc_leak_group": None, "tc_leak_tree": None})
    moved = [float(p.vref(125.0, 32, s) - tight.vref(125.0, 32, s)) for s in (0, 32, 63)]
    assert 5e-6 < moved[2] < moved[1] < moved[0] < 40e-6
    assert abs(float(p.vref(27.0, 32) - tight.vref(27.0, 32))) < 1e-6
    codes = np.array([0, 32, 63])
    both = p.ladder_leakage(125.0, codes)
    assert [float(x) for x in both[0]] == [float(p.ladder_leakage(125.0, s)[0]) for s in codes]


def test_tc_code_raises_the_slope_and_leaves_27c_alone():
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    ratio = [float(p.vref(100.0, 32, s) / p.vref(27.0, 32, s)) for s in (0, 32, 63)]
    assert ratio[0] < ratio[1] < ratio[2]
    slope_per_step = 1e6 * (ratio[2] - ratio[0]) / 63 / 73
    assert 1.0 < slope_per_step < 3.0
    assert abs(float(p.vref(27.0, 32, 63) / p.vref(27.0, 32, 0)) - 1) < 5e-4


# ---- the two-temperature trim
class Tilted(pm.Params):
    """A part whose VREF carries a pure linear slope error S (per C) on top of the nominal's."""
    slope = 0.0

    def vref(self, t, k, s=pm.TC_BLANK):
        return super().vref(t, k, s) * (1 + self.slope * (np.asarray(t, dtype=float) - 27.0))


def tilted(slope_ppm):
    """The tt set without noise, and a part of it tilted by slope_ppm (ppm/C)."""
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    p.noise_vrms = 0.0
    q = Tilted(**{f: getattr(p, f) for f in p.__dataclass_fields__})
    q.slope = slope_ppm * 1e-6
    return p, q


@pytest.mark.parametrize("slope_ppm", [-30.0, -8.0, 8.0, 30.0])
def test_two_insertions_take_out_a_linear_slope_error(slope_ppm):
    nominal, part = tilted(slope_ppm)
    b, half = pm.datasheet_constants(nominal)
    rng = np.random.default_rng(1)
    code, s, v27, failed = pm.two_temperature_trim(part, np.zeros(6), 0.0, 0.0, b, half, rng)
    assert not failed
    # the part's VREF(T2) lands within half a TC step of V27 (1 + b), less the tester's quantisation
    lsb = (pm.VTST_HIGH - pm.VTST_LOW) / 2 ** pm.VTST_BITS
    target = float(part.vref(27.0, code)) * (1 + b)
    assert abs(float(part.vref(100.0, code, s)) - target) <= half + lsb
    # VREF high at T2 needs less slope: below 32; low, above
    assert (s < 32) if slope_ppm > 0 else (s > 32)
    # and the slope left is within a step (~2 ppm/C) of the nominal part's at 27 to 100 C
    left = 1e6 * (float(part.vref(100.0, code, s) / part.vref(27.0, code, s)) - 1 - b) / 73
    assert abs(left) < 2.2


def test_two_insertions_cancel_an_offset_that_does_not_drift():
    nominal, part = tilted(0.0)
    b, half = pm.datasheet_constants(nominal)
    got = []
    for vcos in (0.0, 2e-3, -2e-3):
        code, s, _, _ = pm.two_temperature_trim(part, np.zeros(6), vcos, vcos, b, half,
                                                np.random.default_rng(2))
        got.append(int(s))
    assert got[1] == got[0] == got[2]
    # an offset that drifts by +1 mV from 27 C to T2 reads VREF(T2) high: about 23 ppm/C less slope
    _, s_drift, _, _ = pm.two_temperature_trim(part, np.zeros(6), 0.0, 1e-3, b, half,
                                               np.random.default_rng(2))
    assert got[0] - 14 <= int(s_drift) <= got[0] - 9


def test_majority_of_votes_against_the_binomial():
    from scipy.stats import binom, norm
    rng = np.random.default_rng(3)
    n, fast, level = 200_000, 1e-3, 0.3e-3
    for votes in (1, 15):
        got = np.mean(pm.decide(np.full(n, 0.6 + level), 0.6, 0.0, 0.0, fast, votes, rng))
        p = norm.cdf(level / fast)
        want = binom.sf(votes // 2, votes, p)
        assert got == pytest.approx(want, abs=0.005)
    # slow noise is frozen into a decision: votes do not average it
    got = np.mean(pm.decide(np.full(n, 0.6 + level), 0.6, 0.0, 1e-3, 0.0, 15, rng))
    assert got == pytest.approx(norm.cdf(0.3), abs=0.005)


def test_even_or_no_votes_fail():
    rng = np.random.default_rng(4)
    for votes in (0, 2, 14):
        with pytest.raises(ValueError):
            pm.decide(0.6, 0.6, 0.0, 0.0, 1e-4, votes, rng)


def test_tester_search_finds_vref_plus_offset_and_fails_at_the_ends():
    rng = np.random.default_rng(5)
    lsb = (pm.VTST_HIGH - pm.VTST_LOW) / 2 ** pm.VTST_BITS
    vref = np.array([0.5931, 0.600123, 0.6071, 0.59, 0.61])
    v27, failed = pm.tester_search(vref, 0.4e-3, 0.0, 0.0, 15, rng)
    assert np.all(np.abs(v27[:3] - (vref[:3] + 0.4e-3)) <= lsb / 2 + 1e-12)
    assert list(failed) == [False, False, False, True, True]


def test_noise_split_keeps_the_total_and_freezes_the_flicker():
    p, _ = ideal_params()
    p.noise_vrms = 331e-6
    assert pm.noise_split(p, 15) == (331e-6, 0.0)         # no spectrum: all frozen, as one strobe
    freq = np.geomspace(10, 1e5, 81)
    p.noise_freq = list(freq)
    p.noise_density = list(1e-6 * np.sqrt(1 + 1000 / freq))   # 1 uV/rtHz white, corner at 1 kHz
    total = float(np.sqrt(1e-12 * ((1e5 - 10) + 1000 * math.log(1e4))))
    assert pm.band_noise(p, 10, 1e5) == pytest.approx(total, rel=2e-3)
    slow15, fast15 = pm.noise_split(p, 15)
    assert slow15 ** 2 + fast15 ** 2 == pytest.approx(331e-6 ** 2, rel=1e-3)
    window = 50e3 / 15
    want = 331e-6 / total * math.sqrt(1e-12 * ((window - 10) + 1000 * math.log(window / 10)))
    assert slow15 == pytest.approx(want, rel=5e-3)
    assert pm.noise_split(p, 3)[0] > slow15


def test_judge_marks_failed_searches():
    p = pm.Params.load(ROOT / "tests/cases/model/tt.toml")
    parts = pm.Params(**{f: getattr(p, f) for f in p.__dataclass_fields__})
    parts.eps_m2 = np.array([0.0, 0.002])
    tc, over_t, shift = pm.judge(parts, np.array([32, 32]), np.array([32, 40]), np.array([False, True]))
    assert np.isfinite(tc[0]) and np.isinf(tc[1]) and np.isinf(over_t[1])
    assert shift[0] == pytest.approx(0.0, abs=1e-12)


# ---- the bench's and the yield's readings
def test_ratio_diff_ppm_is_model_over_transistors():
    class Fake:
        def vref(self, t, k):
            return {27.0: 0.600, 100.0: 0.600 * (1 - 300e-6)}[t]
    tr = {27.0: 0.6005, 100.0: 0.6005 * (1 - 200e-6)}
    got = mb.ratio_diff_ppm(Fake(), 32, tr)
    assert got == pytest.approx(1e6 * ((1 - 300e-6) / (1 - 200e-6) - 1), rel=1e-9)
    assert got < 0


def test_emission_from_dvbe():
    temps = list(TEMPS)
    n = [1.0120, 1.0118, 1.0118, 1.0119, 1.0121, 1.0124, 1.0128, 1.0131]
    dvbe = [ni * K_OVER_Q * (t + 273.15) * math.log(8) for ni, t in zip(n, temps)]
    n27, drift = mb.emission(temps, dvbe)
    assert n27 == pytest.approx(1.0119, rel=1e-6)
    assert drift[-1] == pytest.approx(1.0131 / 1.0119 - 1, rel=1e-6)


def test_output_conductance_from_two_drain_voltages():
    g = {t: (700e-6 - 1.5e-6 * (t - 27)) for t in TEMPS}
    mirror = {t: [4e-6 * (1 + 0.1 * g[t]), 4e-6 * (1 - 0.1 * g[t])] for t in TEMPS}
    g27, g_tc = mb.fit_output_conductance(list(TEMPS), mirror, swing=0.1)
    assert g27 == pytest.approx(700e-6, rel=1e-9)
    assert g_tc == pytest.approx(-1.5e-6, rel=1e-9)


def test_yield_pnp_covariances_from_pairwise_differences():
    # three PNPs with known (eps, eps_tc) spreads, all fed one current whose own error is in every
    # VBE: the differences at -40, 27 and 125 C give back each PNP's covariance
    import trim_yield as ty
    rng = np.random.default_rng(6)
    n, temps = 300_000, (-40.0, 27.0, 125.0)
    want = [np.array([[1.0, 0.3], [0.3, 4.0]]) * 1e-6, np.array([[0.25, 0.0], [0.0, 1.0]]) * 1e-6,
            np.array([[2.0, -1.0], [-1.0, 9.0]]) * 1e-6]
    errors = [rng.multivariate_normal([0, 0], c, size=n) for c in want]
    shared = rng.normal(0, 5e-4, n)

    def vbe(j, t):
        log_t = math.log((t + 273.15) / 300.15)
        return -K_OVER_Q * (t + 273.15) * (errors[j][:, 0] + errors[j][:, 1] * log_t) + shared * (1 + t / 100)
    d12 = {t: vbe(0, t) - vbe(1, t) for t in temps}
    d13 = {t: vbe(0, t) - vbe(2, t) for t in temps}
    for got, c in zip(ty.pnp_covariances(temps, d12, d13), want):
        assert got == pytest.approx(c, abs=0.08e-6)         # 1% of the largest variance
    # a PNP whose share comes out negative gets none
    d12 = {t: d12[t] * 0.2 for t in temps}
    got = ty.pnp_covariances(temps, d12, d13)
    assert all(np.all(np.linalg.eigvalsh(c) >= -1e-18) for c in got)


def test_pnp_error_has_its_own_slope():
    p, _ = ideal_params()
    vt125 = K_OVER_Q * 398.15
    assert float(p.pnp_error(125.0, 0.002, 0.01)) == pytest.approx(
        vt125 * (math.log(1.002) + 0.01 * math.log(398.15 / 300.15)), rel=1e-9)
    assert float(p.pnp_error(27.0, 0.0, 0.01)) == pytest.approx(0.0, abs=1e-15)
    # eps_tc of the bank against Q1 tilts the PTAT term, so the slope: of opposite signs for +-
    p.eps_q_tc = 0.01
    up = float(p.vref(125.0, 31.5) - p.vref(-40.0, 31.5))
    p.eps_q_tc = -0.01
    down = float(p.vref(125.0, 31.5) - p.vref(-40.0, 31.5))
    p.eps_q_tc = 0.0
    flat = float(p.vref(125.0, 31.5) - p.vref(-40.0, 31.5))
    assert up - flat == pytest.approx(flat - down, rel=0.05) and up > flat


def test_yield_refuses_missing_or_short_samples(tmp_path):
    import trim_yield as ty
    folder = tmp_path / "spec" / "offset"
    for i in range(1, 30):
        run = folder / f"tt_temp_27.0_vdd_1.8_sample_{i}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {0.01 * i}\n")
    with pytest.raises(ty.YieldError):
        ty.samples(folder, "tt", ["offset_mv"])          # 29 of 30
    run = folder / "tt_temp_27.0_vdd_1.8_sample_30"
    run.mkdir()
    (run / "run.log").write_text("offset_mv = garbled\n")
    with pytest.raises(ty.YieldError):
        ty.samples(folder, "tt", ["offset_mv"])          # a figure that does not read
    (run / "run.log").write_text("offset_mv = 0.3\n")
    got = ty.samples(folder, "tt", ["offset_mv"])["offset_mv"]
    assert got[0] == pytest.approx(0.01) and got[-1] == pytest.approx(0.3) and got[9] == pytest.approx(0.1)
