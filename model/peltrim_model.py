"""Peltrim's model: VREF against temperature, trim code, TC code, comparator offset and noise.

Equations, one line for each node of the core:

    VREF(T, k, s) = I_out R(k) - sum_m i_m R(min(m, k)),   R(m) = R_base + m Ru      output, taps
    I_out       = m3 I (1 + g_out (VB - TOP)),   TOP = I_out R(63)                  M3 into TOP
    I / (1 + eps_m2) = IQ1 + VA / R2a + (VA - VE3) / R3a(s) + j_A(s)               branch A, M1 into VA
    I           = IQ2 + VB / R2b + (VB - VE3) / R3b,   VB = VA + Vos(T)            branch B, M2 into VB
    IQ3         = m4q I + (VA - VE3) / R3a(s) + (VB - VE3) / R3b - j_E3(s)         E3, M4Q into Q3
    VA          = VBE(T) + n V_T ln(IQ1 / IQ0) - dV(eps_q1),   IQ0 = V_T ln N / R1(T)
    IQ2 R1      = dVBE(T) + n V_T ln(IQ1 / IQ2) + Vos                              R1 into the bank
    VE3         = VBE3(T) + n V_T ln(IQ3 / (n3 IQ0)) - dV(eps_q3),   n3 = Q3 units / Q1 units
    dVBE(T)     = n V_T ln N + dV(eps_q) - dV(eps_q1),   dV(eps) = V_T (ln(1 + eps) + eps_tc ln(T/T0))
    VBE(T)      = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0) - n V_T ln(R1(T) / R1(T0))

I is one mirror branch's current, m3 the output mirror's ratio (times 1 + eps_m3), m4q the ratio of
Q3's copy to a branch, Vos = VB - VA the amplifier's offset. VBE is Q1's VBE at its in-circuit
reference current IQ0 and dVBE the difference between Q1 and the bank of N times its area at the
same current. VBE3 is Q3's own fit (its own V_BE0, V_G0 and eta) at n3 IQ0, which is Q1's current
density. The copy puts Q3 at that density at 27 C, so the legs carry no current there and
elsewhere about n V_T ln(n3 IQ1 / IQ3) / R3 each, the curvature term. The nodes are solved together
by fixed-point iteration from the solution without legs and mismatch.

The kit's PNP has a reverse Early voltage (VAR = 4.3 V) and a recombination base current (ISE,
NE = 1.64), so at a fixed emitter current its VBE rises by n V_T, not V_T, for each e-fold of
current, n ~ 1.012 and rising with temperature. n(T) is dVBE / (V_T ln N) of the block run of Q1
and the bank at equal currents, and it scales every V_T ln of a current ratio. With n = 1 the legs'
current came out 1% low at 100 C, and the model's VREF(100 C) / VREF(27 C) 650 ppm below the
transistors' at tt (model bench). The textbook VBE(T) holds at a current proportional to T, and IQ0
also carries R1's own TC, hence the last term of VBE(T). n(T) and the amplifier's offset Vos(T),
which at ff, 125 C drifts faster than a low-order fit follows, are their block runs' values at each
bench temperature, linear between. g_out is M3's output conductance over its current, through its
cascode: VB swings from 0.81 to 0.48 V with temperature while TOP stays near 0.65 V.

The trim switches' drain and source junctions leak to VSS, which at 100 C and above takes current
out of the string. i_m is what leaves tap m: its own fine switch's source, an eighth of its group
bus (eight fine drains and a coarse source) for a group that is off, and at the selected tap k the
bus and the eight coarse drains on VREF, which reach VSS through the closed switches.

A threshold mismatch between mirror units gives a current error gm/ID dVth, and gm/ID falls as the
temperature rises, so the mirrors' errors scale as eps(T) = eps (T0 / T)^m_tc (T in kelvin;
m_tc = 1 in weak inversion, fitted by `make yield` from its block runs). The kit ties each PNP's
XTI mismatch to its IS mismatch and gives it a beta mismatch of its own, so a PNP's VBE error has a
part of its own in V_T ln(T/T0), eps_tc, drawn with eps (dV above). Every resistor is made of units of its geometry, and each unit of a head
(contacts and ends, with their own temperature coefficient) and a body per um of length:

    R_unit(T) = H0 (1 + h1 dT + h2 dT^2) + L B0 (1 + b1 dT + b2 dT^2),   dT = T - 27 C

R3a is the TC ladder, two legs in parallel from VA to E3 whose taps reach E3 through native nMOS
switches. TC code s = 8c + f (0..63, 32 for a blank part) selects in the main leg its base, S1..Sc
and switch TM(c), and in the fine leg its base, P1..Pf, the tree's three levels, G1..Gc and switch
TG(c); a higher s raises R3a, which raises the slope. Every segment is a unit of its own with its
head. The switches' on-resistances are their block runs at the corner (gate at VDD, source at VA),
and their junctions leak to VSS: j_A and j_E3 are what the ladder's nodes draw from VA and from
E3, each node's leakage split between the ends of its leg by where it sits on the leg's path. An
off switch's channel (3 nS for the widest at tt, 125 C in the model bench's block run, with about
1 mV across it) is left out.

The model's own constants are counts and geometries (below); everything else is a parameter set
(Params) that the model's command bench fits to block runs at the corner (model/model_bench.py), or
that a test types in. R_base / Ru = 362.2 is not a constant here: it follows from the units at
tt, 27 C, and moves with the corner.

The trim search is emulated as the logic runs it (rtl/pt_trim_ctrl.sv): bit 5 down to bit 0, each
trial code k compared as VREF(k) + V_cos + noise > VTST, which clears the bit under test.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, asdict, replace
from pathlib import Path

import numpy as np

# ---- physical constants
K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C
T0_C = 27.0             # the trim temperature and the fits' reference, C
KELVIN = 273.15

# ---- the circuit's counts and geometries (cells/pt_core.spice, cells/pt_trim.spice), typed here
Q1_UNITS = 2            # pnp_05v5 units on VA
Q2_UNITS = 16           # the Q2 bank on QE
Q3_UNITS = 7            # Q3 on E3
N_Q2 = Q2_UNITS / Q1_UNITS      # emitter-area ratio N = 8
N_Q3 = Q3_UNITS / Q1_UNITS      # Q3's reference current over IQ0, 3.5
R1_UNITS, R1_L = 1, 152.1       # res_high_po_1p41 units (um)
R2_UNITS, R2_L = 10, 112.8      # R2a and R2b each
R3_UNITS, R3_L = 2, 70.0        # R3b
BASE_UNITS, BASE_L = 8, 71.78   # R_base
RU_L = 5.27                     # Ru: one res_high_po_5p73 unit a step
MIRROR_W = 16.0         # core mirror unit: pfet_01v8_lvt W=16 L=8
M2_UNITS = 4            # M2, and M1 ...
M3_UNITS = 4            # ... and M3, the output branch
M4Q_UNITS, M4Q_W = 5, 16.8      # Q3's copy
M4Q_RATIO = M4Q_UNITS * M4Q_W / (M2_UNITS * MIRROR_W)   # 1.3125
BITS = 6
CODES = 2 ** BITS       # 64 codes, 0..63
TC_BLANK = 32           # TC code of a blank part
GROUPS = 8              # group buses of the trim tree, eight taps each
FINE_SWITCH = {"W": 0.7, "L": 0.5, "area": 0.203, "perimeter": 1.98}     # nfet_01v8, tap onto bus
COARSE_SWITCH = {"W": 1.5, "L": 0.5, "area": 0.435, "perimeter": 3.58}   # nfet_01v8, bus onto VREF
VREF_TARGET = 0.600     # V
VTST = 0.6008           # the tester's forced level: 0.600 V + 1/2 LSB
WIDTHS = {"w1p41": 1.41, "w5p73": 5.73}
TC_TEMPS = (-40, -15, 10, 27, 50, 75, 100, 125)    # the trim deck's and the block runs' points

# ---- R3A, THE TC LADDER (cells/pt_core.spice, TC LADDER)
# Two legs in parallel from VA to E3, every element its own res_high_po_1p41 unit. TC code
# s = 8c + f: the main leg is R_mb, S1..Sc and switch TM(c); the fine leg R_fb, P1..Pf, the tree's
# three levels from TF(f) to TG0, G1..Gc and switch TG(c).
R3A_MAIN_UNITS, R3A_MAIN_L = 2, 85.74       # R_mb, VA to TM0
R3A_FINE_UNITS, R3A_FINE_L = 4, 115.97      # R_fb, VA to TF0
R3A_S = (4.68, 4.9, 5.12, 5.36, 5.6, 5.86, 6.13)    # main string, TM0 to TM7
R3A_G = (5.8, 5.9, 6.0, 6.1, 6.2, 6.31, 6.42)       # fine leg's coarse string, TG0 to TG7
R3A_P = (5.03, 5.17, 5.31, 5.46, 5.61, 5.76, 5.92)  # fine string, TF0 to TF7
TC_FINE = 8             # fine codes a coarse group
TREE_LEVELS = 3
SWITCH_MAIN = {"W": 40, "L": 0.7, "area": 11.6, "perimeter": 80.58}    # nfet_03v3_nvt, TM(c) onto E3
SWITCH_GROUP = {"W": 20, "L": 0.7, "area": 5.8, "perimeter": 40.58}    # TG(c) onto E3
SWITCH_TREE = {"W": 30, "L": 0.7, "area": 8.7, "perimeter": 60.58}     # a level of the fine tree
TC_SWITCHES = {"main": SWITCH_MAIN, "group": SWITCH_GROUP, "tree": SWITCH_TREE}


def vt(temp_c):
    """Thermal voltage kT/q at temp_c (C)."""
    return K_B * (np.asarray(temp_c, dtype=float) + KELVIN) / Q_E


def vbe_fit(temp_c, vbe0, vg0, eta):
    """VBE(T) = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0), at the fit's reference current."""
    tk, t0k = np.asarray(temp_c, dtype=float) + KELVIN, T0_C + KELVIN
    return vg0 - (vg0 - vbe0) * tk / t0k - (eta - 1) * vt(temp_c) * np.log(tk / t0k)


