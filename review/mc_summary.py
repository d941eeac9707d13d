"""Distributions of the long Monte Carlo runs (make mc-long).

Usage: mc_summary.py OUT_FOLDER [OUT_FOLDER ...]
Each OUT_FOLDER is a `signoff sim ... --samples N` output folder of the trim or the offset bench;
every run.log under OUT_FOLDER/spec/<bench>/ is read. Prints, per folder: for trim, the trimmed
error (worst, mean, sigma, share within 1.5% and 0.75%), trimmed TC (worst, mean, sigma, share
above 90 and 40 ppm/C), codes and untrimmed VREF; for offset, mean and sigma. Writes each
folder's samples to OUT_FOLDER/mc_samples.csv. Fails on a folder without logs; a run whose log
lacks a figure is listed as failed (with its ERROR line) and makes the exit status 1.
"""
import re
import statistics as st
import sys
from pathlib import Path

FIGURES = {"trim": ("code", "vref_untrimmed_pct", "vref_err_pct", "tc_ppm"),
           "offset": ("code", "offset_mv")}


def read(log: Path, names) -> dict:
    text = log.read_text(errors="replace")
    out = {}
    for name in names:
        m = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            err = re.findall(r"^.*ERROR.*$", text, re.M)
            return {"failed": err[0] if err else f"no figure {name}"}
        out[name] = float(m[-1])
    return out


def stats(xs) -> str:
    return (f"worst {max(xs, key=abs):+.4g}, mean {st.mean(xs):+.4g}, sigma {st.stdev(xs):.4g}, "
            f"min {min(xs):+.4g}, max {max(xs):+.4g}")


def summarise(folder: Path) -> int:
    benches = [d for d in (folder / "spec").glob("*") if d.is_dir() and d.name in FIGURES]
    if len(benches) != 1:
        raise SystemExit(f"mc_summary: {folder}: expected one trim or offset bench folder under spec/")
    bench = benches[0].name
    logs = sorted(benches[0].glob("*/run.log"), key=lambda p: [int(t) if t.isdigit() else t
                                                                for t in re.split(r"(\d+)", p.parent.name)])
    if sum("_sample_" in log.parent.name for log in logs) < 2:
        raise SystemExit(f"mc_summary: {folder}: fewer than two mismatch samples")
    runs = [(log.parent.name, read(log, FIGURES[bench])) for log in logs]
    # signoff sim runs the corner without mismatch beside the samples: reported, not counted
    for n, r in [(n, r) for n, r in runs if "_sample_" not in n]:
        print(f"== {folder}: run without mismatch {n}: " + ", ".join(f"{k} {v}" for k, v in r.items()))
    runs = [(n, r) for n, r in runs if "_sample_" in n]
    ok = [(n, r) for n, r in runs if "failed" not in r]
    failed = [(n, r["failed"]) for n, r in runs if "failed" in r]
    with open(folder / "mc_samples.csv", "w") as f:
        f.write("run," + ",".join(FIGURES[bench]) + "\n")
        for n, r in ok:
            f.write(n + "," + ",".join(f"{r[k]:.6g}" for k in FIGURES[bench]) + "\n")
    print(f"== {folder} ({bench}): {len(ok)} runs with figures, {len(failed)} failed")
    for n, why in failed:
        print(f"  failed {n}: {why}")
    if len(ok) < 2:
        return 1
    col = {k: [r[k] for _, r in ok] for k in FIGURES[bench]}
    n = len(ok)
    if bench == "trim":
        e, tc = col["vref_err_pct"], col["tc_ppm"]
        print(f"  trimmed error %: {stats(e)}; within 1.5%: {sum(x <= 1.5 for x in e)}/{n}, "
              f"within 0.75%: {sum(x <= 0.75 for x in e)}/{n}")
        print(f"  trimmed TC ppm/C: {stats(tc)}; above 90: {sum(x > 90 for x in tc)}/{n}, "
              f"above 40: {sum(x > 40 for x in tc)}/{n}")
        codes = sorted(int(c) for c in col["code"])
        print(f"  codes: {codes[0]} to {codes[-1]}, median {st.median(codes)}; "
              f"untrimmed VREF %: {stats(col['vref_untrimmed_pct'])}")
        worst = sorted(ok, key=lambda nr: -nr[1]["tc_ppm"])[:5]
        print("  highest TC: " + "; ".join(f"{nm} {r['tc_ppm']:.1f} ppm/C (code {r['code']:.0f}, "
                                           f"untrimmed {r['vref_untrimmed_pct']:+.2f}%)" for nm, r in worst))
    else:
        print(f"  offset mV: {stats(col['offset_mv'])}")
    return 1 if failed else 0


def main(argv) -> int:
    if len(argv) < 2:
        raise SystemExit(__doc__)
    return max(summarise(Path(a)) for a in argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
