"""Peltrim logic bench: the trim logic (rtl/pt_trim_ctrl.sv) against the model's VREF(k), in Icarus.

The command of bench `logic` (signoff/peltrim.toml), row logic_bench. For each parameter set typed
into tests/cases/logic/ it calls the model (model/peltrim_model.py) for VREF(k), k = 0..63, at
27 C, draws the comparator's offset and noise with fixed seeds, takes the expected code of every
search from the model's own emulation of it (pm.sar, same VTST, offset and noise), writes the
cases for the SystemVerilog bench benches/logic/tb_pt_trim_ctrl.sv, compiles it with the logic
(iverilog -g2012), runs it (vvp) and reads its result. Work files go to $SIGNOFF_DIR.

Cases of each set (kinds of the SV bench):
  fused    reset, no start, otp_code through all 64 codes and their complements; trim follows
  search   VTST 50 mV and one LSB below code 0's threshold, at each code k's threshold and a
           quarter LSB either side (threshold: VREF(k) + the search's offset), one LSB and 50 mV
           above code 63's, and at the tester's level VTST = 0.6008 V
  held     start held high for 50 clocks after done, then a search at another VTST (low, then high)
  during   a second rising edge of start landing on each of E2..E8: ignored
  reset    rst_n low at sixteen points of a search, start high through it and after
Each search draws one comparator offset (sigma 2 mV, the specification's limit of row
comparator_offset, about the set's vcos) and six noise values (the set's noise_vrms), which the SV
bench adds decision by decision; otp_code and the start and stop phases are drawn too.

Prints the sets' VREF ranges, the case counts, a line for each failed case, and "failures = N",
the failed checks over all cases. Exits non-zero only when it cannot run: a missing or unreadable
parameter set, a missing tool, a compile error, a crash or time-out, no result line, or a result
that does not match the cases written.
Usage: python3 benches/logic/run_logic.py [--cases DIR]   (SIGNOFF_DIR must be set)
"""

import argparse
import re
import struct
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True          # nothing is written into the project's folders at run time
sys.path.insert(0, str(ROOT / "model"))
import peltrim_model as pm  # noqa: E402
import icarus  # noqa: E402

BENCH = ROOT / "benches" / "logic" / "tb_pt_trim_ctrl.sv"
SETS = ("tt", "ss_hr", "ff_lr", "untrim_lo", "untrim_hi")   # tests/cases/logic/NAME.toml
SEED = 2600            # set i draws from numpy default_rng(SEED + i)
SIGMA_COS = 2.0e-3     # comparator offset sigma, V: the specification's limit (comparator_offset)
FAR = 0.050            # V beyond the range's ends
KINDS = {"search": 1, "held": 2, "during": 3, "reset": 4, "fused": 5}
VVP_TIMEOUT_S = 900


def hexd(x):
    """A double as 16 hex digits (IEEE-754, big-endian), for the SV bench's $bitstoreal."""
    return struct.pack(">d", float(x)).hex()


def fail(msg):
    print(f"run_logic: {msg}", file=sys.stderr)
    sys.exit(2)


class Cases:
    """The case list: one line a case for the SV bench, and a name for the report."""

    def __init__(self):
        self.lines, self.names, self.kinds = [], [], []

    def add(self, kind, name, set_i, otp, ph1, ph2, aux=0, vtst=0.0, vcos=0.0, noise=(0.0,) * 6,
            code=0):
        case_id = len(self.lines)
        fields = [KINDS[kind], case_id, set_i, otp, round(ph1 * 1e6), round(ph2 * 1e6), aux]
        words = [str(f) for f in fields] + [hexd(vtst), hexd(vcos)] + [hexd(n) for n in noise]
        self.lines.append(" ".join(words + [str(code)]))
        self.names.append(name)
        self.kinds.append(kind)


