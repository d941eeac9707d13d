"""Peltrim model bench: the model's block runs at the corner, the whole circuit, and their agreement.

Prints (bench model):
  vref_err_pct       |VREF_model(T, k_tr) - VREF_tr(T)| / VREF_tr(T) in %, T the corner's temperature
  vref_diff_pct      the same, signed
  ratio_err_ppm      |ratio_model / ratio_tr - 1| in ppm, ratio = VREF(T2) / VREF(27 C) at k_tr,
                     T2 = 100 C: exactly what the TC search pins
  ratio_diff_ppm     the same, signed
  code_diff          the model's own search result (no offset, no noise) minus the transistors' code
  model_code, model_trim_err_pct   that result, and the model's trimmed error at 27 C there
  untrimmed_err_pct  (VREF_model(27 C, 31.5) - the transistors' untrimmed VREF) / the latter, in %
  tc_err_ppm         the model's TC at k_tr minus the transistors', box method, same temperatures
and the fitted values (base_over_ru, vbe0_v, eta, q3_vbe0_v, q3_eta, n_dvbe, n at -40 and 125 C,
vos_mv, g_out, the switches' leakage at 125 C, noise_uvrms) and the legs' currents at -40, 27 and
125 C. The TC ladder's figures are the model's: r3a_tc0_ohm, r3a_tc32_ohm, r3a_tc63_ohm (27 C),
ron_pct (the on switches' worst share of R3a at codes 0, 32 and 63 over the temperatures),
tc_step_ppm ((slope(63) - slope(0)) / 63 at the trim code, slope from -40 to 125 C as tc_range
takes it), tc_leak_vref125_tc*_uv (what the ladder's junction leakage moves VREF by at 125 C), and
each switch size's on-resistance at the corner's temperature, one junction's leakage and the off
channel's conductance at 125 C (the model leaves that conductance out).
Q3's block run feeds its seven units 3.5 times the PTAT current of an R1 unit, which is Q1's
current density. The comparator's offset is 0 here: the bench runs without mismatch and the
comparator is symmetric; its sigma enters `make yield`. The trim deck runs its first insertion
only (insertions = 1); the TC code is 32 in every run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from dataclasses import replace

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import peltrim_model as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPS = pm.TC_TEMPS
NGSPICE_TIMEOUT_S = 1800
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
# in-circuit currents for the resistor units: R1 carries IQ0 ~1.5 uA, R_base and Ru the output
# current ~4.1 uA. R2 and R3 are units of the same width, so their lengths need no run of their own.
RES_RUNS = [  # (name, kit device, width key, L, current)
    ("r1", "sky130_fd_pr__res_high_po_1p41", "w1p41", pm.R1_L, 1.5e-6),
    ("rbase", "sky130_fd_pr__res_high_po_1p41", "w1p41", pm.BASE_L, 4.1e-6),
    ("ru", "sky130_fd_pr__res_high_po_5p73", "w5p73", pm.RU_L, 4.1e-6),
    ("ru2", "sky130_fd_pr__res_high_po_5p73", "w5p73", 2 * pm.RU_L, 4.1e-6),
]
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
T2 = 100.0              # the second trim temperature of ratio_err_ppm
TOP_SWING = 0.1         # M3's drain held at VB -+ this for its output conductance (V)
JUNCTION_V = 0.6        # the trim switches' drains and sources, held for their leakage (V)
TC_SWITCH_DV = 1e-3     # across an on TC switch for its on-resistance (V)
TC_SWITCH = "sky130_fd_pr__nfet_03v3_nvt"


class BenchError(RuntimeError):
    pass


def inline(path, seen=()):
    """A deck of the project's with its .include $ROOT/... lines inlined and $ROOT replaced."""
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            sub = ROOT / m.group(1)
            if sub in seen:
                raise BenchError(f"{path}: include loop at {sub}")
            out.append(inline(sub, seen + (sub,)))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def header_at(header, temp_c):
    """The corner's header with its .temp replaced by temp_c (the trim runs at 27 C)."""
    lines = [ln for ln in header.splitlines() if not ln.strip().lower().startswith(".temp")]
    if len(lines) == len(header.splitlines()):
        raise BenchError("no .temp line in $SIGNOFF_HEADER")
    return "\n".join(lines + [f".temp {temp_c}"])


