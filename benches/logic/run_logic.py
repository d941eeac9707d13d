"""Peltrim logic bench: the trim logic (rtl/pt_trim_ctrl.sv) against the model's VREF, in Icarus.

The command of bench `logic` (signoff/peltrim.toml), row logic_bench. For each parameter set typed
into tests/cases/logic/ it calls the model (model/peltrim_model.py) for VREF(k) at 27 C and for
VREF at T2 = 100 C against the TC code (tc_table), draws comparator offsets and noise with fixed
seeds, computes the result of every case by emulating the logic's decisions with the same draws,
writes the cases for the SystemVerilog bench benches/logic/tb_pt_trim_ctrl.sv, compiles it with
the logic and the tester's search (rtl/pt_search.sv), runs it and reads its result. Work files go
to $SIGNOFF_DIR.

Noise at a strobe is one flicker value for each decision window (kept whole below the window)
plus white noise drawn for each strobe. Prints the sets' VREF ranges, what the cases cover, a line
for each failed case, and "failures = N", the failed checks over all cases. Exits non-zero only
when it cannot run: a missing or unreadable parameter set, a missing tool, a compile error, a
crash or time-out, no result line, or a result that does not match the cases written.
Usage: python3 benches/logic/run_logic.py [--cases DIR]   (SIGNOFF_DIR must be set)
"""

import argparse
import re
import struct
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True          # nothing is written into the project's folders at run time
sys.path.insert(0, str(ROOT / "model"))
import peltrim_model as pm  # noqa: E402
import icarus  # noqa: E402

BENCH = ROOT / "benches" / "logic" / "tb_pt_trim_ctrl.sv"
SOURCES = [ROOT / "rtl" / "pt_trim_ctrl.sv", ROOT / "rtl" / "pt_search.sv"]
SETS = ("tt", "ss_hr", "ff_lr", "untrim_lo", "untrim_hi")   # tests/cases/logic/NAME.toml
SEED = 2600            # set i draws from numpy default_rng(SEED + i)
SIGMA_COS = 2.0e-3     # comparator offset sigma, V: the specification's limit (comparator_offset)
FAR = 0.050            # V beyond the range's ends
VVP_TIMEOUT_S = 900
KINDS = {"search": 1, "held": 2, "during": 3, "reset": 4, "fused": 5, "compare": 6,
         "tester": 7, "readback": 8, "idle": 9}
MODES = {"magnitude": 0, "compare": 1, "tc": 2, "idle": 3}

# TC code at the second insertion
T2_C = 100.0

# the tester's search of VTST (rtl/pt_search.sv)
SEARCH_BITS = 10
SEARCH_LOW, SEARCH_SPAN = 0.592, 0.016
SEARCH_LSB = SEARCH_SPAN / 2 ** SEARCH_BITS


def hexd(x):
    """A double as 16 hex digits (IEEE-754, big-endian), for the SV bench's $bitstoreal."""
    return struct.pack(">d", float(x)).hex()


def fail(msg):
    print(f"run_logic: {msg}", file=sys.stderr)
    sys.exit(2)


def strobes_of(votes):
    return 2 ** (votes + 1) - 1


def tc_table(p, code, t2=T2_C):
    """VREF at t2 for TC codes 0..63 at trim code `code`: the model's VREF(t2, code, s), its TC
    ladder at each code."""
    return np.asarray(p.vref(t2, code, np.arange(pm.CODES)), dtype=float)


# ---- emulation of the decisions, in the bench's order of arithmetic
def majority(v, vcos, noise, vtst):
    ones = sum(bool(v + vcos + n > vtst) for n in noise)
    return 2 * ones > len(noise)


