"""Peltrim's trimmed yield from the model (Peltrim design review, R19, R24, R33): `make yield`, outside CI.

Hand-written. Reads, for each corner, the runs that `make yield` makes just before (mk/model.mk),
under RUNS (build/signoff):
  yield_model/spec/model/CORNER/params.toml     the model's parameter set, fitted by the model bench
                                                (no mismatch)
  yield_blocks/spec/model_blocks/CORNER_sample_N/run.log
                                                30 mismatch samples of the blocks
  yield_offset_27/spec/offset/CORNER_..._sample_N/run.log, yield_offset_t2/...
                                                30 mismatch samples of the comparator's offset at
                                                27 C and at T2, 1.80 V (extracted comparator)
Sigmas from the samples (relative for resistors and mirrors, in V for offsets):
  eps_r1, eps_r2, eps_r2a, eps_r3a, eps_r3b, eps_base   sigma / mean of R1, R2b, R2a, R3a, R3b, R_base
                            (R3a the TC ladder's units at code 32, without its switches)
  eps_ru                    sigma / mean of one Ru unit, over sqrt(32): a code's R_tap takes the mean
                            of its units (about half the string at mid-code)
  eps_q1, eps_q, eps_q3     Q1's, the bank's and Q3's VBE errors over V_T, each a pair (eps,
  and their _tc             eps_tc: dV = V_T (eps + eps_tc ln(T/T0))) fitted to each sample's
                            VBE1 - VBE2, VBE1 - VBE3 and VBE2 - VBE3 at -40, 27 and 125 C; one R1
                            unit feeds all three, so its own error drops out, and the three
                            differences' covariances give each PNP's
  eps_m2, eps_m3, eps_m4q   sigma of I2/I1, I3/I2 and I4/I2, the units biased by the top cell's own
                            VPG; m_tc from their sigmas at -40 and 125 C against 27 C
  vos0                      sigma of the amplifier's offset
  vcos at 27 C and T2       the comparator's offset pairs (vcos = -offset_mv), drawn together from
                            their means and covariance
The model then draws 10^5 parts a corner (numpy default_rng, seed 7 + corner index). Each is
trimmed at 27 C by the emulated search with its offset and the .noise estimate frozen into its six
decisions (the single trim), then runs compare mode and the tester's search of VTST, and the TC
search at T2 against VTST = V27 (1 + b) + half a TC step, with b and the step the nominal tt part's
(the two-temperature trim); the TC code moves R3a along the model's TC ladder, and a part whose
code ends at 0 or 63 has its slope outside the ladder's range. Compare and TC decisions take the majority of `votes` strobes: the
noise below the vote window is frozen into a decision whole, the rest is each strobe's own.
Printed per corner: yield at 1.5% and 0.75% (at 27 C, and over -40 to 125 C), at 10 and 15 ppm/C
after one trim and after both, within 0.75% over temperature after both, the parts at a TC end
code, and the study of T2 from 85 to 125 C. The figures are the model's, from those runs.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import peltrim_model as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
PARTS = 100_000
SAMPLES = 30
T2_STUDY = (85.0, 100.0, 110.0, 125.0)
TC_LIMITS = (10.0, 15.0)        # ppm/C
SHIFT27_PCT = 0.05              # VREF(27 C) moved by the TC trim


class YieldError(RuntimeError):
    pass


def figures(log):
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def samples(folder, corner, names):
    """{name: array over the samples}, in sample order, from CORNER..._sample_N/run.log."""
    logs = {}
    for log in folder.glob(f"{corner}_*sample_*/run.log"):
        m = re.fullmatch(rf"{corner}(_temp_[\d.]+)?(_vdd_[\d.]+)?_sample_(\d+)", log.parent.name)
        if m:
            logs[int(m.group(3))] = log
    if len(logs) != SAMPLES:
        raise YieldError(f"{len(logs)} sample logs in {folder} for {corner}, not {SAMPLES}: "
                         "run `make yield`")
    rows = []
    for index in sorted(logs):
        f = figures(logs[index])
        missing = [n for n in names if n not in f]
        if missing:
            raise YieldError(f"{logs[index]} has no {missing}")
        rows.append([f[n] for n in names])
    return {n: np.array(col) for n, col in zip(names, np.array(rows).T)}


def pair_covariance(temps, diff):
    """Covariance (2 x 2) of (eps, eps_tc) over the samples, each sample's {T: difference of two
    VBEs (V)} fitted as V_T (eps + eps_tc ln(T/T0)) about the samples' mean."""
    temps = np.asarray(temps, dtype=float)
    y = np.array([(diff[t] - np.mean(diff[t])) / pm.vt(t) for t in temps])
    basis = np.stack([np.ones_like(temps), np.log((temps + pm.KELVIN) / (pm.T0_C + pm.KELVIN))], axis=1)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return np.cov(coef)