def run_deck(workdir, name, title, header, netlist, body):
    """Write and run one deck (title, header, cells, body) in workdir; return its log's text."""
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{title}\n{header}\n{netlist}\n{body}\n.end\n")
    log = workdir / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as err:
        raise BenchError(f"{name}: ngspice timed out after {NGSPICE_TIMEOUT_S} s") from err
    log.write_text(proc.stdout + proc.stderr)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|no such vector",
                                         text, re.I | re.M):
        raise BenchError(f"{name}: ngspice failed (exit {proc.returncode}); see {log}")
    return text


def figure(text, name, where):
    m = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not m:
        raise BenchError(f"{where}: no line '{name} = ...'")
    return float(m[-1])


def per_temp(text, name, where, count):
    """Lines 'name = v1 [v2 ...] at T C' -> {T: [v...]}, one for each temperature of TEMPS."""
    got = {}
    for m in re.finditer(rf"^{name} = (.+?) at (\S+) C\s*$", text, re.M):
        got[float(m.group(2))] = [float(v) for v in m.group(1).split()]
    missing = [t for t in TEMPS if t not in got or len(got[t]) != count]
    if missing:
        raise BenchError(f"{where}: '{name}' missing or short at {missing} C")
    return got


def rerun(workdir, name, deck, header, netlist, params=None):
    """One of the project's decks run again here at 27 C (its title line and .end dropped), each
    of params {name: (as the deck has it, as run here)} replaced in its text."""
    body = inline(ROOT / "benches" / deck).split("\n", 1)[1].rsplit(".end", 1)[0]
    for key, (old, new) in (params or {}).items():
        if body.count(old) != 1:
            raise BenchError(f"benches/{deck}: '{old}' ({key}) is not in the deck exactly once")
        body = body.replace(old, new)
    return run_deck(workdir, name, f"Peltrim model bench: benches/{deck} at 27 C",
                    header_at(header, 27), netlist, body)


# ---- 1. the whole circuit
def whole_circuit(workdir, header, netlist):
    """The trim deck's first insertion: the trim at 27 C and the fused code over temperature."""
    text = rerun(workdir, "whole", "trim.sp", header, netlist,
                 {"insertions": ("insertions = 2", "insertions = 1")})
    res = {"code": int(figure(text, "code", "whole")),
           "untrimmed": figure(text, "vref_untrimmed_v", "whole"),
           "tc": figure(text, "tc_ppm", "whole"),
           "vref": {t: v[0] for t, v in per_temp(text, "vref_tc", "whole", 1).items()},
           "op": per_temp(text, "core_op", "whole", 2)}
    if figure(text, "trim_done", "whole") != 1:
        raise BenchError("whole: the search did not finish (trim_done = 0)")
    return res


# ---- 2. block runs
def res_lines():
    lines = ["* resistor units of each geometry, each fed its in-circuit current"]
    for name, dev, _, length, cur in RES_RUNS:
        lines.append(f"i{name} 0 n{name} dc {cur}")
        lines.append(f"x{name} n{name} 0 0 {dev} L={length}")
    return lines


def pnp_lines():
    lines = [
        "* Q1 and the Q2 bank at IQ0 = V_T ln 8 / R1(T), R1 a kit unit of its geometry, and Q3 at",
        "* N_Q3 IQ0, which is Q1's current density",
        "bptat np 0 v = 8.617333262e-5*(temper+273.15)*ln(8)",
        "vsns np np2 dc 0",
        f"xr1u np2 0 0 sky130_fd_pr__res_high_po_1p41 L={pm.R1_L}",
        "fq1 0 eq1 vsns 1",
        "fq2 0 eq2 vsns 1",
        f"fq3 0 eq3 vsns {pm.N_Q3}",
    ]
    for node, units in (("eq1", pm.Q1_UNITS), ("eq2", pm.Q2_UNITS), ("eq3", pm.Q3_UNITS)):
        lines += [f"x{node}_{i} 0 0 {node} {PNP}" for i in range(units)]
    return lines


def amp_lines():
    return [
        "* the error amplifier: INN at the core's VA, INP servoed until VPG is the core's",
        "vsup vdd 0 dc {vdd}",
        "vinn inn 0 dc 0.65",
        "vtgt tgt 0 dc {vdd-0.6}",
        "einp inp inn tgt out 1000",
        "xamp vdd 0 inp inn out pt_amp",
        ".nodeset v(out)={vdd-0.6}",
    ]


