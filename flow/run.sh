#!/usr/bin/env bash
# flow/run.sh: Peltrim's trim logic (rtl/pt_trim_ctrl.sv) through the stock OpenROAD flow (ORFS
# in $FLOW_HOME, platform sky130hd): synthesis to routed GDS with flow/config.mk and
# flow/pt_trim_ctrl.sdc, then the figures of the bench `flow`, read from the flow's own outputs:
#   route_violations     detailedroute__route__drc_errors in the detailed-route metrics, which
#                        must agree with the violations listed in 5_route_drc.rpt
#   derate_pct           the smallest derate, early or late, on cell and net delays, in the
#                        final SDC the flow writes (6_final.sdc)
#   setup/hold_slack_*   each corner's worst slack in 6_finish_corners.rpt, written in the
#                        flow's final timing session by flow/corner_slack.tcl
# Output goes under $SIGNOFF_DIR when it is set (signoff's benches run there), else under
# build/flow/; the flow's work folder (orfs/) is emptied first, so no stale stage is reused.
# Two cores (NUM_CORES=2). A missing tool, report, corner or figure, or a failed flow, exits 1.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
die() { echo "flow/run.sh: $*" >&2; exit 1; }

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || die "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME has no ORFS Makefile"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || die "no sky130_fd_sc_hd Liberty under PDK_ROOT"

mkdir -p "$out" && out=$(cd "$out" && pwd) || die "cannot make $out"
work=$out/orfs
log=$out/flow_make.log
rm -rf "$work" && mkdir -p "$work" || die "cannot make $work"
export TMPDIR=/tmp

start_s=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2) >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    die "the flow failed; log: $log"
fi
echo "flow/run.sh: flow finished in $(( $(date +%s) - start_s )) s; log: $log, output: $work"

python3 - "$work" <<'EOF' || exit 1
import json, math, os, re, sys
work = sys.argv[1]
sub = "sky130hd/pt_trim_ctrl/base"
logs, reports, results = (os.path.join(work, d, sub) for d in ("logs", "reports", "results"))

def fail(msg):
    sys.exit(f"flow/run.sh: {msg}")

def read(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    return open(path).read()

# Detailed-routing violations: the metric, checked against the DRC report's entries.
metrics = json.loads(read(os.path.join(logs, "5_2_route.json")))
drc = metrics.get("detailedroute__route__drc_errors")
if not isinstance(drc, int):
    fail("no detailedroute__route__drc_errors in 5_2_route.json")
listed = len(re.findall(r"^\s*violation type:", read(os.path.join(reports, "5_route_drc.rpt")), re.M))
if listed != drc:
    fail(f"5_route_drc.rpt lists {listed} violations, the metrics {drc}")

# Derates from the written-out SDC. Without -cell_delay/-net_delay/-cell_check a line covers
# cell and net delays; without -data/-clock, both; without -rise/-fall, both. A later line wins.
derate = {}
for line in read(os.path.join(results, "6_final.sdc")).splitlines():
    if not line.startswith("set_timing_derate"):
        continue
    words = line.split()
    flags = {w for w in words if w.startswith("-")}
    values = [w for w in words[1:] if not w.startswith("-") and not w.startswith("[")]
    if len(values) != 1 or len(flags & {"-early", "-late"}) != 1:
        fail(f"cannot read the derate line: {line}")
    try:
        value = float(values[0])
    except ValueError:
        fail(f"cannot read the derate line: {line}")
    kinds = [k for k in ("cell_delay", "net_delay") if "-" + k in flags] or \
            ([] if "-cell_check" in flags else ["cell_delay", "net_delay"])
    paths = [p for p in ("data", "clock") if "-" + p in flags] or ["data", "clock"]
    edges = [e for e in ("rise", "fall") if "-" + e in flags] or ["rise", "fall"]
    side = "early" if "-early" in flags else "late"
    for k in kinds:
        for p in paths:
            for e in edges:
                derate[(k, p, e, side)] = value
pct = []
for k in ("cell_delay", "net_delay"):
    for p in ("data", "clock"):
        for e in ("rise", "fall"):
            for side in ("early", "late"):
                if (k, p, e, side) not in derate:
                    fail(f"6_final.sdc sets no {side} derate on {k} ({p}, {e})")
                v = derate[(k, p, e, side)]
                pct.append((1.0 - v if side == "early" else v - 1.0) * 100.0)

# Each corner's worst setup and hold slack.
slack = {}
for line in read(os.path.join(reports, "6_finish_corners.rpt")).splitlines():
    m = re.match(r"^(setup|hold)_slack (\w+) = (\S+)$", line)
    if m:
        try:
            slack[(m.group(1), m.group(2))] = float(m.group(3))
        except ValueError:
            fail(f"cannot read the slack line: {line}")
        if not math.isfinite(slack[(m.group(1), m.group(2))]):
            fail(f"no finite slack in: {line}")

# Every figure is read before any is printed.
figures = [("route_violations", str(drc)), ("derate_pct", f"{min(pct):.2f}")]
for corner in ("slow", "fast"):
    for kind in ("setup", "hold"):
        if (kind, corner) not in slack:
            fail(f"6_finish_corners.rpt has no {kind} slack at corner {corner}")
        figures.append((f"{kind}_slack_{corner}_ns", f"{slack[(kind, corner)]:.4f}"))
for name, value in figures:
    print(f"{name} = {value}")
EOF