def pnp_covariances(temps, d12, d13):
    """Q1's, the bank's and Q3's (eps, eps_tc) covariances from the differences of each sample
    ({T: array}): C(1-2) = C1 + C2, C(1-3) = C1 + C3, C(2-3) = C2 + C3. What 30 samples put below
    zero (a negative eigenvalue) is taken as zero."""
    c12 = pair_covariance(temps, d12)
    c13 = pair_covariance(temps, d13)
    c23 = pair_covariance(temps, {t: d13[t] - d12[t] for t in temps})
    out = []
    for c in ((c12 + c13 - c23) / 2, (c12 + c23 - c13) / 2, (c13 + c23 - c12) / 2):
        val, vec = np.linalg.eigh(c)
        out.append(vec @ np.diag(np.clip(val, 0.0, None)) @ vec.T)
    return tuple(out)


def sigmas(runs, corner):
    names = ["r1_ohm", "r2a_ohm", "r2b_ohm", "r3a_ohm", "r3b_ohm", "rbase_ohm", "ru_ohm",
             "vos_amp_mv"]
    for suffix in ("", "_m40", "_125"):
        names += [f"{n}{suffix}" for n in ("dvbe12_uv", "dvbe13_uv", "i1_ua", "i2_ua", "i3_ua",
                                           "i4_ua", "vpg_v")]
    b = samples(runs / "yield_blocks" / "spec" / "model_blocks", corner, names)
    rel = lambda x: float(np.std(x, ddof=1) / np.mean(x))  # noqa: E731
    sd = lambda x: float(np.std(x, ddof=1))  # noqa: E731
    temps = {"": 27.0, "_m40": -40.0, "_125": 125.0}
    d12, d13 = ({t: 1e-6 * b[f"{d}{suffix}"] for suffix, t in temps.items()}
                for d in ("dvbe12_uv", "dvbe13_uv"))
    c1, c2, c3 = pnp_covariances(list(temps.values()), d12, d13)
    pairs = {("eps_q1", "eps_q1_tc"): c1, ("eps_q", "eps_q_tc"): c2, ("eps_q3", "eps_q3_tc"): c3}
    s = {"eps_r1": rel(b["r1_ohm"]), "eps_r2": rel(b["r2b_ohm"]), "eps_r2a": rel(b["r2a_ohm"]),
         "eps_r3a": rel(b["r3a_ohm"]), "eps_r3b": rel(b["r3b_ohm"]),
         "eps_base": rel(b["rbase_ohm"]), "eps_ru": rel(b["ru_ohm"]) / np.sqrt(32),
         "eps_m2": sd(b["i2_ua"] / b["i1_ua"]), "eps_m3": sd(b["i3_ua"] / b["i2_ua"]),
         "eps_m4q": sd(b["i4_ua"] / b["i2_ua"]), "vos0": 1e-3 * sd(b["vos_amp_mv"])}
    m = []
    for suffix, t in (("_m40", -40.0), ("_125", 125.0)):
        for num, den in ((2, 1), (3, 2), (4, 2)):
            ratio = b[f"i{num}_ua{suffix}"] / b[f"i{den}_ua{suffix}"]
            at27 = b[f"i{num}_ua"] / b[f"i{den}_ua"]
            m.append(np.log(rel(ratio) / rel(at27)) / np.log((27 + pm.KELVIN) / (t + pm.KELVIN)))
    s["m_tc"] = float(np.mean(m))
    vpg = {t: b[f"vpg_v{suffix}"] for suffix, t in (("", 27), ("_m40", -40), ("_125", 125))}
    return s, pairs, vpg


def offsets(runs, corner):
    """The comparator's offset pairs as vcos (V) at 27 C and at T2: (means, covariance)."""
    pair = [-1e-3 * samples(runs / folder / "spec" / "offset", corner, ["offset_mv"])["offset_mv"]
            for folder in ("yield_offset_27", "yield_offset_t2")]
    return np.mean(pair, axis=1), np.cov(pair)


def vcos_pairs(mean, cov, n, rng, t2, t2_measured):
    """n draws of (vcos at 27 C, vcos at t2). The offset was run at 27 C and at t2_measured; at
    another t2 its drift is taken as linear in temperature."""
    v = rng.multivariate_normal(mean, cov, size=n)
    scale = (t2 - pm.T0_C) / (t2_measured - pm.T0_C)
    return v[:, 0], v[:, 0] + scale * (v[:, 1] - v[:, 0])


