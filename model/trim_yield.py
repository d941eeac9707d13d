"""Peltrim's trimmed yield from the model (Peltrim design review, R19): `make yield`, outside CI.

Hand-written. Reads, for each corner, the runs that `make yield` makes just before (mk/model.mk):
  build/signoff/yield_model/spec/model/CORNER/params.toml    the model's parameter set, fitted by
                                                             the model bench (no mismatch)
  build/signoff/yield_blocks/spec/model_blocks/CORNER_sample_N/run.log
                                                             30 mismatch samples of the blocks
  build/signoff/yield_offset/spec/offset/CORNER_sample_N/run.log
                                                             30 mismatch samples of the comparator's
                                                             offset (extracted core)
Sigmas from the samples (relative for resistors and mirrors, in V for offsets):
  eps_r1, eps_r2, eps_r2a, eps_base   sigma / mean of R1, R2b, R2a, R_base
  eps_ru                              sigma / mean of one Ru unit, over sqrt(32): a code's R_tap takes
                                      the mean of its units (about half the string at mid-code)
  eps_q1, eps_q                       sigma of Q1's and the bank's VBE at the same current, over V_T
  eps_m2, eps_m3                      sigma of I2/I1 and I3/I2; m_tc from their sigmas at -40 and
                                      125 C against 27 C
  vos0                                sigma of the amplifier's offset
  vcos                                the comparator's offset, mean and sigma (vcos = -offset_mv)
The model then draws 10^5 parts a corner (numpy default_rng, seed 7 + corner index), each trimmed
at 27 C by the emulated search with its offset and the .noise estimate frozen into its six
decisions, and prints yield at 1.5% and 0.75% (at 27 C, and over -40 to 125 C at the fused code),
with the trimmed errors and TCs. The figures are the model's, from those runs.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import peltrim_model as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")
PARTS = 100_000
SAMPLES = 30


def figures(log):
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def samples(folder, corner, names):
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) != SAMPLES:
        sys.exit(f"yield: {len(logs)} sample logs in {folder} for {corner}, not {SAMPLES}: "
                 "run `make yield`")
    rows = []
    for log in logs:
        f = figures(log)
        missing = [n for n in names if n not in f]
        if missing:
            sys.exit(f"yield: {log} has no {missing}")
        rows.append([f[n] for n in names])
    return {n: np.array(col) for n, col in zip(names, np.array(rows).T)}


def sigmas(corner):
    b = samples(RUNS / "yield_blocks" / "spec" / "model_blocks", corner,
                ["r1_ohm", "r2a_ohm", "r2b_ohm", "rbase_ohm", "ru_ohm", "vbe1_v", "vbe2_v",
                 "i1_ua", "i2_ua", "i3_ua", "i1_ua_m40", "i2_ua_m40", "i3_ua_m40",
                 "i1_ua_125", "i2_ua_125", "i3_ua_125", "vos_amp_mv"])
    o = samples(RUNS / "yield_offset" / "spec" / "offset", corner, ["offset_mv"])
    rel = lambda x: float(np.std(x, ddof=1) / np.mean(x))  # noqa: E731
    sd = lambda x: float(np.std(x, ddof=1))  # noqa: E731
    vt27 = float(pm.vt(27.0))
    s = {"eps_r1": rel(b["r1_ohm"]), "eps_r2": rel(b["r2b_ohm"]), "eps_r2a": rel(b["r2a_ohm"]),
         "eps_base": rel(b["rbase_ohm"]), "eps_ru": rel(b["ru_ohm"]) / np.sqrt(32),
         "eps_q1": sd(b["vbe1_v"]) / vt27, "eps_q": sd(b["vbe2_v"]) / vt27,
         "eps_m2": sd(b["i2_ua"] / b["i1_ua"]), "eps_m3": sd(b["i3_ua"] / b["i2_ua"]),
         "vos0": 1e-3 * sd(b["vos_amp_mv"]), "vcos": 1e-3 * sd(o["offset_mv"])}
    m = []
    for suffix, t in (("_m40", -40.0), ("_125", 125.0)):
        ratio = np.concatenate([b[f"i2_ua{suffix}"] / b[f"i1_ua{suffix}"],
                                b[f"i3_ua{suffix}"] / b[f"i2_ua{suffix}"]])
        at27 = np.concatenate([b["i2_ua"] / b["i1_ua"], b["i3_ua"] / b["i2_ua"]])
        m.append(np.log(sd(ratio) / sd(at27)) / np.log((27 + pm.KELVIN) / (t + pm.KELVIN)))
    s["m_tc"] = float(np.mean(m))
    return s, -1e-3 * float(np.mean(o["offset_mv"]))


def main():
    results = {}
    for i, corner in enumerate(CORNERS):
        path = RUNS / "yield_model" / "spec" / "model" / corner / "params.toml"
        try:
            p = pm.Params.load(path)
        except ValueError as err:
            sys.exit(f"yield: {err}: run `make yield`")
        s, vcos_mean = sigmas(corner)
        parts, noise = pm.draw(p, s, PARTS, seed=7 + i, vcos_mean=vcos_mean)
        y = pm.trimmed_yield(parts, noise)
        results[corner] = y
        print(f"---- {corner}: {PARTS} parts from {path.relative_to(ROOT)} and {SAMPLES} samples")
        print("  sigmas: " + ", ".join(f"{k} {v:.3g}" for k, v in s.items())
              + f"; vcos mean {1e3 * vcos_mean:.3f} mV; noise {1e6 * p.noise_vrms:.0f} uVrms")
        err, tc, codes = y["err_pct"], y["tc_ppm"], y["codes"]
        untr = 100 * (parts.vref(27.0, 31.5) - pm.VREF_TARGET) / pm.VREF_TARGET
        print(f"  untrimmed: mean {np.mean(untr):+.3f}%, sigma {np.std(untr):.3f}%; codes "
              f"{codes.min()} to {codes.max()}, {np.mean((codes == 0) | (codes == 63)):.2e} at an end")
        print(f"  trimmed at 27 C: |err| max {np.max(np.abs(err)):.3f}%, 99.9th percentile "
              f"{np.percentile(np.abs(err), 99.9):.3f}%; TC mean {np.mean(tc):.1f}, sigma "
              f"{np.std(tc):.1f}, max {np.max(tc):.1f} ppm/C, {np.mean(tc > 40):.3f} above 40, "
              f"{np.mean(tc > 90):.2e} above 90")
        for lim in (1.5, 0.75):
            print(f"yield_{lim}_pct_{corner} = {100 * y[f'yield_{lim}']:.3f}")
            print(f"yield_over_t_{lim}_pct_{corner} = {100 * y[f'yield_over_t_{lim}']:.3f}")
        print(f"err_max_pct_{corner} = {np.max(np.abs(err)):.4f}")
        print(f"tc_max_ppm_{corner} = {np.max(tc):.2f}")
        print(f"tc_above_40_{corner} = {np.mean(tc > 40):.4f}")
    for lim in (1.5, 0.75):
        name, val = pm.worst({c: results[c][f"yield_{lim}"] for c in CORNERS})
        print(f"yield at {lim}% (27 C), worst corner {name}: {100 * val:.3f}% of {PARTS} parts (model)")
        name, val = pm.worst({c: results[c][f"yield_over_t_{lim}"] for c in CORNERS})
        print(f"yield at {lim}% (-40 to 125 C), worst corner {name}: {100 * val:.3f}% (model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