def mirror_lines():
    return [
        "* the core with VPG, VA and VB held at the whole circuit's, and M3's drain (TOP) held at",
        "* VB -+ TOP_SWING: M3's output conductance through its cascode",
        "vmpg mpg 0 dc {vdd-0.6}",
        "vma ma 0 dc 0.65",
        "vmb mb 0 dc 0.65",
        "vmtop mtop 0 dc 0.65",
        "xmcore vdd 0 mpg ma mb mqe mtop tc5 tc4 tc3 tc2 tc1 tc0 pt_core",
        f".include {ROOT}/benches/include/tc_held.spice",
    ]


def junction_lines():
    lines = ["* one fine and one coarse trim switch, gate at VSS, drain and source held together:",
             "* the leakage of their two junctions"]
    for name, sw in (("fine", pm.FINE_SWITCH), ("coarse", pm.COARSE_SWITCH)):
        lines += [f"vj{name} nj{name} 0 dc {JUNCTION_V}",
                  f"xj{name} nj{name} 0 nj{name} 0 sky130_fd_pr__nfet_01v8 W={sw['W']} L={sw['L']} "
                  f"ad={sw['area']} as={sw['area']} pd={sw['perimeter']} ps={sw['perimeter']}"]
    return lines


def tc_switch_lines():
    lines = ["* one TC switch of each size on, gate at VDD, source at the core's VA and drain",
             "* TC_SWITCH_DV above it: its on-resistance; the same size off, its gate at VSS: its",
             "* channel's conductance; and one off with drain and source held together at VA: the",
             "* leakage of its two junctions"]
    for name, sw in pm.TC_SWITCHES.items():
        size = (f"W={sw['W']} L={sw['L']} ad={sw['area']} as={sw['area']} pd={sw['perimeter']} "
                f"ps={sw['perimeter']}")
        lines += [f"vs{name} ns{name} 0 dc 0.65",
                  f"vd{name} nd{name} ns{name} dc {TC_SWITCH_DV}",
                  f"xon{name} nd{name} vdd ns{name} 0 {TC_SWITCH} {size}",
                  f"vo{name} no{name} ns{name} dc {TC_SWITCH_DV}",
                  f"xoff{name} no{name} 0 ns{name} 0 {TC_SWITCH} {size}",
                  f"vl{name} nl{name} 0 dc 0.65",
                  f"xleak{name} nl{name} 0 nl{name} 0 {TC_SWITCH} {size}"]
    return lines


def control(op=None):
    """One operating point at each temperature of TEMPS; op = {T: [VA, VPG]} sets the amplifier's
    and the mirror's."""
    lines = [".control", "set num_threads=1"]
    for t in TEMPS:
        lines.append(f"option temp = {t}")
        if op is not None:
            va, vpg = op[t]
            lines += [f"alter vinn dc = {va:.6f}", f"alter vtgt dc = {vpg:.6f}",
                      f"alter vmpg dc = {vpg:.6f}", f"alter vma dc = {va:.6f}",
                      f"alter vmb dc = {va:.6f}", f"alter vmtop dc = {va - TOP_SWING:.6f}"]
            lines += [f"alter v{kind}{name} dc = {va:.6f}" for name in pm.TC_SWITCHES
                      for kind in ("s", "l")]
            lines += ["op",
                      f'echo "mirror_low_a = $&i(vmtop) at {t} C"',
                      f"alter vmtop dc = {va + TOP_SWING:.6f}"]
        lines.append("op")
        res = " ".join(f"$&v(n{name})" for name, *_ in RES_RUNS)
        lines.append(f'echo "res_v = {res} at {t} C"')
        if op is not None:
            lines += ["let dvbe_uv = 1e6*(v(eq1) - v(eq2))",
                      "let dvbe13_uv = 1e6*(v(eq1) - v(eq3))",
                      "let vos_uv = 1e6*(v(inp) - v(inn))",
                      "let leak_fine = -i(vjfine)/2",
                      "let leak_coarse = -i(vjcoarse)/2",
                      f'echo "pnp_v = $&v(eq1) $&v(eq2) $&v(eq3) $&i(vsns) at {t} C"',
                      f'echo "pnp_uv = $&dvbe_uv $&dvbe13_uv at {t} C"',
                      f'echo "amp_v = $&v(inp) $&v(inn) $&v(out) at {t} C"',
                      f'echo "amp_uv = $&vos_uv at {t} C"',
                      f'echo "mirror_high_a = $&i(vmtop) at {t} C"',
                      f'echo "leak_a = $&leak_fine $&leak_coarse at {t} C"']
            for name in pm.TC_SWITCHES:
                lines += [f"let ron_{name} = -{TC_SWITCH_DV}/i(vd{name})",
                          f"let goff_{name} = (-i(vo{name}) + i(vl{name})/2)/{TC_SWITCH_DV}",
                          f"let tcleak_{name} = -i(vl{name})/2"]
            names = list(pm.TC_SWITCHES)
            for fig in ("ron", "goff", "tcleak"):
                values = " ".join(f"$&{fig}_{name}" for name in names)
                lines.append(f'echo "tc_{fig} = {values} at {t} C"')
    return lines + [".endc"]


