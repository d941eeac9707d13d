"""Summary of the offset_ramp runs (make offset-vs-ramp): per draw, the search's and the ramp's
thresholds, their difference, comparator cycles and the CPU and wall time of each phase.

Usage: offset_vs_ramp.py OUT_FOLDER [WALL_SECONDS]
OUT_FOLDER is a `signoff sim ... offset_ramp` output folder; every run.log under
OUT_FOLDER/spec/offset_ramp/ is read. Fails on no log, or a log without every figure or without
both phases' rusage lines. Agreement: |ramp - search| <= LSB + LSB/2 (the resolution step plus the
ramp's own quantisation error), LSB = 64 mV / 2^10.
"""
import re
import sys
from pathlib import Path

LSB_MV = 64.0 / 2**10
TOL_MV = 1.5 * LSB_MV
FIGURES = ("offset_search_mv", "offset_ramp_mv", "cycles_search", "cycles_ramp",
           "code_search", "code_ramp", "tsim_search_us", "tsim_ramp_us")
CPU = r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"
WALL = r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)"
NUM = r"([-+0-9.eE]+)"


def parse(log: Path) -> dict:
    text = log.read_text(errors="replace")
    out = {}
    for name in FIGURES:
        m = re.search(rf"^{name} = {NUM}\s*$", text, re.M)
        if not m:
            raise SystemExit(f"offset_vs_ramp: {log}: no figure {name}")
        out[name] = float(m.group(1))
    # wall clock: ngspice's elapsed time at the .control's start and after each phase
    parts = text.split("offset_ramp: rusage after phase ")
    if len(parts) != 3:
        raise SystemExit(f"offset_vs_ramp: {log}: expected two rusage markers, found {len(parts) - 1}")
    wall = []
    for i, part in enumerate(parts):
        m = re.search(WALL, part)
        if not m:
            raise SystemExit(f"offset_vs_ramp: {log}: no elapsed time in part {i} of the log")
        wall.append(float(m.group(1)))
    for i, phase in enumerate(("search", "ramp")):
        m = re.search(CPU, parts[i + 1])
        if not m:
            raise SystemExit(f"offset_vs_ramp: {log}: no CPU time after the {phase} phase")
        out[f"cpu_{phase}_s"] = float(m.group(1))
        out[f"wall_{phase}_s"] = wall[i + 1] - wall[i]
    return out


def main(argv: list) -> int:
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    logs = sorted(Path(argv[1], "spec", "offset_ramp").glob("*/run.log"))
    if not logs:
        raise SystemExit(f"offset_vs_ramp: no run.log under {argv[1]}/spec/offset_ramp")
    rows = [(log.parent.name, parse(log)) for log in logs]
    print("| run | search mV (code) | ramp mV (code) | ramp - search mV | agree | decisions search / ramp"
          " | CPU s search / ramp | wall s search / ramp |")
    print("|---|---|---|---|---|---|---|---|")
    bad = 0
    for name, r in rows:
        diff = r["offset_ramp_mv"] - r["offset_search_mv"]
        ok = abs(diff) <= TOL_MV + 1e-9
        bad += not ok
        print(f"| {name} | {r['offset_search_mv']:+.4f} ({r['code_search']:.0f}) | {r['offset_ramp_mv']:+.4f}"
              f" ({r['code_ramp']:.0f}) | {diff:+.4f} | {'yes' if ok else 'NO'} | {r['cycles_search']:.0f} /"
              f" {r['cycles_ramp']:.0f} | {r['cpu_search_s']:.1f} / {r['cpu_ramp_s']:.1f} |"
              f" {r['wall_search_s']:.1f} / {r['wall_ramp_s']:.1f} |")
    tot = {k: sum(r[k] for _, r in rows) for k in ("cpu_search_s", "cpu_ramp_s", "wall_search_s",
                                                     "wall_ramp_s", "cycles_search", "cycles_ramp")}
    print(f"draws = {len(rows)}")
    print(f"disagreeing_draws = {bad}")
    print(f"cpu_ratio_ramp_over_search = {tot['cpu_ramp_s'] / tot['cpu_search_s']:.2f}")
    print(f"wall_ratio_ramp_over_search = {tot['wall_ramp_s'] / tot['wall_search_s']:.2f}")
    print(f"cycles_ratio_ramp_over_search = {tot['cycles_ramp'] / tot['cycles_search']:.2f}")
    if len(argv) == 3:
        print(f"make_wall_clock_s = {float(argv[2]):.0f}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