def corner_yield(p, s, pairs, offset_stats, seed, constants, t2, t2_measured, votes):
    """Single and two-temperature trims of PARTS parts of one corner: a dict of figures."""
    parts, noise = pm.draw(p, {**s, "vcos": 0.0}, PARTS, seed=seed, pairs=pairs)
    rng = np.random.default_rng(seed + 1000)
    vcos27, vcos2 = vcos_pairs(*offset_stats, PARTS, rng, t2, t2_measured)
    parts.vcos = vcos27
    single = pm.trimmed_yield(parts, noise)
    b, half_step = constants
    codes, tc_code, v27, failed = pm.two_temperature_trim(parts, noise, vcos27, vcos2, b, half_step,
                                                         rng, t2=t2, votes=votes)
    tc2, over_t2, shift = pm.judge(parts, codes, tc_code, failed)
    out = {"single": single, "tc2": tc2, "over_t2": over_t2, "shift": shift,
           "tc_code": tc_code, "failed": failed, "v27_err": v27 - parts.vref(pm.T0_C, codes) - vcos27}
    for lim in TC_LIMITS:
        out[f"single_{lim:g}"] = float(np.mean(single["tc_ppm"] <= lim))
        out[f"tc2_{lim:g}"] = float(np.mean(tc2 <= lim))
    out["over_t2_0.75"] = float(np.mean(over_t2 <= 0.75))
    out["at_0"] = int(np.sum(tc_code == 0))
    out["at_63"] = int(np.sum(tc_code == pm.CODES - 1))
    out["ends"] = out["at_0"] + out["at_63"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                    help="folder of the block runs (default build/signoff)")
    ap.add_argument("--t2", type=float, default=pm.T2_C,
                    help="the temperature the offset bench ran at for the second insertion (C)")
    ap.add_argument("--votes", type=int, default=pm.VOTES)
    args = ap.parse_args(argv)

    params, inputs = {}, {}
    for corner in CORNERS:
        path = args.runs / "yield_model" / "spec" / "model" / corner / "params.toml"
        try:
            params[corner] = pm.Params.load(path)
        except ValueError as err:
            raise YieldError(f"{err}: run `make yield`") from err
        inputs[corner] = sigmas(args.runs, corner), offsets(args.runs, corner)

    # the tester's constants: the nominal tt part's, at each T2 of the study
    constants = {t2: pm.datasheet_constants(params["tt"], t2) for t2 in T2_STUDY + (args.t2,)}
    b, half_step = constants[args.t2]
    print(f"T2 = {args.t2:g} C, {args.votes} votes; b = {1e6 * b:.1f} ppm and half a TC step "
          f"{1e6 * half_step:.2f} uV from the nominal tt part (model)")
    for corner in CORNERS:
        bc, hc = pm.datasheet_constants(params[corner], args.t2)
        print(f"b_ppm_{corner} = {1e6 * bc:.1f}")
        print(f"b_slope_from_tt_ppm_per_c_{corner} = {1e6 * (bc - b) / (args.t2 - pm.T0_C):.2f}")

    results = {}
    for i, corner in enumerate(CORNERS):
        p = params[corner]
        (s, pairs, vpg), offset_stats = inputs[corner]
        y = corner_yield(p, s, pairs, offset_stats, 7 + i, constants[args.t2], args.t2, args.t2,
                         args.votes)
        results[corner] = y
        single = y["single"]
        slow, fast = pm.noise_split(p, args.votes)
        print(f"---- {corner}: {PARTS} parts, {SAMPLES} samples a block")
        print("  sigmas: " + ", ".join(f"{k} {v:.3g}" for k, v in s.items()))
        print("  PNPs (sigma of eps, of eps_tc, correlation): " + ", ".join(
            f"{keys[0]} {np.sqrt(c[0, 0]):.3g}, {np.sqrt(c[1, 1]):.3g}, "
            f"{c[0, 1] / np.sqrt(c[0, 0] * c[1, 1] + 1e-300):+.2f}" for keys, c in pairs.items()))
        mean, cov = offset_stats
        print(f"  comparator offset (vcos) mean {1e3 * mean[0]:+.3f} / {1e3 * mean[1]:+.3f} mV, "
              f"sigma {1e3 * np.sqrt(cov[0, 0]):.3f} / {1e3 * np.sqrt(cov[1, 1]):.3f} mV at 27 C / "
              f"{args.t2:g} C, drift sigma {1e3 * np.sqrt(cov[0, 0] + cov[1, 1] - 2 * cov[0, 1]):.3f} mV")
        print(f"  noise {1e6 * p.noise_vrms:.0f} uVrms: {1e6 * slow:.0f} uV frozen into a decision "
              f"and {1e6 * fast:.0f} uV a strobe at {args.votes} votes; the top cell's VPG "
              + ", ".join(f"{np.mean(v):.4f} V at {t} C" for t, v in vpg.items()))
        err, tc, codes = single["err_pct"], single["tc_ppm"], single["codes"]
        print(f"  single trim: codes {codes.min()} to {codes.max()}, |err| max {np.max(np.abs(err)):.3f}%; "
              f"TC mean {np.mean(tc):.1f}, sigma {np.std(tc):.1f}, max {np.max(tc):.1f} ppm/C, "
              f"{np.mean(tc > 40):.4f} above 40, {np.mean(tc > 90):.2e} above 90")
        ok = ~y["failed"]
        print(f"  both trims: TC mean {np.mean(y['tc2'][ok]):.1f}, 99.9th percentile "
              f"{np.percentile(y['tc2'][ok], 99.9):.1f}, max {np.max(y['tc2'][ok]):.1f} ppm/C; TC codes "
              f"{y['tc_code'].min()} to {y['tc_code'].max()}; VREF(27 C) shift |max| "
              f"{np.max(np.abs(y['shift'])):.3f}%; V27 error sigma {1e6 * np.std(y['v27_err']):.0f} uV; "
              f"{int(np.sum(y['failed']))} failed searches of VTST")
        for lim in (1.5, 0.75):
            print(f"yield_{lim}_pct_{corner} = {100 * single[f'yield_{lim}']:.3f}")
            print(f"yield_over_t_{lim}_pct_{corner} = {100 * single[f'yield_over_t_{lim}']:.3f}")
        for lim in TC_LIMITS:
            print(f"yield_single_{lim:g}ppm_pct_{corner} = {100 * y[f'single_{lim:g}']:.3f}")
            print(f"yield_tc2_{lim:g}ppm_pct_{corner} = {100 * y[f'tc2_{lim:g}']:.3f}")
        print(f"yield_tc2_over_t_0.75_pct_{corner} = {100 * y['over_t2_0.75']:.3f}")
        print(f"  TC end codes: {y['at_0']} parts at 0 and {y['at_63']} at 63, "
              f"{100 * y['ends'] / PARTS:.3f}% of {PARTS}")
        print(f"tc_code_ends_{corner} = {y['ends']}")
        print(f"tc_code_ends_pct_{corner} = {100 * y['ends'] / PARTS:.3f}")
        print(f"shift27_above_{SHIFT27_PCT}_{corner} = {np.mean(np.abs(y['shift']) > SHIFT27_PCT):.5f}")
        print(f"err_max_pct_{corner} = {np.max(np.abs(err)):.4f}")
        print(f"tc_max_ppm_{corner} = {np.max(tc):.2f}")
        print(f"tc_above_40_{corner} = {np.mean(tc > 40):.4f}")

    print(f"---- T2 study: two-temperature yield at 10 / 15 ppm/C against T2 (offset drift from the "
          f"runs at 27 and {args.t2:g} C, linear in T)")
    for t2 in T2_STUDY:
        row = []
        for i, corner in enumerate(CORNERS):
            (s, pairs, _), offset_stats = inputs[corner]
            y = corner_yield(params[corner], s, pairs, offset_stats, 7 + i, constants[t2], t2,
                             args.t2, args.votes)
            row.append(f"{corner} {100 * y['tc2_10']:.2f} / {100 * y['tc2_15']:.2f}%")
        print(f"  T2 {t2:5.1f} C, b {1e6 * constants[t2][0]:7.1f} ppm: " + ", ".join(row))

    for key, label in (("tc2_10", "10 ppm/C after both trims"), ("tc2_15", "15 ppm/C after both trims"),
                       ("over_t2_0.75", "0.75% over -40 to 125 C after both trims")):
        name, val = pm.worst({c: results[c][key] for c in CORNERS})
        print(f"yield at {label}, worst corner {name}: {100 * val:.3f}% of {PARTS} parts (model)")
    for lim in (1.5, 0.75):
        name, val = pm.worst({c: results[c]["single"][f"yield_{lim}"] for c in CORNERS})
        print(f"yield at {lim}% (27 C), worst corner {name}: {100 * val:.3f}% of {PARTS} parts (model)")
        name, val = pm.worst({c: results[c]["single"][f"yield_over_t_{lim}"] for c in CORNERS})
        print(f"yield at {lim}% (-40 to 125 C), worst corner {name}: {100 * val:.3f}% (model)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except YieldError as err:
        sys.exit(f"yield: {err}")