def blocks_body(op):
    """Deck body of the block runs; op = {T: [VA, VPG]} from the whole circuit."""
    return "\n".join(res_lines() + pnp_lines() + amp_lines() + mirror_lines() + junction_lines()
                     + tc_switch_lines() + control(op))


def resistors(workdir, header):
    """The resistor units alone (no cells): {T: [V of each RES_RUNS unit]}; used by the tests."""
    text = run_deck(workdir, "resistors", "Peltrim model: resistor units", header, "",
                    "\n".join(res_lines() + control()))
    return per_temp(text, "res_v", "resistors", len(RES_RUNS))


def blocks(workdir, header, netlist, op):
    text = run_deck(workdir, "blocks", "Peltrim model bench: block runs at the corner", header,
                    netlist, blocks_body(op))
    res = per_temp(text, "res_v", "blocks", len(RES_RUNS))
    pnp = per_temp(text, "pnp_v", "blocks", 4)
    amp = per_temp(text, "amp_v", "blocks", 3)
    for t in TEMPS:
        va, vpg = op[t]
        if abs(amp[t][2] - vpg) > 1e-3:
            raise BenchError(f"blocks: the amplifier's servo missed VPG at {t} C "
                             f"({amp[t][2]:.4f} V against {vpg:.4f} V)")
    extra = {name: per_temp(text, name, "blocks", 2) for name in ("pnp_uv", "leak_a")}
    for fig in ("ron", "goff", "tcleak"):
        extra[f"tc_{fig}"] = per_temp(text, f"tc_{fig}", "blocks", len(pm.TC_SWITCHES))
    extra["amp_uv"] = per_temp(text, "amp_uv", "blocks", 1)
    low, high = (per_temp(text, f"mirror_{end}_a", "blocks", 1) for end in ("low", "high"))
    extra["mirror_a"] = {t: low[t] + high[t] for t in TEMPS}
    for t in TEMPS:
        low, high = extra["mirror_a"][t]
        if not 1e-6 < high < low < 1.1 * high:
            raise BenchError(f"blocks: M3's current at {t} C is {low:.4g} A with TOP low and "
                             f"{high:.4g} A with TOP high: not a cascoded mirror's")
        if min(extra["leak_a"][t]) <= 0 or min(extra["tc_tcleak"][t]) <= 0:
            raise BenchError(f"blocks: no junction leakage out of the switches at {t} C")
        if not all(1.0 < r < 5e3 for r in extra["tc_ron"][t]):
            raise BenchError(f"blocks: the TC switches' on-resistance at {t} C is "
                             f"{extra['tc_ron'][t]} ohm: not switches that are on")
    return res, pnp, amp, extra


# ---- 3. the noise estimate
def noise(workdir, header, netlist):
    """The noise deck again at 27 C, its spectrum written out: (rms over the band, frequencies in
    Hz, densities in V/rtHz)."""
    body = inline(ROOT / "benches" / "noise.sp").split("\n", 1)[1].rsplit(".endc", 1)[0]
    body += "setplot noise1\nwrdata noise_spectrum.txt onoise_spectrum\n.endc\n"
    text = run_deck(workdir, "noise", "Peltrim model bench: benches/noise.sp at 27 C, spectrum kept",
                    header_at(header, 27), netlist, body)
    total = figure(text, "vref_uvrms", "noise") * 1e-6
    try:
        freq, density = np.loadtxt(workdir / "noise_spectrum.txt", usecols=(0, 1), unpack=True)
    except (OSError, ValueError) as err:
        raise BenchError(f"noise: no spectrum written ({err})") from err
    if len(freq) < 10 or np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError("noise: the spectrum is short, not positive or not in rising frequency")
    return total, [float(f) for f in freq], [float(d) for d in density]