def make_set_cases(cases, set_i, p, rng):
    """All cases of one parameter set; returns the set's VREF table, the codes its searches must
    end on, and how many of them the noise moved (against the same search without noise)."""
    vref = np.asarray(pm.table(p), dtype=float)
    codes, moved = set(), [0]
    lsb = np.diff(vref)
    sigma_n = float(p.noise_vrms)

    def draw():
        return dict(vcos=float(p.vcos + rng.normal(0.0, SIGMA_COS)),
                    noise=rng.normal(0.0, sigma_n, 6), otp=int(rng.integers(0, 64)),
                    ph1=float(rng.uniform(0.05, 0.95)), ph2=float(rng.uniform(0.05, 0.95)))

    def search(kind, what, vtst_of, aux=None):
        d = draw()
        vtst = float(vtst_of(d["vcos"]))
        code = int(pm.sar(vref, vtst, d["vcos"], d["noise"]))
        codes.add(code)
        moved[0] += code != int(pm.sar(vref, vtst, d["vcos"]))
        if aux is None:
            aux = int(rng.integers(-2, 11))          # start falls after E(aux)
        name = (f"{p.name} {kind} VTST = {vtst:.6f} V ({what}), vcos = {1e3 * d['vcos']:+.3f} mV, "
                f"otp {d['otp']:06b}: expected code {code}")
        cases.add(kind, name, set_i, d["otp"], d["ph1"], d["ph2"], aux, vtst, d["vcos"],
                  d["noise"], code)
        return code

    d = draw()
    cases.add("fused", f"{p.name} fused: reset, otp_code through 64 codes and complements", set_i,
              d["otp"], d["ph1"], d["ph2"])

    search("search", "the tester's VTST", lambda c: pm.VTST)
    search("search", "50 mV below code 0", lambda c: vref[0] + c - FAR)
    search("search", "1 LSB below code 0", lambda c: vref[0] + c - lsb[0])
    for k in range(64):
        step = lsb[k - 1] if k > 0 else lsb[0]
        for frac, what in ((-0.25, "- 1/4 LSB"), (0.0, ""), (0.25, "+ 1/4 LSB")):
            search("search", f"code {k}'s threshold {what}".rstrip(),
                   lambda c, k=k, f=frac, s=step: vref[k] + c + f * s)
    search("search", "1 LSB above code 63", lambda c: vref[63] + c + lsb[62])
    search("search", "50 mV above code 63", lambda c: vref[63] + c + FAR)

    k1, k2 = (int(k) for k in rng.choice(np.arange(1, 63), size=2, replace=False))
    search("held", f"code {k1}'s threshold + 1/4 LSB, start high 50 clocks after done",
           lambda c: vref[k1] + c + 0.25 * lsb[k1 - 1], aux=0)
    search("search", f"code {k2}'s threshold + 1/4 LSB, after the held start",
           lambda c: vref[k2] + c + 0.25 * lsb[k2 - 1])
    for j in range(2, 9):
        k = int(rng.integers(0, 64))
        search("during", f"code {k}'s threshold + 1/4 LSB, second start edge on E{j}",
               lambda c, k=k: vref[k] + c + 0.25 * lsb[max(k - 1, 0)], aux=j)
    for a in range(16):
        k = int(rng.integers(0, 64))
        search("reset", f"code {k}'s threshold + 1/4 LSB, reset at E0 + {0.5 * a + 0.2:.1f} T",
               lambda c, k=k: vref[k] + c + 0.25 * lsb[max(k - 1, 0)], aux=a)
    return vref, codes, moved[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", default=str(ROOT / "tests" / "cases" / "logic"),
                    help="folder of the parameter sets (default tests/cases/logic)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()

    work = icarus.work_dir(BENCH, fail)

    cases, tables = Cases(), []
    print(f"logic: parameter sets {' '.join(SETS)} from {args.cases}; "
          f"seeds {SEED}..{SEED + len(SETS) - 1}")
    for i, name in enumerate(SETS):
        path = Path(args.cases) / f"{name}.toml"
        if not path.is_file():
            fail(f"parameter set {path} is missing")
        try:
            p = pm.Params.load(path)
            n0 = len(cases.lines)
            vref, codes, moved = make_set_cases(cases, i, p, np.random.default_rng(SEED + i))
        except (ValueError, TypeError, KeyError) as err:
            fail(f"parameter set {path} is not a whole parameter set ({type(err).__name__}: {err})")
        if vref.shape != (64,) or not np.all(np.isfinite(vref)) or not np.all(np.diff(vref) > 0):
            fail(f"parameter set {path}: VREF(k) is not 64 finite values rising with k")
        mid = float(p.vref(pm.T0_C, 31.5))
        tester = int(pm.sar(vref, pm.VTST))
        print(f"set {name}: VREF(0) = {vref[0]:.6f} V, VREF(31.5) = {mid:.6f} V "
              f"({100 * (mid / pm.VREF_TARGET - 1):+.2f}% of 0.600 V), "
              f"VREF(63) = {vref[63]:.6f} V, LSB {1e3 * np.diff(vref).mean():.4f} mV; "
              f"tester's VTST gives code {tester} with no offset or noise")
        print(f"set {name}: {len(cases.lines) - n0} cases; their searches end on {len(codes)} "
              f"of the 64 codes; the noise moved {moved} of them off the code the same search "
              f"finds without it")
        tables.append(vref)

    vref_file, cases_file = work / "logic_vref.hex", work / "logic_cases.txt"
    vref_file.write_text("".join(hexd(v) + "\n" for t in tables for v in t))
    cases_file.write_text("\n".join(cases.lines) + "\n")
    counts = {k: cases.kinds.count(k) for k in KINDS}
    print("cases of each kind: " + ", ".join(f"{k} {n}" for k, n in counts.items()))
    print(f"cases = {len(cases.lines)}")

    status, out = icarus.run(BENCH, work, "logic", [f"+vref={vref_file}", f"+cases={cases_file}"],
                             VVP_TIMEOUT_S, fail)
    result = re.search(r"^RESULT cases = (\d+) checks = (\d+) failures = (\d+)$", out, re.M)
    if status != 0 or not result:
        fail(f"vvp ended with status {status} and no result line:\n{out[-3000:]}")
    n_cases, n_checks, n_failures = (int(g) for g in result.groups())
    failed = re.findall(r"^FAIL (-?\d+) (.*)$", out, re.M)
    if n_cases != len(cases.lines):
        fail(f"the SV bench ran {n_cases} cases of {len(cases.lines)}")
    if len(failed) != n_failures:
        fail(f"the SV bench counted {n_failures} failures but printed {len(failed)}")

    by_case = {}
    for cid, what in failed:
        by_case.setdefault(int(cid), []).append(what)
    for cid in sorted(by_case):
        name = cases.names[cid] if 0 <= cid < len(cases.names) else "outside any case"
        whats = by_case[cid]
        print(f"failed case {cid}: {name}: {len(whats)} failed checks, first: {whats[0]}")
    print(f"checks = {n_checks}")
    print(f"failed_cases = {len(by_case)}")
    print(f"failures = {n_failures}")
    print(f"logic: run time {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