@dataclass
class Resistor:
    """One kit resistor width: head (ohm a unit) and body (ohm per um of length), each with tc1, tc2."""
    head: float
    head_tc1: float
    head_tc2: float
    body_per_um: float
    body_tc1: float
    body_tc2: float

    def unit(self, length_um, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T0_C
        head = self.head * (1 + self.head_tc1 * dt + self.head_tc2 * dt * dt)
        body = self.body_per_um * length_um * (1 + self.body_tc1 * dt + self.body_tc2 * dt * dt)
        return head + body

    def body(self, length_um, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T0_C
        return self.body_per_um * length_um * (1 + self.body_tc1 * dt + self.body_tc2 * dt * dt)


def measured(temp_c, values, log=False):
    """A block run's values at TC_TEMPS, linear in temperature between them (in log for leakage)."""
    values = np.asarray(values, dtype=float)
    if log:
        return np.exp(np.interp(temp_c, TC_TEMPS, np.log(values)))
    return np.interp(temp_c, TC_TEMPS, values)


@dataclass
class Core:
    """The core's solution at one temperature: currents (A) and node voltages (V)."""
    i: float               # one mirror branch (M2)
    iq1: float
    iq2: float
    iq3: float
    va: float
    vb: float
    ve3: float
    leg_a: float           # R3a, VA to E3
    leg_b: float           # R3b, VB to E3


@dataclass
class Params:
    """One parameter set: the block values at one corner (or typed in by a test)."""
    name: str
    vbe0: float            # Q1's VBE at 27 C at its in-circuit current (V)
    vg0: float             # extrapolated bandgap of the VBE fit (V)
    eta: float             # the fit's curvature exponent
    n_dvbe: float          # the PNPs' emission coefficient n at 27 C: dVBE / (V_T ln N) at equal currents
    w1p41: Resistor
    w5p73: Resistor
    n_drift: list | None = None    # n(T) / n(27 C) - 1 at TC_TEMPS from the block run
    vos0: float = 0.0      # amplifier offset VB - VA at 27 C (V)
    vos_tc: float = 0.0    # its slope (V/K), for a set without vos_drift
    vos_drift: list | None = None  # Vos(T) - Vos(27 C) at TC_TEMPS from the block run (V)
    g_out: float = 0.0     # M3's output conductance over its current at 27 C (1/V)
    g_out_tc: float = 0.0  # its slope (1/V/K)
    leak_fine: list | None = None    # one fine switch junction's leakage at TC_TEMPS (A)
    leak_coarse: list | None = None  # one coarse switch junction's
    tc_ron_main: list | None = None     # a TM switch's on-resistance at TC_TEMPS (ohm)
    tc_ron_group: list | None = None    # a TG switch's
    tc_ron_tree: list | None = None     # one level of the fine tree's
    tc_leak_main: list | None = None    # one junction of a TM switch at TC_TEMPS (A)
    tc_leak_group: list | None = None   # of a TG switch
    tc_leak_tree: list | None = None    # of a tree switch
    vcos: float = 0.0      # comparator offset, input-referred, added to VREF (V)
    noise_vrms: float = 0.0    # noise at a decision, rms (V)
    noise_freq: list | None = None     # VREF's noise spectrum from .noise: frequencies (Hz) ...
    noise_density: list | None = None  # ... and densities (V/rtHz)
    eps_m3: float = 0.0    # M3 / M2 current error (mismatch)
    eps_m2: float = 0.0    # M2 / M1 current error
    eps_m4q: float = 0.0   # M4Q / (m4q M2) current error
    eps_q: float = 0.0     # Q2 bank's saturation current error against N units
    eps_q1: float = 0.0    # Q1's saturation current error
    eps_q3: float = 0.0    # Q3's
    eps_q_tc: float = 0.0  # the bank's VBE error in V_T ln(T/T0)
    eps_q1_tc: float = 0.0     # Q1's
    eps_q3_tc: float = 0.0     # Q3's
    eps_r1: float = 0.0    # R1 error against its geometry
    eps_r2: float = 0.0    # R2b error
    eps_r2a: float = 0.0   # R2a error
    eps_r3a: float = 0.0   # R3a error
    eps_r3b: float = 0.0   # R3b error
    eps_base: float = 0.0  # R_base error
    eps_ru: float = 0.0    # error of the Ru units, all together (R_base / Ru)
    m_tc: float = 1.0      # temperature exponent of the mirrors' errors
    q3_vbe0: float | None = None   # Q3's VBE at 27 C at N_Q3 IQ0 (V); a set without Q3 takes Q1's fit
    q3_vg0: float | None = None
    q3_eta: float | None = None
    source: str = ""       # where the values come from

    # ---- the circuit's quantities
    def r1(self, t):
        return R1_UNITS * self.w1p41.unit(R1_L, t) * (1 + self.eps_r1)

    def r2(self, t):
        return R2_UNITS * self.w1p41.unit(R2_L, t) * (1 + self.eps_r2)

    def r2a(self, t):
        return R2_UNITS * self.w1p41.unit(R2_L, t) * (1 + self.eps_r2a)

    def tc_switch(self, name, t, kind="ron"):
        """A TC switch's on-resistance (kind "ron") or one junction's leakage ("leak") at t."""
        values = getattr(self, f"tc_{kind}_{name}")
        if values is None:
            return 0.0
        return measured(t, values, log=(kind == "leak"))

    def ladder_strings(self, t):
        """R3a's units at t: the two bases, and the main, fine and group strings' resistances
        from their first tap to each tap (arrays of eight, the first 0)."""
        unit = lambda length: float(self.w1p41.unit(length, t))  # noqa: E731
        tapped = lambda lengths: np.cumsum([0.0] + [unit(x) for x in lengths])  # noqa: E731
        return (R3A_MAIN_UNITS * unit(R3A_MAIN_L), tapped(R3A_S),
                R3A_FINE_UNITS * unit(R3A_FINE_L), tapped(R3A_P), tapped(R3A_G))

    def r3a_legs(self, t, s=TC_BLANK):
        """The main and the fine leg from VA to E3 at TC code s, switches included (ohm)."""
        c, f = np.divmod(np.asarray(s, dtype=int), TC_FINE)
        base_main, main, base_fine, fine, group = self.ladder_strings(t)
        main_leg = base_main + main[c] + self.tc_switch("main", t)
        fine_leg = (base_fine + fine[f] + TREE_LEVELS * self.tc_switch("tree", t) + group[c]
                    + self.tc_switch("group", t))
        return main_leg, fine_leg

    def r3a(self, t, s=TC_BLANK):
        """R3a at TC code s: the two legs in parallel."""
        main_leg, fine_leg = self.r3a_legs(t, s)
        return main_leg * fine_leg / (main_leg + fine_leg) * (1 + self.eps_r3a)

    def ladder_leakage(self, t, s=TC_BLANK):
        """(from VA, from E3): the TC switches' junction leakage at code s (A). A node on a leg's
        path at r ohm from VA takes r / R_leg of its leakage from E3 and the rest from VA; a string
        end beyond the selected tap, or a tree node behind an on switch, leaks at the node it hangs
        on; E3 also feeds the sixteen coarse drains."""
        if any(getattr(self, f"tc_leak_{name}") is None for name in TC_SWITCHES):
            return 0.0, 0.0
        leak_main, leak_group, leak_tree = (self.tc_switch(name, t, "leak") for name in TC_SWITCHES)
        ron_tree = self.tc_switch("tree", t)
        c, f = np.divmod(np.asarray(s, dtype=int), TC_FINE)
        base_main, main, base_fine, fine, group = self.ladder_strings(t)
        main_leg, fine_leg = self.r3a_legs(t, s)
        tf = lambda j: base_fine + fine[np.minimum(j, f)]  # noqa: E731
        root = tf(f) + TREE_LEVELS * ron_tree

        # (leakage, position, leg) of every node
        sinks = [(leak_main, base_main + main[np.minimum(j, c)], main_leg) for j in range(TC_FINE)]
        sinks += [(leak_tree, tf(j), fine_leg) for j in range(TC_FINE)]
        f0, f1 = f & 1, (f >> 1) & 1
        for k in range(TC_FINE // 2):      # FA(k): two level-1 drains, a level-2 source
            sinks.append((3 * leak_tree, np.where(k == f >> 1, tf(f) + ron_tree, tf(2 * k + f0)),
                          fine_leg))
        for j in range(TC_FINE // 4):      # FB(j): two level-2 drains, a level-3 source
            sinks.append((3 * leak_tree,
                          np.where(j == f >> 2, tf(f) + 2 * ron_tree, tf(4 * j + 2 * f1 + f0)),
                          fine_leg))
        sinks.append((2 * leak_tree + leak_group, root, fine_leg))
        sinks += [(leak_group, root + group[np.minimum(j, c)], fine_leg) for j in range(1, TC_FINE)]

        from_e3 = sum(i * r / leg for i, r, leg in sinks)
        from_va = sum(i for i, _, _ in sinks) - from_e3
        return from_va, from_e3 + TC_FINE * (leak_main + leak_group)

    def r3b(self, t):
        return R3_UNITS * self.w1p41.unit(R3_L, t) * (1 + self.eps_r3b)

    def r_base(self, t):
        return BASE_UNITS * self.w1p41.unit(BASE_L, t) * (1 + self.eps_base)

    def ru(self, t):
        return self.w5p73.unit(RU_L, t) * (1 + self.eps_ru)

    def r1_drift(self, t):
        """n V_T ln(R1(T) / R1(T0)): what R1's own TC takes from a VBE at V_T ln N / R1(T)."""
        r1 = self.w1p41.unit(R1_L, t) / self.w1p41.unit(R1_L, T0_C)
        return self.n(t) * vt(t) * np.log(r1)

    def vbe(self, t):
        return vbe_fit(t, self.vbe0, self.vg0, self.eta) - self.r1_drift(t)

    def vbe3(self, t):
        own = (self.q3_vbe0, self.q3_vg0, self.q3_eta)
        return self.vbe(t) if None in own else vbe_fit(t, *own) - self.r1_drift(t)

    def n(self, t):
        if self.n_drift is None:
            return self.n_dvbe + 0.0 * np.asarray(t, dtype=float)
        return self.n_dvbe * (1 + measured(t, self.n_drift))

    def pnp_error(self, t, eps, eps_tc):
        """dV: a PNP's VBE error (V, positive for a lower VBE) for its errors eps and eps_tc."""
        tk = np.asarray(t, dtype=float) + KELVIN
        return vt(t) * (np.log(1 + eps) + eps_tc * np.log(tk / (T0_C + KELVIN)))

    def dvbe(self, t):
        return (self.n(t) * vt(t) * math.log(N_Q2)
                + self.pnp_error(t, self.eps_q, self.eps_q_tc)
                - self.pnp_error(t, self.eps_q1, self.eps_q1_tc))

    def vos(self, t):
        if self.vos_drift is None:
            return self.vos0 + self.vos_tc * (np.asarray(t, dtype=float) - T0_C)
        return self.vos0 + measured(t, self.vos_drift)

    def solve(self, t, s=TC_BLANK, iterations=60):
        """The core's nodes at t (C) and TC code s, from the node equations above: a Core."""
        vtt, r1, r2a, r2b, vos = vt(t), self.r1(t), self.r2a(t), self.r2(t), self.vos(t)
        r3a, r3b = self.r3a(t, s), self.r3b(t)
        vbe, vbe3, dvbe, nvt = self.vbe(t), self.vbe3(t), self.dvbe(t), self.n(t) * vtt
        m2 = 1 + self.eps_m2 * self.mirror_scale(t)
        m4q = M4Q_RATIO * (1 + self.eps_m4q * self.mirror_scale(t))
        iq0 = vtt * math.log(N_Q2) / r1
        leak_va, leak_e3 = self.ladder_leakage(t, s)

        # start from the core without legs or mismatch
        i = (dvbe + vos) / r1 + (vbe + vos) / r2b
        iq1, iq2 = iq0 + vos / r2b, iq0
        ve3 = vbe3 + nvt * np.log(m4q * i / (N_Q3 * iq0))

        for _ in range(iterations):
            va = vbe + nvt * np.log(iq1 / iq0) - self.pnp_error(t, self.eps_q1, self.eps_q1_tc)
            vb = va + vos
            leg_a, leg_b = (va - ve3) / r3a, (vb - ve3) / r3b
            iq2 = (dvbe + nvt * np.log(iq1 / iq2) + vos) / r1
            i = iq2 + vb / r2b + leg_b
            iq3 = m4q * i + leg_a + leg_b - leak_e3
            ve3 = (vbe3 + nvt * np.log(iq3 / (N_Q3 * iq0))
                   - self.pnp_error(t, self.eps_q3, self.eps_q3_tc))
            iq1 = i / m2 - va / r2a - leg_a - leak_va
        return Core(i, iq1, iq2, iq3, va, vb, ve3, leg_a, leg_b)

    def i_branch(self, t, s=TC_BLANK):
        """Branch current I (M2)."""
        return self.solve(t, s).i

    def mirror_scale(self, t):
        return ((T0_C + KELVIN) / (np.asarray(t, dtype=float) + KELVIN)) ** self.m_tc

    def i_out(self, t, s=TC_BLANK):
        """M3's current into TOP: its drain sits at TOP = I_out R(63) while M2's is at VB."""
        core = self.solve(t, s)
        m3_i = core.i * M3_UNITS / M2_UNITS * (1 + self.eps_m3 * self.mirror_scale(t))
        g = self.g_out + self.g_out_tc * (np.asarray(t, dtype=float) - T0_C)
        return m3_i * (1 + g * core.vb) / (1 + g * m3_i * self.r_tap(t, CODES - 1))

    def r_tap(self, t, k):
        return self.r_base(t) + np.asarray(k, dtype=float) * self.ru(t)

    def leakage_drop(self, t, k):
        """sum_m i_m R(min(m, k)): what the switches' junction leakage takes from VREF at code k."""
        if self.leak_fine is None or self.leak_coarse is None:
            return 0.0
        fine, coarse = measured(t, self.leak_fine, log=True), measured(t, self.leak_coarse, log=True)
        k = np.asarray(k, dtype=float)
        rb, ru = self.r_base(t), self.ru(t)
        below = k * rb + ru * k * (k - 1) / 2            # sum of R(m) over taps m < k
        every = below + (CODES - k) * self.r_tap(t, k)    # sum of R(min(m, k)) over all 64 taps
        first = np.floor(k / (CODES // GROUPS)) * (CODES // GROUPS)
        group = ((k - first) * rb + ru * (k - 1 + first) * (k - first) / 2
                 + (first + CODES // GROUPS - k) * self.r_tap(t, k))
        bus = GROUPS * fine + coarse
        return (fine * every + (bus / (CODES // GROUPS)) * (every - group)
                + (bus + GROUPS * coarse) * self.r_tap(t, k))

    def vref(self, t, k, s=TC_BLANK):
        """VREF at temperature t (C), trim code k (0..63; 31.5 is the untrimmed mid-code) and TC
        code s."""
        return self.i_out(t, s) * self.r_tap(t, k) - self.leakage_drop(t, k)

    def base_over_ru(self, t=T0_C):
        return self.r_base(t) / self.ru(t)

    # ---- file form: a TOML parameter set
    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise ValueError(f"{path}: cannot read a parameter set: {err}") from err
        try:
            res = {w: Resistor(**data.pop(w)) for w in WIDTHS}
            return cls(**data, **res)
        except TypeError as err:
            raise ValueError(f"{path}: not a parameter set: {err}") from err

    def dumps(self, header=""):
        lines = [f"# {line}" if line else "#" for line in header.splitlines()]
        d = asdict(self)
        res = {w: d.pop(w) for w in WIDTHS}
        for key, val in d.items():
            if val is None:
                continue
            if isinstance(val, str):
                lines.append(f'{key} = "{val}"')
            elif isinstance(val, (list, tuple)):
                lines.append(f"{key} = [{', '.join(repr(float(v)) for v in val)}]")
            else:
                lines.append(f"{key} = {float(val)!r}")
        for w, vals in res.items():
            lines.append(f"\n[{w}]")
            lines += [f"{key} = {float(val)!r}" for key, val in vals.items()]
        return "\n".join(lines) + "\n"


def sar(vref_of_code, vtst=VTST, vcos=0.0, noise=None):
    """The trim search as pt_trim_ctrl runs it: returns the code.

    vref_of_code: VREF for codes 0..63 (array, or array of shape (64, n) for n parts).
    noise: noise at each of the six decisions, shape (6,) or (6, n), frozen into the decisions.
    """
    table = np.asarray(vref_of_code, dtype=float)
    shape = table.shape[1:]
    code = np.zeros(shape, dtype=int)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        v = np.take_along_axis(table, trial[np.newaxis, ...], axis=0)[0] if shape else table[trial]
        n = 0.0 if noise is None else np.asarray(noise)[step]
        above = v + vcos + n > vtst            # cmp_out = 1: VREF above VTST clears the bit
        code = np.where(above, code, trial)
    return code


def table(p, t=T0_C, s=TC_BLANK):
    """VREF(k) for k = 0..63 at temperature t: shape (64,), or (64, n) for a set of n parts."""
    k = np.arange(CODES)
    if np.ndim(p.vref(t, 0, s)):
        k = k[:, np.newaxis]
    return p.vref(t, k, s)


def trim(p, noise=None):
    """Code found by the emulated search at 27 C with the set's comparator offset."""
    return int(sar(table(p), vcos=p.vcos, noise=noise))


def untrimmed(p):
    """VREF(31.5) at 27 C: the untrimmed reference."""
    return float(p.vref(T0_C, 31.5))


def tc_box(p, code, temps=TC_TEMPS, s=TC_BLANK):
    """Box-method TC at fused codes over temps (ppm/C): (max - min) / (VREF(27 C) (Tmax - Tmin))."""
    v = np.array([p.vref(t, code, s) for t in temps])
    v27 = p.vref(T0_C, code, s)
    tc = 1e6 * (np.max(v, axis=0) - np.min(v, axis=0)) / (v27 * (max(temps) - min(temps)))
    return float(tc) if np.ndim(tc) == 0 else tc


# ---- the two-temperature trim
T2_C = 100.0            # the second insertion's temperature
CLOCK_HZ = 50e3         # the trim clock: one comparator strobe a period
VOTES = 15              # strobes a decision in compare and TC modes
VTST_LOW, VTST_HIGH, VTST_BITS = 0.592, 0.608, 10   # the tester's search of VTST in compare mode
NOISE_BAND = (10.0, 100e3)      # the .noise estimate's band (Hz)


def band_noise(p, f_low, f_high, points=400):
    """rms of VREF's noise from f_low to f_high (V): the set's spectrum integrated, log-log
    interpolated between its points; 0 for a set without one."""
    if p.noise_freq is None or p.noise_density is None:
        return 0.0
    freq = np.geomspace(f_low, f_high, points)
    psd = np.exp(np.interp(np.log(freq), np.log(p.noise_freq), 2 * np.log(p.noise_density)))
    return float(np.sqrt(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(freq))))


def noise_split(p, votes):
    """(slow, fast) rms of the noise for decisions of `votes` strobes, one a clock. Slow is the
    part below the vote window, which holds still through a decision and is frozen into it whole;
    fast is each strobe's own, which the majority averages. Together they are the set's noise_vrms
    over NOISE_BAND; a set without a spectrum has it all slow, as a single strobe sees it."""
    whole = band_noise(p, *NOISE_BAND)
    if not whole > 0:
        return p.noise_vrms, 0.0
    window_hz = min(CLOCK_HZ / votes, NOISE_BAND[1])
    scale = p.noise_vrms / whole
    return (scale * band_noise(p, NOISE_BAND[0], window_hz),
            scale * band_noise(p, window_hz, NOISE_BAND[1]))


def decide(v, vtst, vcos, slow, fast, votes, rng):
    """One decision of compare or TC mode: True (VREF above VTST) by majority of `votes` strobes,
    each of VREF + V_cos + the decision's slow noise + the strobe's own fast noise against VTST."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be odd and positive, not {votes}")
    shape = np.broadcast(v, vtst, vcos).shape
    level = v + vcos + slow * rng.standard_normal(shape) - vtst
    strobes = level + fast * rng.standard_normal((votes,) + shape) > 0
    return 2 * strobes.sum(axis=0) > votes


def tester_search(vref, vcos, slow, fast, votes, rng):
    """The tester's search of VTST against the compare mode's decisions (rtl/pt_search.sv, 10 steps
    over VTST_LOW to VTST_HIGH): (V27, failed). VTST drives INN, so the search takes each decision
    inverted; the result is the final bin's centre, and a code at either end is a failed search."""
    lsb = (VTST_HIGH - VTST_LOW) / 2 ** VTST_BITS
    code = np.zeros(np.broadcast(vref, vcos).shape, dtype=int)
    for bit in range(VTST_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        vtst_above = ~decide(vref, VTST_LOW + trial * lsb, vcos, slow, fast, votes, rng)
        code = np.where(vtst_above, code, trial)
    failed = (code == 0) | (code == 2 ** VTST_BITS - 1)
    return VTST_LOW + code * lsb + lsb / 2, failed


def tc_search(vref_of_s, vtst, vcos, slow, fast, votes, rng):
    """The TC search (mode 2): six bits, each by majority of `votes` strobes. vref_of_s(s) gives
    VREF at T2 for trial codes s; s raises VREF at T2 > 27 C, so a decision of 1 clears the bit."""
    s = np.zeros(np.broadcast(vtst, vcos).shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = s | (1 << bit)
        above = decide(vref_of_s(trial), vtst, vcos, slow, fast, votes, rng)
        s = np.where(above, s, trial)
    return s


def datasheet_constants(p, t2=T2_C):
    """b = VREF(T2) / VREF(27 C) - 1 and half a TC step at T2 (V), of the set trimmed by the
    emulated search (no offset, no noise) at TC code 32: the tester's constants."""
    code = trim(p)
    b = float(p.vref(t2, code) / p.vref(T0_C, code)) - 1
    step = float(p.vref(t2, code, CODES - 1) - p.vref(t2, code, 0)) / (CODES - 1)
    return b, step / 2


def two_temperature_trim(parts, noise, vcos27, vcos2, b, half_step, rng, t2=T2_C, votes=VOTES):
    """Both insertions for each part: the magnitude search at 27 C (its six decisions' frozen
    noise given), compare mode and the tester's search of VTST (V27), then at t2 the TC search
    against VTST = V27 (1 + b) + half_step. Returns (trim codes, TC codes, V27, failed searches)."""
    slow, fast = noise_split(parts, votes)
    codes = sar(table(parts), vcos=vcos27, noise=noise)
    v27, failed = tester_search(parts.vref(T0_C, codes), vcos27, slow, fast, votes, rng)
    s = tc_search(lambda trial: parts.vref(t2, codes, trial), v27 * (1 + b) + half_step, vcos2,
                  slow, fast, votes, rng)
    return codes, s, v27, failed


def judge(parts, codes, s, failed=False, temps=TC_TEMPS):
    """Box TC (ppm/C), worst |VREF - 0.600| over temps (%), and VREF(27 C)'s shift by the TC code
    (%), of parts at their fused codes; a part whose search failed gets an infinite TC and error."""
    v = np.array([parts.vref(t, codes, s) for t in temps])
    v27 = parts.vref(T0_C, codes, s)
    tc = 1e6 * (v.max(axis=0) - v.min(axis=0)) / (v27 * (max(temps) - min(temps)))
    over_t = 100 * np.max(np.abs(v - VREF_TARGET), axis=0) / VREF_TARGET
    shift = 100 * (v27 / parts.vref(T0_C, codes) - 1)
    return np.where(failed, np.inf, tc), np.where(failed, np.inf, over_t), shift


# ---- trimmed yield: mismatch drawn from the blocks' sigmas
SIGMA_KEYS = ("eps_r1", "eps_r2", "eps_r2a", "eps_r3a", "eps_r3b", "eps_base", "eps_ru", "eps_q",
              "eps_q1", "eps_q3", "eps_m2", "eps_m3", "eps_m4q", "vos0", "vcos")


def draw(p, sigma, n, seed, vcos_mean=0.0, pairs=None):
    """n parts of the set p with mismatch: each key of sigma (SIGMA_KEYS) a normal draw about p's
    own value (vcos about vcos_mean, the comparator's mean offset under mismatch), each pair of
    keys in pairs ({(key, key): 2 x 2 covariance}) drawn together, and the .noise estimate frozen
    into each part's six decisions. Returns (parts, noise of shape (6, n))."""
    rng = np.random.default_rng(seed)
    fields = {}
    for key in SIGMA_KEYS:
        centre = vcos_mean if key == "vcos" else getattr(p, key)
        fields[key] = centre + sigma.get(key, 0.0) * rng.standard_normal(n)
    for keys, cov in (pairs or {}).items():
        both = rng.multivariate_normal(np.zeros(2), cov, size=n)
        for j, key in enumerate(keys):
            fields[key] = getattr(p, key) + both[:, j]
    if "m_tc" in sigma:
        fields["m_tc"] = sigma["m_tc"]
    noise = p.noise_vrms * rng.standard_normal((BITS, n))
    return replace(p, **fields), noise


def trimmed_yield(parts, noise, limits_pct=(1.5, 0.75), temps=TC_TEMPS):
    """Trim each part at 27 C (its own offset and frozen noise) and judge it: fraction within each
    limit at 27 C, and over temps; the codes, errors and TCs."""
    codes = sar(table(parts), vcos=parts.vcos, noise=noise)
    v27 = parts.vref(T0_C, codes)
    err = 100 * (v27 - VREF_TARGET) / VREF_TARGET
    over_t = np.max(np.abs([100 * (parts.vref(t, codes) - VREF_TARGET) / VREF_TARGET
                            for t in temps]), axis=0)
    out = {"codes": codes, "err_pct": err, "err_over_t_pct": over_t,
           "tc_ppm": tc_box(parts, codes, temps)}
    for lim in limits_pct:
        out[f"yield_{lim}"] = float(np.mean(np.abs(err) <= lim))
        out[f"yield_over_t_{lim}"] = float(np.mean(over_t <= lim))
    return out


def worst(figures):
    """The lowest of {name: figure}: (name, figure). Ties go to the first listed."""
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    tb = sub.add_parser("table", help="print 'k vref_v' for k = 0..63 from a parameter set")
    tb.add_argument("params")
    tb.add_argument("--temp", type=float, default=T0_C)
    sm = sub.add_parser("summary", help="code, untrimmed and trimmed VREF, TC of a parameter set")
    sm.add_argument("params")
    args = ap.parse_args(argv)
    try:
        p = Params.load(args.params)
    except ValueError as err:
        print(f"peltrim_model: {err}", file=sys.stderr)
        return 2
    if args.cmd == "table":
        for k, v in enumerate(table(p, args.temp)):
            print(f"{k} {v:.7f}")
    else:
        code = trim(p)
        print(f"code = {code}")
        print(f"vref_untrimmed_v = {untrimmed(p):.6f}")
        print(f"vref_v = {float(p.vref(T0_C, code)):.6f}")
        print(f"base_over_ru = {p.base_over_ru():.2f}")
        print(f"tc_ppm = {tc_box(p, code):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