# ---- 4. the fits
def fit_resistor(temps, r_a, l_a, r_b, l_b):
    """Head and body (per um) of one width from units of two lengths, each a quadratic in dT."""
    head = (l_b * r_a - l_a * r_b) / (l_b - l_a)
    body = (r_b - r_a) / (l_b - l_a)
    dt = np.asarray(temps, dtype=float) - pm.T0_C

    def quad(y):
        c2, c1, c0 = np.polyfit(dt, y, 2)
        return float(c0), float(c1 / c0), float(c2 / c0)
    h0, h1, h2 = quad(head)
    b0, b1, b2 = quad(body)
    return pm.Resistor(h0, h1, h2, b0, b1, b2)


def fit_resistors(res):
    """Both widths' heads and bodies from the unit runs {T: [V ...]} at TEMPS."""
    temps = list(TEMPS)
    col = {name: np.array([res[t][i] / cur for t in temps])
           for i, (name, _, _, _, cur) in enumerate(RES_RUNS)}
    return (fit_resistor(temps, col["r1"], pm.R1_L, col["rbase"], pm.BASE_L),
            fit_resistor(temps, col["ru"], pm.RU_L, col["ru2"], 2 * pm.RU_L))


def fit_vbe(temps, vbe):
    """V_G0 and eta of VBE(T) = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0), V_BE0 at 27 C."""
    temps = np.asarray(temps, dtype=float)
    vbe0 = float(np.interp(pm.T0_C, temps, vbe))

    def f(t, vg0, eta):
        return pm.vbe_fit(t, vbe0, vg0, eta)
    (vg0, eta), _ = curve_fit(f, temps, vbe, p0=(1.2, 3.5))
    resid = float(np.max(np.abs(f(temps, vg0, eta) - vbe)))
    return vbe0, float(vg0), float(eta), resid


def emission(temps, dvbe):
    """n at 27 C and n(T) / n(27 C) - 1 at temps, from dVBE(T) of Q1 and the bank at equal currents."""
    n = np.asarray(dvbe) / (pm.vt(temps) * np.log(pm.N_Q2))
    n27 = float(n[list(temps).index(pm.T0_C)])
    return n27, [float(v / n27 - 1) for v in n]


def fit_output_conductance(temps, mirror, swing=TOP_SWING):
    """M3's output conductance over its current, g(T) = g27 + g_tc dT, from its current with TOP
    held at VB - swing and VB + swing."""
    g = np.array([(mirror[t][0] - mirror[t][1]) / (2 * swing) / (0.5 * (mirror[t][0] + mirror[t][1]))
                  for t in temps])
    slope, g27 = np.polyfit(np.asarray(temps, dtype=float) - pm.T0_C, g, 1)
    return float(g27), float(slope)


