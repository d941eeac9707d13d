"""Peltrim's model: VREF against temperature, trim code, comparator offset and noise.

Equations, one line for each node of the core:

    VREF(T, k)  = m3 I (R_base(T) + k Ru(T))                                   output, M3
    I / (1 + eps_m2) = IQ1 + VA / R2a + (VA - VE3) / R3a                       branch A, M1 into VA
    I           = IQ2 + VB / R2b + (VB - VE3) / R3b,   VB = VA + Vos           branch B, M2 into VB
    IQ3         = m4q I + (VA - VE3) / R3a + (VB - VE3) / R3b                  E3, M4Q into Q3
    VA          = VBE(T) + V_T ln(IQ1 / IQ0) - V_T ln(1 + eps_q1),   IQ0 = V_T ln N / R1(T)
    IQ2 R1      = dVBE(T) + V_T ln(IQ1 / IQ2) + Vos                            R1 into the bank
    VE3         = VBE3(T) + V_T ln(IQ3 / (n3 IQ0)),   n3 = Q3 units / Q1 units
    dVBE(T)     = n_dvbe V_T ln N + V_T ln((1 + eps_q) / (1 + eps_q1))
    VBE(T)      = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0)

I is one mirror branch's current, m3 the output mirror's ratio (times 1 + eps_m3), m4q the ratio of
Q3's copy to a branch, Vos = VB - VA the amplifier's offset. VBE is Q1's fit at its in-circuit
current IQ0 and dVBE the difference between Q1 and the bank of N times its area at the same
current. VBE3 is Q3's own fit (its own V_BE0, V_G0 and eta) at n3 IQ0, which is Q1's current
density. The copy puts Q3 at that density at 27 C, so the legs carry no current there and
elsewhere about V_T ln(n3 IQ1 / IQ3) / R3 each, the curvature term. The nodes are solved together
by fixed-point iteration from the solution without legs and mismatch.

A threshold mismatch between mirror units gives a current error gm/ID dVth, and gm/ID falls as the
temperature rises, so the mirrors' errors scale as eps(T) = eps (T0 / T)^m_tc (T in kelvin;
m_tc = 1 in weak inversion, fitted by `make yield` from its block runs). Every resistor is made of
units of its geometry, and each unit of a head (contacts and ends, with their own temperature
coefficient) and a body per um of length:

    R_unit(T) = H0 (1 + h1 dT + h2 dT^2) + L B0 (1 + b1 dT + b2 dT^2),   dT = T - 27 C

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
R3_UNITS, R3_L = 2, 70.0        # R3a and R3b each
BASE_UNITS, BASE_L = 8, 71.78   # R_base
RU_L = 5.27                     # Ru: one res_high_po_5p73 unit a step
MIRROR_W = 16.0         # core mirror unit: pfet_01v8_lvt W=16 L=8
M2_UNITS = 4            # M2, and M1 ...
M3_UNITS = 4            # ... and M3, the output branch
M4Q_UNITS, M4Q_W = 5, 16.8      # Q3's copy
M4Q_RATIO = M4Q_UNITS * M4Q_W / (M2_UNITS * MIRROR_W)   # 1.3125
BITS = 6
CODES = 2 ** BITS       # 64 codes, 0..63
VREF_TARGET = 0.600     # V
VTST = 0.6008           # the tester's forced level: 0.600 V + 1/2 LSB
WIDTHS = {"w1p41": 1.41, "w5p73": 5.73}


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
    n_dvbe: float          # dVBE / (V_T ln N) of Q1 against the bank at the same current
    w1p41: Resistor
    w5p73: Resistor
    vos0: float = 0.0      # amplifier offset VB - VA at 27 C (V)
    vos_tc: float = 0.0    # its slope (V/K)
    vcos: float = 0.0      # comparator offset, input-referred, added to VREF (V)
    noise_vrms: float = 0.0    # noise at a decision, rms (V)
    eps_m3: float = 0.0    # M3 / M2 current error (mismatch)
    eps_m2: float = 0.0    # M2 / M1 current error
    eps_q: float = 0.0     # Q2 bank's saturation current error against N units
    eps_q1: float = 0.0    # Q1's saturation current error
    eps_r1: float = 0.0    # R1 error against its geometry
    eps_r2: float = 0.0    # R2b error
    eps_r2a: float = 0.0   # R2a error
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

    def r3(self, t):
        return R3_UNITS * self.w1p41.unit(R3_L, t)

    def r_base(self, t):
        return BASE_UNITS * self.w1p41.unit(BASE_L, t) * (1 + self.eps_base)

    def ru(self, t):
        return self.w5p73.unit(RU_L, t) * (1 + self.eps_ru)

    def vbe(self, t):
        return vbe_fit(t, self.vbe0, self.vg0, self.eta)

    def vbe3(self, t):
        own = (self.q3_vbe0, self.q3_vg0, self.q3_eta)
        return self.vbe(t) if None in own else vbe_fit(t, *own)

    def dvbe(self, t):
        return self.n_dvbe * vt(t) * math.log(N_Q2) + vt(t) * np.log((1 + self.eps_q) / (1 + self.eps_q1))

    def vos(self, t):
        return self.vos0 + self.vos_tc * (np.asarray(t, dtype=float) - T0_C)

    def solve(self, t, iterations=60):
        """The core's nodes at t (C), from the node equations above: a Core."""
        vtt, r1, r2a, r2b, r3, vos = vt(t), self.r1(t), self.r2a(t), self.r2(t), self.r3(t), self.vos(t)
        vbe, vbe3, dvbe = self.vbe(t), self.vbe3(t), self.dvbe(t)
        m2 = 1 + self.eps_m2 * self.mirror_scale(t)
        iq0 = vtt * math.log(N_Q2) / r1

        # start from the core without legs or mismatch
        i = (dvbe + vos) / r1 + (vbe + vos) / r2b
        iq1, iq2 = iq0 + vos / r2b, iq0
        ve3 = vbe3 + vtt * np.log(M4Q_RATIO * i / (N_Q3 * iq0))

        for _ in range(iterations):
            va = vbe + vtt * np.log(iq1 / iq0) - vtt * np.log(1 + self.eps_q1)
            vb = va + vos
            leg_a, leg_b = (va - ve3) / r3, (vb - ve3) / r3
            iq2 = (dvbe + vtt * np.log(iq1 / iq2) + vos) / r1
            i = iq2 + vb / r2b + leg_b
            iq3 = M4Q_RATIO * i + leg_a + leg_b
            ve3 = vbe3 + vtt * np.log(iq3 / (N_Q3 * iq0))
            iq1 = i / m2 - va / r2a - leg_a
        return Core(i, iq1, iq2, iq3, va, vb, ve3, leg_a, leg_b)

    def i_branch(self, t):
        """Branch current I (M2)."""
        return self.solve(t).i

    def mirror_scale(self, t):
        return ((T0_C + KELVIN) / (np.asarray(t, dtype=float) + KELVIN)) ** self.m_tc

    def i_out(self, t):
        return self.i_branch(t) * M3_UNITS / M2_UNITS * (1 + self.eps_m3 * self.mirror_scale(t))

    def vref(self, t, k):
        """VREF at temperature t (C) and trim code k (0..63; 31.5 is the untrimmed mid-code)."""
        return self.i_out(t) * (self.r_base(t) + np.asarray(k, dtype=float) * self.ru(t))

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
            lines.append(f'{key} = "{val}"' if isinstance(val, str) else f"{key} = {float(val)!r}")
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