def sar_votes(table, vtst, vcos, noise, n):
    """A 6-bit search of `table` (magnitude or TC), n strobes a decision, noise at each strobe."""
    code = 0
    for step, bit in enumerate(range(pm.BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        if not majority(table[trial], vcos, noise[step * n:(step + 1) * n], vtst):
            code = trial
    return code


def tester_search(v, vcos, noise, n):
    """The tester's search of VTST on compare-mode decisions read inverted (VTST drives INN)."""
    code, mask = 1 << (SEARCH_BITS - 1), 1 << (SEARCH_BITS - 1)
    for w in range(SEARCH_BITS):
        vtst = SEARCH_LOW + code * SEARCH_LSB
        above = not majority(v, vcos, noise[w * n:(w + 1) * n], vtst)
        code = ((code & ~mask) if above else code) | (mask >> 1)
        mask >>= 1
    return code


# ---- timing of a case, from E0 (the edge that takes the start)
def window_len(mode, n):
    return n if mode == 0 else n + 1


def end_edge(mode, n):
    """The edge of done in modes 0 and 2."""
    return 2 + 6 * window_len(mode, n)


def strobe_periods(mode, n, until):
    """Strobe periods E(p)..E(p + 1) with p < until (a period strobes at E(p) + T/2)."""
    length = window_len(mode, n)
    return [p for p in range(2, until) if mode == 0 or (p - 2) % length != 0]


class Cases:
    """The case list: one line a case for the SV bench, and a name for the report."""

    def __init__(self):
        self.lines, self.names, self.kinds, self.modes, self.votes = [], [], [], [], []
        self.n_tables = 0

    def add(self, kind, name, set_i, mode=0, votes=0, otp=0, otc=0, ph1=0.5, ph2=0.5, aux=0,
            aux2=0, pins_at=-1, pins_to=0, t_trim=0, t_tc=0, expect=0, vcos=0.0, vtst=(),
            noise=()):
        case_id = len(self.lines)
        ints = [KINDS[kind], case_id, set_i, mode, votes, otp, otc, round(ph1 * 1e6),
                round(ph2 * 1e6), aux, aux2, pins_at, pins_to, t_trim, t_tc, expect, len(vtst),
                len(noise)]
        words = [str(i) for i in ints] + [hexd(vcos)] + [hexd(v) for v in vtst]
        self.lines.append(" ".join(words + [hexd(n) for n in noise]))
        self.names.append(name)
        self.kinds.append(kind)
        self.modes.append(mode)
        self.votes.append(votes)


def load_set(path):
    """A parameter set and its [noise] table (white and flicker V rms)."""
    try:
        data = tomllib.loads(path.read_text())
        noise = data.pop("noise")
        white, flicker = float(noise.pop("white_vrms")), float(noise.pop("flicker_vrms"))
        if noise:
            raise KeyError(f"unknown noise keys {sorted(noise)}")
        res = {w: pm.Resistor(**data.pop(w)) for w in pm.WIDTHS}
        p = pm.Params(**data, **res)
    except (OSError, tomllib.TOMLDecodeError, ValueError, TypeError, KeyError) as err:
        fail(f"parameter set {path} is not a whole parameter set ({type(err).__name__}: {err})")
    total = float(p.noise_vrms)
    if not (white > 0 and flicker > 0 and abs(np.hypot(white, flicker) / total - 1) < 0.01):
        fail(f"parameter set {path}: white {white} and flicker {flicker} V rms do not make up "
             f"noise_vrms {total}")
    return p, white, flicker


def make_set_cases(cases, set_i, p, white, flicker, rng, b_tt):
    """All cases of one parameter set; returns its tables and a few figures for the report."""
    vref = np.asarray(pm.table(p), dtype=float)
    if vref.shape != (64,) or not np.all(np.isfinite(vref)) or not np.all(np.diff(vref) > 0):
        fail(f"parameter set {p.name}: VREF(k) is not 64 finite values rising with k")
    lsb = np.diff(vref)
    trimmed = int(pm.sar(vref, pm.VTST))
    fused = trimmed if trimmed != 32 else 33          # insertion 2 runs with M != 32
    t2 = tc_table(p, fused)
    step = float(t2[1] - t2[0])
    t_trim, t_tc = 2 * set_i, 2 * set_i + 1
    info = dict(codes=set(), moved=0, tc_codes=set(), tester=[], fused=fused, step=step)

    def noise(windows, n, scale=1.0):
        f = rng.normal(0.0, flicker * scale, windows)
        w = rng.normal(0.0, white * scale, (windows, n))
        return (f[:, np.newaxis] + w).ravel()

    def draw():
        return dict(vcos=float(p.vcos + rng.normal(0.0, SIGMA_COS)), otp=int(rng.integers(0, 64)),
                    otc=int(rng.integers(0, 64)), ph1=float(rng.uniform(0.05, 0.95)),
                    ph2=float(rng.uniform(0.05, 0.95)))

    def search(kind, what, vtst_of, mode=0, votes=0, aux=None, noisy=True, pins=None):
        """A magnitude (mode 0) or TC (mode 2) search; vtst_of(vcos) gives VTST."""
        d, n = draw(), strobes_of(votes)
        vtst = float(vtst_of(d["vcos"]))
        table = vref if mode == 0 else t2
        otp = d["otp"] if mode == 0 else fused
        nz = noise(6, n) if noisy else np.zeros(6 * n)
        code = sar_votes(table, vtst, d["vcos"], nz, n)
        if n == 1 and code != int(pm.sar(table, vtst, d["vcos"], nz)):
            fail(f"the bench's emulation and pm.sar disagree on {p.name} {what}")
        if mode == 0:
            info["codes"].add(code)
            info["moved"] += code != sar_votes(table, vtst, d["vcos"], np.zeros(6 * n), n)
        else:
            info["tc_codes"].add(code)
        end = end_edge(mode, n)
        if aux is None:
            aux = int(rng.integers(-2, end + 3))       # start falls after E(aux)
        if kind == "reset":
            until = int(np.ceil(aux / 2 + 0.2 - 0.5))  # strobes before the reset
            nz = nz[:len(strobe_periods(mode, n, until))]
        pins_at, pins_to = (-1, 0) if pins is None else pins
        name = (f"{p.name} {kind} mode {mode} votes {n}: VTST = {vtst:.6f} V ({what}), "
                f"vcos = {1e3 * d['vcos']:+.3f} mV, otp {otp:06b}: expected code {code}")
        cases.add(kind, name, set_i, mode=mode, votes=votes, otp=otp, otc=d["otc"], ph1=d["ph1"],
                  ph2=d["ph2"], aux=aux, pins_at=pins_at, pins_to=pins_to, t_trim=t_trim,
                  t_tc=t_tc, expect=code, vcos=d["vcos"], vtst=[vtst], noise=nz)
        return code

    def compare(what, votes, windows, stop_at, vtsts, pins=None):
        """Compare mode at the fused code; start is seen low at E(stop_at)."""
        d, n = draw(), strobes_of(votes)
        length = window_len(1, n)
        done_windows = sum(1 for i in range(len(vtsts)) if 2 + (i + 1) * length < stop_at)
        nz = noise(len(vtsts), n)[:len(strobe_periods(1, n, stop_at))]
        bits = 0
        for i in range(done_windows):
            bits |= majority(vref[fused], d["vcos"], nz[i * n:(i + 1) * n], vtsts[i]) << i
        pins_at, pins_to = (-1, 0) if pins is None else pins
        name = (f"{p.name} compare votes {n}: {what}, {done_windows} decisions, start seen low "
                f"at E{stop_at}, vcos = {1e3 * d['vcos']:+.3f} mV: "
                f"expected {bits:0{max(done_windows, 1)}b}")
        cases.add("compare", name, set_i, mode=1, votes=votes, otp=fused, otc=d["otc"],
                  ph1=d["ph1"], ph2=d["ph2"], aux=stop_at - 3, aux2=done_windows,
                  pins_at=pins_at, pins_to=pins_to, t_trim=t_trim, t_tc=t_tc, expect=bits,
                  vcos=d["vcos"], vtst=vtsts, noise=nz)

    def tester(what, votes, noisy=True, otc=None, vcos=None):
        """Compare mode with the tester's search of VTST; start falls after the search's done."""
        d, n = draw(), strobes_of(votes)
        if vcos is not None:
            d["vcos"] = vcos
        length = window_len(1, n)
        stop_at = 3 + SEARCH_BITS * length + int(rng.integers(0, 3)) + 3
        windows = (stop_at - 2) // length + 1
        nz = noise(windows, n) if noisy else np.zeros(windows * n)
        nz = nz[:len(strobe_periods(1, n, stop_at))]
        code = tester_search(vref[fused], d["vcos"], nz, n)
        centre = SEARCH_LOW + code * SEARCH_LSB + SEARCH_LSB / 2
        threshold = vref[fused] + d["vcos"]
        info["tester"].append((n, noisy, (centre - threshold) / SEARCH_LSB))
        name = (f"{p.name} tester votes {n} ({what}): threshold {threshold:.6f} V, "
                f"expected code {code} (bin centre {centre:.6f} V)")
        cases.add("tester", name, set_i, mode=1, votes=votes, otp=fused,
                  otc=d["otc"] if otc is None else otc, ph1=d["ph1"], ph2=d["ph2"],
                  aux=stop_at - 3, t_trim=t_trim, t_tc=t_tc, expect=code, vcos=d["vcos"],
                  vtst=[SEARCH_LOW, SEARCH_LSB], noise=nz)
        return code, d["vcos"]

    def readback(what, otp, otc, expect):
        d = draw()
        cases.add("readback", f"{p.name} readback after reset: {what}", set_i, otp=otp, otc=otc,
                  ph1=d["ph1"], ph2=d["ph2"], expect=expect)

    def idle(what):
        d = draw()
        cases.add("idle", f"{p.name} idle: mode 3, {what}", set_i, mode=3,
                  votes=int(rng.integers(0, 4)), otp=d["otp"], otc=d["otc"], ph1=d["ph1"],
                  ph2=d["ph2"], aux=int(rng.integers(2, 12)))

    # ---- magnitude search, one strobe a decision (mode 0, votes 1)
    d = draw()
    cases.add("fused", f"{p.name} fused: reset, otp_code and otp_tc through 64 codes and "
              f"complements", set_i, otp=d["otp"], otc=d["otc"], ph1=d["ph1"], ph2=d["ph2"])
    search("search", "the tester's VTST", lambda c: pm.VTST)
    search("search", "50 mV below code 0", lambda c: vref[0] + c - FAR)
    search("search", "1 LSB below code 0", lambda c: vref[0] + c - lsb[0])
    for k in range(64):
        dk = lsb[k - 1] if k > 0 else lsb[0]
        for frac, what in ((-0.25, "- 1/4 LSB"), (0.0, ""), (0.25, "+ 1/4 LSB")):
            search("search", f"code {k}'s threshold {what}".rstrip(),
                   lambda c, k=k, f=frac, s=dk: vref[k] + c + f * s)
    search("search", "1 LSB above code 63", lambda c: vref[63] + c + lsb[62])
    search("search", "50 mV above code 63", lambda c: vref[63] + c + FAR)

    k1, k2 = (int(k) for k in rng.choice(np.arange(1, 63), size=2, replace=False))
    search("held", f"code {k1}'s threshold + 1/4 LSB, start high 50 clocks after done",
           lambda c: vref[k1] + c + 0.25 * lsb[k1 - 1], aux=0)
    idle("after a magnitude search: the found code stays")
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

    # ---- TC search at T2 (mode 2), every target and both ends, without noise
    for s in range(64):
        search("search", f"TC code {s}'s threshold + 1/2 step", mode=2, noisy=False,
               vtst_of=lambda c, s=s: t2[s] + c + 0.5 * step)
    for what, off in (("50 mV below TC code 0", -FAR), ("1 step below TC code 0", -step)):
        search("search", what, lambda c, o=off: t2[0] + c + o, mode=2, noisy=False)
    for what, off in (("1 step above TC code 63", step), ("50 mV above TC code 63", FAR)):
        search("search", what, lambda c, o=off: t2[63] + c + o, mode=2, noisy=False)

    # ---- votes against noise, magnitude and TC searches
    for votes in range(4):
        for _ in range(3):
            k = int(rng.integers(1, 64))
            search("search", f"code {k}'s threshold + 1/4 LSB, noise", votes=votes,
                   vtst_of=lambda c, k=k: vref[k] + c + 0.25 * lsb[k - 1])
            s = int(rng.integers(0, 64))
            search("search", f"TC code {s}'s threshold + 1/4 step, noise", mode=2, votes=votes,
                   vtst_of=lambda c, s=s: t2[s] + c + 0.25 * step)

    # ---- TC search disturbed: held start, second start edge, reset
    s = int(rng.integers(0, 64))
    search("held", f"TC code {s}'s threshold + 1/2 step, start high 50 clocks after done",
           lambda c: t2[s] + c + 0.5 * step, mode=2, aux=0)
    for _ in range(2):
        votes = int(rng.integers(0, 2))
        s = int(rng.integers(0, 64))
        j = int(rng.integers(2, end_edge(2, strobes_of(votes)) + 1))
        search("during", f"TC code {s}'s threshold + 1/2 step, second start edge on E{j}",
               lambda c, s=s: t2[s] + c + 0.5 * step, mode=2, votes=votes, aux=j)
    for _ in range(3):
        votes = int(rng.integers(0, 3))
        s = int(rng.integers(0, 64))
        a = int(rng.integers(0, 2 * end_edge(2, strobes_of(votes))))
        search("reset", f"TC code {s}'s threshold + 1/2 step, reset at E0 + {0.5 * a + 0.2:.1f} T",
               lambda c, s=s: t2[s] + c + 0.5 * step, mode=2, votes=votes, aux=a)

    # ---- compare mode at the fused code, VTST moved each window
    sigma = float(np.hypot(white, flicker))
    for i in range(6):
        votes = i % 4
        n = strobes_of(votes)
        length = window_len(1, n)
        windows = int(rng.integers(0, 6))
        stop_at = 2 + windows * length + int(rng.integers(1, length + 1))
        vtsts = list(vref[fused] + rng.normal(0.0, 3 * sigma, windows + 1))
        compare(f"VTST about VREF({fused}) +- 3 sigma of the noise", votes, windows, stop_at,
                vtsts)
    for _ in range(3):
        votes = int(rng.integers(0, 3))
        length = window_len(1, strobes_of(votes))
        a = int(rng.integers(0, 2 * (2 + 3 * length)))
        stop_at = 2 + 3 * length + 12
        t_rst = 0.5 * a + 0.2
        vtsts = list(vref[fused] + rng.normal(0.0, 3 * sigma, 4))
        d_windows = sum(1 for i in range(3) if 2 + (i + 1) * length < t_rst)
        n = strobes_of(votes)
        nz = noise(4, n)[:len(strobe_periods(1, n, int(np.ceil(t_rst - 0.5))))]
        dd = draw()
        bits = sum(majority(vref[fused], dd["vcos"], nz[i * n:(i + 1) * n], vtsts[i]) << i
                   for i in range(d_windows))
        cases.add("reset", f"{p.name} reset mode 1 votes {n}: reset at E0 + {t_rst:.1f} T, "
                  f"{d_windows} decisions before it", set_i, mode=1, votes=votes, otp=fused,
                  otc=dd["otc"], ph1=dd["ph1"], ph2=dd["ph2"], aux=a, aux2=stop_at,
                  t_trim=t_trim, t_tc=t_tc, expect=bits, vcos=dd["vcos"], vtst=vtsts, noise=nz)

    # ---- mode and votes pins moved during a search: the next start takes them
    k = int(rng.integers(1, 64))
    search("search", f"code {k}'s threshold + 1/4 LSB, pins to mode 2 votes 7 at E5", votes=0,
           vtst_of=lambda c: vref[k] + c + 0.25 * lsb[k - 1], pins=(5, 2 * 4 + 2))
    s = int(rng.integers(0, 64))
    search("search", f"TC code {s}'s threshold + 1/4 step, votes 7, pins as set", mode=2,
           votes=2, vtst_of=lambda c: t2[s] + c + 0.25 * step, pins=(20, 0 * 4 + 1))
    k = int(rng.integers(1, 64))
    search("search", f"code {k}'s threshold + 1/4 LSB, votes 3, pins as set", votes=1,
           vtst_of=lambda c: vref[k] + c + 0.25 * lsb[k - 1], pins=(9, 1 * 4 + 0))
    length = window_len(1, 1)
    compare("pins to mode 0 votes 15 at E4, VTST alternating about VREF", 0, 4,
            2 + 4 * length + 1, [vref[fused] + (-1) ** i * 3 * sigma for i in range(5)],
            pins=(4, 0 * 4 + 3))
    idle("after compare mode")

    # ---- the tester's search of VTST in compare mode
    for votes in (1, 3):
        tester("noiseless", votes, noisy=False)
        for _ in range(2):
            tester("noise", votes)

    # ---- insertion 2 from power-up: M fused, V27 by the tester, TC search at T2, s fused
    readback(f"power-up, otp_code {fused} (M), otp_tc blank: TC 32", fused, 0, 32)
    v27_code, vcos = tester("insertion 2, V27", 3, otc=0)
    v27 = SEARCH_LOW + v27_code * SEARCH_LSB + SEARCH_LSB / 2
    vtst_t2 = v27 * (1 + b_tt) + 0.5 * step
    n = strobes_of(3)
    nz = noise(6, n)
    s = sar_votes(t2, vtst_t2, vcos, nz, n)
    dd = draw()
    cases.add("search", f"{p.name} search mode 2 votes {n}: insertion 2 at T2, VTST = V27 (1 + b) "
              f"+ 1/2 step = {vtst_t2:.6f} V, vcos = {1e3 * vcos:+.3f} mV: expected TC code {s}",
              set_i, mode=2, votes=3, otp=fused, otc=0, ph1=dd["ph1"], ph2=dd["ph2"],
              aux=int(rng.integers(-2, 10)), t_trim=t_trim, t_tc=t_tc, expect=s, vcos=vcos,
              vtst=[vtst_t2], noise=nz)
    readback(f"otp_code {fused} (M), otp_tc {s ^ 0b100000:06b} fused (s ^ 100000): TC {s}",
             fused, s ^ 0b100000, s)
    info["insertion2"] = (v27_code, s)
    return [vref, t2], info


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", default=str(ROOT / "tests" / "cases" / "logic"),
                    help="folder of the parameter sets (default tests/cases/logic)")
    args = ap.parse_args(argv)
    t0 = time.monotonic()

    work = icarus.work_dir(BENCH, SOURCES, fail)

    sets = []
    for name in SETS:
        path = Path(args.cases) / f"{name}.toml"
        if not path.is_file():
            fail(f"parameter set {path} is missing")
        sets.append(load_set(path))
    p_tt = sets[0][0]
    m_tt = int(pm.sar(pm.table(p_tt), pm.VTST))
    b_tt = float(p_tt.vref(T2_C, m_tt) / p_tt.vref(pm.T0_C, m_tt) - 1)

    cases, tables = Cases(), []
    print(f"logic: parameter sets {' '.join(SETS)} from {args.cases}; "
          f"seeds {SEED}..{SEED + len(SETS) - 1}")
    print(f"logic: TC code at T2 = {T2_C:.0f} C through the model's TC ladder, VREF(T2, M, s); "
          f"b = VREF(T2)/VREF(27 C) - 1 = {1e6 * b_tt:+.1f} ppm from set tt at code {m_tt}")
    for i, (p, white, flicker) in enumerate(sets):
        n0 = len(cases.lines)
        set_tables, info = make_set_cases(cases, i, p, white, flicker,
                                          np.random.default_rng(SEED + i), b_tt)
        vref, t2 = set_tables
        mid = float(p.vref(pm.T0_C, 31.5))
        print(f"set {p.name}: VREF(0) = {vref[0]:.6f} V, VREF(31.5) = {mid:.6f} V "
              f"({100 * (mid / pm.VREF_TARGET - 1):+.2f}% of 0.600 V), "
              f"VREF(63) = {vref[63]:.6f} V, LSB {1e3 * np.diff(vref).mean():.4f} mV; fused code M = {info['fused']}; "
              f"VREF(T2, M) {t2[0]:.6f} to {t2[63]:.6f} V, TC step {1e6 * info['step']:.1f} uV")
        print(f"set {p.name}: {len(cases.lines) - n0} cases; magnitude searches end on "
              f"{len(info['codes'])} of 64 codes (noise moved {info['moved']}), TC searches on "
              f"{len(info['tc_codes'])}; noise {1e6 * white:.0f} uV white, "
              f"{1e6 * flicker:.0f} uV flicker")
        for n, noisy, off in info["tester"]:
            print(f"set {p.name}: tester's search, votes {n}, {'noise' if noisy else 'noiseless'}: "
                  f"bin centre {off:+.2f} LSB from VREF(M) + vcos")
        print(f"set {p.name}: insertion 2: V27 code {info['insertion2'][0]}, TC code "
              f"{info['insertion2'][1]}")
        tables += set_tables

    vref_file, cases_file = work / "logic_vref.hex", work / "logic_cases.txt"
    vref_file.write_text("".join(hexd(v) + "\n" for t in tables for v in t))
    cases_file.write_text("\n".join(cases.lines) + "\n")
    counts = {k: cases.kinds.count(k) for k in KINDS}
    print("cases of each kind: " + ", ".join(f"{k} {n}" for k, n in counts.items()))
    by_mode = {m: cases.modes.count(v) for m, v in MODES.items()}
    print("cases of each mode: " + ", ".join(f"{m} {n}" for m, n in by_mode.items()))
    by_votes = {strobes_of(v): sum(1 for k, m, vv in zip(cases.kinds, cases.modes, cases.votes)
                                   if vv == v and m in (0, 1, 2) and k not in ("fused", "readback"))
                for v in range(4)}
    print("searches and compares by strobes a decision: "
          + ", ".join(f"{n} {c}" for n, c in by_votes.items()))
    print(f"cases = {len(cases.lines)}")

    status, out = icarus.run(BENCH, SOURCES, work, "logic",
                             [f"+vref={vref_file}", f"+cases={cases_file}"], VVP_TIMEOUT_S, fail)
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