def fit_params(corner, res, pnp, amp, extra, noise_vrms, noise_freq=None, noise_density=None):
    temps = list(TEMPS)
    w1, w5 = fit_resistors(res)
    vbe = np.array([pnp[t][0] for t in temps])
    vbe3 = np.array([pnp[t][2] for t in temps])
    dvbe = np.array([1e-6 * extra["pnp_uv"][t][0] for t in temps])
    n27, n_drift = emission(temps, dvbe)

    # the fits are of VBE at a current proportional to T: R1's own TC is taken out first
    shape = pm.Params(corner, 0.0, 0.0, 1.0, n27, w1, w5, n_drift=n_drift)
    r1_drift = np.array([float(shape.r1_drift(t)) for t in temps])
    vbe0, vg0, eta, resid = fit_vbe(temps, vbe + r1_drift)
    q3_vbe0, q3_vg0, q3_eta, q3_resid = fit_vbe(temps, vbe3 + r1_drift)
    vos = np.array([1e-6 * extra["amp_uv"][t][0] for t in temps])
    vos0 = float(vos[temps.index(pm.T0_C)])
    g27, g_tc = fit_output_conductance(temps, extra["mirror_a"])
    p = pm.Params(f"{corner}", vbe0, vg0, eta, n27, w1, w5, n_drift=n_drift,
                  vos0=vos0, vos_drift=[float(v - vos0) for v in vos], g_out=g27, g_out_tc=g_tc,
                  leak_fine=[extra["leak_a"][t][0] for t in temps],
                  leak_coarse=[extra["leak_a"][t][1] for t in temps],
                  **{f"tc_{kind}_{name}": [extra[f"tc_{fig}"][t][j] for t in temps]
                     for kind, fig in (("ron", "ron"), ("leak", "tcleak"))
                     for j, name in enumerate(pm.TC_SWITCHES)},
                  noise_vrms=noise_vrms, noise_freq=noise_freq, noise_density=noise_density,
                  q3_vbe0=q3_vbe0, q3_vg0=q3_vg0, q3_eta=q3_eta,
                  source=f"model bench (model/model_bench.py) block runs at {corner}, no mismatch")
    slope = np.polyfit(np.asarray(temps, float) - pm.T0_C, vos, 1)[0]
    fit = {"vbe_fit_resid_mv": 1e3 * resid,
           "q3_vbe_fit_resid_mv": 1e3 * q3_resid,
           "vbe1_minus_vbe3_mv": 1e-3 * float(np.max(np.abs([extra["pnp_uv"][t][1] for t in temps]))),
           "vos_slope_uv_per_k": 1e6 * float(slope)}
    return p, fit


def ratio_diff_ppm(p, code, vref_tr, t2=T2):
    """The model's VREF(T2) / VREF(27 C) at code against the transistors' {T: VREF}, in ppm."""
    model = float(p.vref(t2, code)) / float(p.vref(pm.T0_C, code))
    return 1e6 * (model / (vref_tr[t2] / vref_tr[pm.T0_C]) - 1)