def table(p, t=T0_C):
    """VREF(k) for k = 0..63 at temperature t: shape (64,), or (64, n) for a set of n parts."""
    k = np.arange(CODES)
    if np.ndim(p.vref(t, 0)):
        k = k[:, np.newaxis]
    return p.vref(t, k)


def trim(p, noise=None):
    """Code found by the emulated search at 27 C with the set's comparator offset."""
    return int(sar(table(p), vcos=p.vcos, noise=noise))


def untrimmed(p):
    """VREF(31.5) at 27 C: the untrimmed reference."""
    return float(p.vref(T0_C, 31.5))


TC_TEMPS = (-40, -15, 10, 27, 50, 75, 100, 125)


def tc_box(p, code, temps=TC_TEMPS):
    """Box-method TC at a fused code over temps (ppm/C): (max - min) / (VREF(27 C) (Tmax - Tmin))."""
    v = np.array([p.vref(t, code) for t in temps])
    v27 = p.vref(T0_C, code)
    tc = 1e6 * (np.max(v, axis=0) - np.min(v, axis=0)) / (v27 * (max(temps) - min(temps)))
    return float(tc) if np.ndim(tc) == 0 else tc


# ---- trimmed yield: mismatch drawn from the blocks' sigmas
SIGMA_KEYS = ("eps_r1", "eps_r2", "eps_r2a", "eps_base", "eps_ru", "eps_q", "eps_q1",
              "eps_m2", "eps_m3", "vos0", "vcos")


def draw(p, sigma, n, seed, vcos_mean=0.0):
    """n parts of the set p with mismatch: each key of sigma (SIGMA_KEYS) a normal draw about p's
    own value (vcos about vcos_mean, the comparator's mean offset under mismatch), and the .noise
    estimate frozen into each part's six decisions. Returns (parts, noise of shape (6, n))."""
    rng = np.random.default_rng(seed)
    fields = {}
    for key in SIGMA_KEYS:
        centre = vcos_mean if key == "vcos" else getattr(p, key)
        fields[key] = centre + sigma.get(key, 0.0) * rng.standard_normal(n)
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