def ladder_figures(p, code, t_corner, extra):
    """The TC ladder's figures of the fitted set: 'name = value' lines."""
    out = []
    for s in (0, pm.TC_BLANK, pm.CODES - 1):
        out.append(f"r3a_tc{s}_ohm = {float(p.r3a(pm.T0_C, s)):.1f}")
    bare = replace(p, tc_ron_main=None, tc_ron_group=None, tc_ron_tree=None)
    share = [100 * (1 - float(bare.r3a(t, s)) / float(p.r3a(t, s)))
             for t in TEMPS for s in (0, pm.TC_BLANK, pm.CODES - 1)]
    out.append(f"ron_pct = {max(share):.3f}")
    for name in pm.TC_SWITCHES:
        out.append(f"tc_ron_{name}_ohm = {float(p.tc_switch(name, t_corner)):.2f}")
        out.append(f"tc_leak_{name}_125_pa = {1e12 * float(p.tc_switch(name, 125, 'leak')):.3f}")
        out.append(f"tc_goff_{name}_125_ns = {1e9 * extra['tc_goff'][125][list(pm.TC_SWITCHES).index(name)]:.4f}")
    slope = [(float(p.vref(125, code, s)) - float(p.vref(-40, code, s)))
             / (float(p.vref(pm.T0_C, code, s)) * 165) for s in (0, pm.CODES - 1)]
    out.append(f"tc_step_ppm = {1e6 * (slope[1] - slope[0]) / (pm.CODES - 1):.4f}")
    tight = replace(p, tc_leak_main=None, tc_leak_group=None, tc_leak_tree=None)
    for s in (0, pm.TC_BLANK, pm.CODES - 1):
        out.append(f"tc_leak_vref125_tc{s}_uv = "
                   f"{1e6 * float(p.vref(125, code, s) - tight.vref(125, code, s)):+.2f}")
    return out


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set: run this bench through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = os.environ["SIGNOFF_CORNER"]
    t_corner = float(os.environ["SIGNOFF_TEMP"])
    if t_corner not in TEMPS:
        raise BenchError(f"the corner's temperature {t_corner} C is not one of {TEMPS}")
    (workdir / ".spiceinit").write_text(SPICEINIT)

    tr = whole_circuit(workdir, header, netlist)
    res, pnp, amp, extra = blocks(workdir, header, netlist, tr["op"])
    p, fit = fit_params(corner, res, pnp, amp, extra, *noise(workdir, header, netlist))
    (workdir / "params.toml").write_text(p.dumps(
        f"Peltrim model parameter set at {corner}: generated by model/model_bench.py from its block\n"
        "runs (no mismatch); `make model-cases` copies it to tests/cases/model/. Not hand-written."))

    k = tr["code"]
    v_model = float(p.vref(t_corner, k))
    v_tr = tr["vref"][t_corner]
    diff = 100 * (v_model - v_tr) / v_tr
    print(f"model_bench: corner {corner}, VREF read at {t_corner:g} C and {os.environ.get('SIGNOFF_VDD')} V;"
          f" transistors' code {k}, VREF {v_tr:.6f} V; model {v_model:.6f} V")
    print(f"vref_err_pct = {abs(diff):.4f}")
    print(f"vref_diff_pct = {diff:.4f}")
    ratio = ratio_diff_ppm(p, k, tr["vref"])
    print(f"ratio_err_ppm = {abs(ratio):.1f}")
    print(f"ratio_diff_ppm = {ratio:.1f}")
    print(f"b_tr_ppm = {1e6 * (tr['vref'][T2] / tr['vref'][pm.T0_C] - 1):.1f}")
    print(f"b_model_ppm = {1e6 * (float(p.vref(T2, k) / p.vref(pm.T0_C, k)) - 1):.1f}")
    k_model = pm.trim(p)
    print(f"code_diff = {k_model - k}")
    print(f"model_code = {k_model}")
    print(f"model_trim_err_pct = {100 * abs(float(p.vref(pm.T0_C, k_model)) - pm.VREF_TARGET) / pm.VREF_TARGET:.4f}")
    print(f"untrimmed_err_pct = {100 * (pm.untrimmed(p) - tr['untrimmed']) / tr['untrimmed']:.4f}")
    print(f"tc_err_ppm = {pm.tc_box(p, k) - tr['tc']:.3f}")
    print(f"tc_model_ppm = {pm.tc_box(p, k):.3f}")
    print(f"base_over_ru = {p.base_over_ru():.3f}")
    print(f"vbe0_v = {p.vbe0:.5f}")
    print(f"vg0_v = {p.vg0:.5f}")
    print(f"eta = {p.eta:.4f}")
    print(f"q3_vbe0_v = {p.q3_vbe0:.5f}")
    print(f"q3_vg0_v = {p.q3_vg0:.5f}")
    print(f"q3_eta = {p.q3_eta:.4f}")
    print(f"n_dvbe = {p.n_dvbe:.5f}")
    print(f"n_m40 = {float(p.n(-40)):.5f}")
    print(f"n_125 = {float(p.n(125)):.5f}")
    print(f"vos_mv = {1e3 * p.vos0:.4f}")
    print(f"vos_125_mv = {1e3 * float(p.vos(125)):.4f}")
    print(f"g_out_ppm_per_v = {1e6 * p.g_out:.1f}")
    print(f"g_out_125_ppm_per_v = {1e6 * (p.g_out + 98 * p.g_out_tc):.1f}")
    print(f"leak_fine_125_pa = {1e12 * p.leak_fine[-1]:.3f}")
    print(f"leak_coarse_125_pa = {1e12 * p.leak_coarse[-1]:.3f}")
    for line in ladder_figures(p, k, t_corner, extra):
        print(line)
    print(f"noise_uvrms = {1e6 * p.noise_vrms:.2f}")
    print(f"noise_spectrum_uvrms = {1e6 * pm.band_noise(p, *pm.NOISE_BAND):.2f}")
    slow, fast = pm.noise_split(p, pm.VOTES)
    print(f"noise_slow_uvrms = {1e6 * slow:.2f}")
    print(f"noise_fast_uvrms = {1e6 * fast:.2f}")
    for key, val in fit.items():
        print(f"{key} = {val:.5f}")
    for t, label in ((-40, "m40"), (27, "27"), (125, "125")):
        core = p.solve(t)
        print(f"leg_a_na_{label} = {1e9 * float(core.leg_a):.3f}")
        print(f"leg_b_na_{label} = {1e9 * float(core.leg_b):.3f}")
    for t in TEMPS:
        print(f"model_bench: {t:4d} C  transistors {tr['vref'][t]:.6f} V  model {float(p.vref(t, k)):.6f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"model_bench: ERROR {err}", file=sys.stderr)
        sys.exit(1)
