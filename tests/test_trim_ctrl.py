"""Tests of the trim logic pt_trim_ctrl.

Each case runs the built logic (build/cosim/pt_trim_ctrl_cosim.so) in ngspice's d_cosim with a
behavioural VREF(k, s) and a behavioural discrete-time comparator made of XSPICE elements, from
the deck template tests/cases/pt_trim_ctrl_behavioural.cir written into a temporary folder; the
logic's nodes come back as a VCD file (eprvcd) and are checked edge by edge.
"""

import re
import subprocess
from pathlib import Path

import pytest

from cosim_build import build_cosim

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "pt_trim_ctrl_behavioural.cir"
LIBRARY = ROOT / "build" / "cosim" / "pt_trim_ctrl_cosim.so"
TCLK = 20e-6            # 50 kHz trim clock; rising edges at (k + 1/2) TCLK
TOL = 0.2e-6            # edge alignment: bridge thresholds mid-edge (50 ns) plus model delays
NGSPICE_TIMEOUT_S = 120
TRIM = [f"trim{i}" for i in range(5, -1, -1)]
TC = [f"tc{i}" for i in range(5, -1, -1)]


@pytest.fixture(scope="module", autouse=True)
def built_library():
    """Make the d_cosim libraries from source (mk/build.mk); fail clearly if that cannot be done."""
    build_cosim([LIBRARY], "the trim logic")


def edge(k):
    """Time of the k-th rising clock edge."""
    return (k + 0.5) * TCLK


def pwl(points):
    """PWL list from (time, level) steps: each level holds until the next step, 10 ns edges."""
    out, level = ["0", str(points[0][1])], points[0][1]
    for t, new in points[1:]:
        out += [f"{t:.9g}", str(level), f"{t + 10e-9:.9g}", str(new)]
        level = new
    return " ".join(out)


class Trace:
    """Digital waveforms from an eprvcd file: name -> [(time s, value)], first entry at t = 0."""

    def __init__(self, path):
        ids, self.w, t, scale = {}, {}, 0.0, 1e-12
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "$timescale":
                assert words[1:3] == ["1", "ps"], line
            elif words[0] == "$var":
                ids[words[3]] = words[4]
                self.w[words[4]] = []
            elif words[0].startswith("#"):
                t = int(words[0][1:]) * scale
            elif len(words) == 1 and words[0][0] in "01xzXZ" and words[0][1:] in ids:
                self.w[ids[words[0][1:]]].append((t, words[0][0]))

    def at(self, name, t):
        value = None
        for when, v in self.w[name]:
            if when > t:
                break
            value = v
        return value

    def code(self, t, names=TRIM):
        bits = "".join(self.at(n, t) for n in names)
        assert set(bits) <= {"0", "1"}, f"{names[0][:-1]} unknown at {t}: {bits}"
        return int(bits, 2)

    def tc(self, t):
        return self.code(t, TC)

    def edges(self, name, rising=True):
        want = "1" if rising else "0"
        wf = self.w[name]
        return [t for (t, v), (_, p) in zip(wf[1:], wf) if v == want and p != want]

    def known(self, name, t0, t1):
        return all(v in "01" for t, v in self.w[name] if t0 <= t <= t1)


def bit_pwl(points, bit):
    """PWL list of one bit of a (time, value) step list."""
    return pwl([(t, (v >> bit) & 1) for t, v in points])


def simulate(tmp_path, start, tstop, target=((0, 20),), rst=((0, 0), (1.2 * TCLK, 1)),
             otp=0b101101, mode=((0, 0),), votes=((0, 0),), otc=0, tctarget=((0, 31.5),),
             flip=((0, 0),)):
    fields = {
        "SO": str(LIBRARY),
        "RST_PWL": pwl(list(rst)),
        "START_PWL": pwl(list(start)),
        "MODE1_PWL": bit_pwl(mode, 1),
        "MODE0_PWL": bit_pwl(mode, 0),
        "VOTES1_PWL": bit_pwl(votes, 1),
        "VOTES0_PWL": bit_pwl(votes, 0),
        "TARGET_PWL": pwl(list(target)),
        "TCTARGET_PWL": pwl(list(tctarget)),
        "FLIP_PWL": pwl(list(flip)),
        "TSTOP": f"{tstop:.9g}",
        "VCD": "trim.vcd",
    }
    for i in range(6):
        fields[f"OTP{i}"] = str((otp >> i) & 1)
        fields[f"OTC{i}"] = str((otc >> i) & 1)
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    assert "@" not in text, "a field of the deck template is not filled"
    (tmp_path / "trim.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", "trim.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=NGSPICE_TIMEOUT_S)
    out = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice status {run.returncode}:\n{out[-3000:]}"
    assert not re.search(r"failed to load|mismatched", out), out[-3000:]
    return Trace(tmp_path / "trim.vcd")


def check_search(tr, t_start, target, before, active_before=False, strobes=1):
    """One magnitude search from a start rising at t_start, TRIM = before until it acts, `strobes`
    a decision; returns (E0, the edge of done)."""
    clk = tr.edges("clk")
    # two synchronising flops and the edge flop: the third rising edge after start acts
    e0 = [t for t in clk if t > t_start][2]
    assert tr.code(e0 - TOL) == before, "TRIM before the search is not the code it held"
    assert tr.at("trim_active", e0 - TOL) == ("1" if active_before else "0")
    assert tr.at("trim_active", e0 + TOL) == "1", "trim_active did not rise at E0"
    assert tr.at("cmp_en", e0 + TOL) == "1"
    assert tr.code(e0 + TOL) == 0b100000
    e8 = e0 + (2 + 6 * strobes) * TCLK
    done_rises = [t for t in tr.edges("done") if t > e0]
    assert done_rises and abs(done_rises[0] - e8) < TOL, f"done at {done_rises}, expected {e8}"
    assert tr.at("cmp_en", e8 - TOL) == "1" and tr.at("cmp_en", e8 + TOL) == "0"
    # 6 V strobes, bits 5..0: high from the falling edge to the next rising edge of E2..E8
    rises = [t for t in tr.edges("cmp_clk") if e0 <= t <= e8 + TOL]
    falls = [t for t in tr.edges("cmp_clk", rising=False) if e0 <= t <= e8 + TOL]
    assert len(rises) == 6 * strobes and len(falls) == 6 * strobes, (rises, falls)
    for k, (r, f) in enumerate(zip(rises, falls)):
        assert abs(r - (e0 + (2 + k + 0.5) * TCLK)) < TOL, f"strobe {k} rises at {r}"
        assert abs(f - (e0 + (3 + k) * TCLK)) < TOL, f"strobe {k} falls at {f}"
    found = tr.code(e8 + TOL)
    assert found == target, f"search found {found}, expected {target}"
    return e0, e8


@pytest.mark.parametrize("target", (0, 1, 15, 31, 32, 48, 62, 63))
def test_search_finds_target_code(tmp_path, target):
    t_start = edge(4) + 0.3 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1), (t_start + 3 * TCLK, 0)),
                  tstop=edge(20), target=((0, target),), otp=0b010110)
    e0, e8 = check_search(tr, t_start, target, before=0b010110)
    # code held for fusing, trim_active stays, no further strobe
    assert tr.code(edge(20) - TOL) == target
    assert tr.at("trim_active", edge(20) - TOL) == "1"
    assert not [t for t in tr.edges("cmp_clk") if t > e8 + TOL]
    print(f"target {target}: found {tr.code(e8 + TOL)}, done {1e6 * (e8 - e0):.1f} us after E0")


def test_start_held_high_keeps_code(tmp_path):
    """start high for 40 clocks after done: no second search, the code does not move."""
    t_start = edge(4) + 0.3 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1)), tstop=edge(60),
                  target=((0, 37),))
    e0, e8 = check_search(tr, t_start, 37, before=0b101101)
    assert edge(60) - e8 >= 40 * TCLK
    for k in range(41):
        assert tr.code(e8 + k * TCLK + TOL) == 37
    assert len(tr.edges("trim_active")) == 1
    assert len(tr.edges("cmp_en")) == 1
    assert len(tr.edges("cmp_clk")) == 6
    assert tr.at("done", edge(60) - TOL) == "1"


def test_start_during_search_ignored(tmp_path):
    """A second rising edge of start inside the search changes nothing."""
    t_start = edge(4) + 0.3 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1), (t_start + 4 * TCLK, 0),
                                   (t_start + 6 * TCLK, 1), (t_start + 30 * TCLK, 0)),
                  tstop=edge(40), target=((0, 9),))
    check_search(tr, t_start, 9, before=0b101101)
    assert len(tr.edges("cmp_clk")) == 6
    assert len(tr.edges("done")) == 1
    assert tr.code(edge(40) - TOL) == 9


def test_start_low_then_high_searches_again(tmp_path):
    """After done, start low and high again runs a new search against the new VTST."""
    t1 = edge(4) + 0.3 * TCLK
    t2 = edge(24) + 0.6 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t1, 1), (t1 + 3 * TCLK, 0), (t2, 1)),
                  tstop=edge(40), target=((0, 44), (edge(18), 5)))
    check_search(tr, t1, 44, before=0b101101)
    check_search(tr, t2, 5, before=44, active_before=True)
    assert tr.code(edge(40) - TOL) == 5


def test_reset_returns_trim_to_otp_code(tmp_path):
    """rst_n after a search: trim_active, cmp_en, cmp_clk and done low, TRIM = otp_code at once,
    and nothing restarts while start stays high; a new start edge searches again."""
    otp = 0b101101
    t_start = edge(4) + 0.3 * TCLK
    t_rst = edge(20) + 0.25 * TCLK
    t_low = edge(34) + 0.4 * TCLK
    t_again = edge(38) + 0.4 * TCLK
    tr = simulate(tmp_path,
                  start=((0, 0), (t_start, 1), (t_low, 0), (t_again, 1)),
                  rst=((0, 0), (1.2 * TCLK, 1), (t_rst, 0), (t_rst + 2 * TCLK, 1)),
                  tstop=edge(52), target=((0, 22),), otp=otp)
    check_search(tr, t_start, 22, otp)
    assert tr.code(t_rst - TOL) == 22
    # asynchronous: cleared within the reset, before any clock edge
    for t in (t_rst + 0.1 * TCLK, t_rst + 1.5 * TCLK, t_low - TOL):
        assert tr.at("trim_active", t) == "0"
        assert tr.at("cmp_en", t) == "0"
        assert tr.at("cmp_clk", t) == "0"
        assert tr.at("done", t) == "0"
        assert tr.code(t) == otp, f"TRIM {tr.code(t):06b} is not otp_code {otp:06b} at {t}"
    for name in ("trim_active", "cmp_en", "cmp_clk", "done", *TRIM):
        assert tr.known(name, 0.0, edge(52)), f"{name} unknown"
    # start was high through the reset: it must go low and rise again
    assert not [t for t in tr.edges("trim_active") if t_rst < t < t_again]
    check_search(tr, t_again, 22, otp)


def test_start_high_at_power_on_starts_nothing(tmp_path):
    """start already high when rst_n rises: no search until start falls and rises."""
    otp = 0b011010
    tr = simulate(tmp_path, start=((0, 1), (edge(12) + 0.4 * TCLK, 0)), tstop=edge(16),
                  otp=otp)
    assert not tr.edges("trim_active")
    assert not tr.edges("cmp_en")
    assert not tr.edges("cmp_clk")
    for k in range(16):
        assert tr.code(edge(k) + TOL) == otp


# ---- votes: a decision is the majority of 1, 3, 7 or 15 strobes
def sar_with_flips(target, strobes, flipped):
    """The magnitude search by hand: strobe j (from 0) inverted when j is in flipped."""
    code, j = 0, 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        ones = 0
        for _ in range(strobes):
            ones += (trial > target) != (j in flipped)
            j += 1
        if 2 * ones < strobes:
            code = trial
    return code


def strobe_flips(e0, flipped):
    """FLIP_PWL steps: high around the strobes (E(2 + j) + T/2, magnitude search) listed."""
    points = [(0, 0)]
    for j in sorted(flipped):
        t = e0 + (2 + j + 0.5) * TCLK
        points += [(t - 0.25 * TCLK, 1), (t + 0.25 * TCLK, 0)]
    return points


@pytest.mark.parametrize("votes", (1, 2, 3))
@pytest.mark.parametrize("flips", ("minority", "majority"))
def test_votes_take_the_majority(tmp_path, votes, flips):
    """V = 2^(votes + 1) - 1 strobes a bit: (V - 1)/2 wrong strobes in every window leave the code;
    (V + 1)/2 wrong ones in bit 4's window invert its decision."""
    v, target = 2 ** (votes + 1) - 1, 37
    t_start = edge(4) + 0.3 * TCLK
    e0 = edge(7)
    if flips == "minority":
        flipped = {w * v + 2 * i for w in range(6) for i in range((v - 1) // 2)}
    else:
        flipped = {v + i for i in range((v + 1) // 2)}
    want = sar_with_flips(target, v, flipped)
    assert (want == target) == (flips == "minority")
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1), (t_start + 3 * TCLK, 0)),
                  tstop=edge(12 + 6 * v), target=((0, target),), votes=((0, votes),),
                  flip=strobe_flips(e0, flipped))
    e0_seen, e_done = check_search(tr, t_start, want, before=0b101101, strobes=v)
    assert abs(e0_seen - e0) < TOL
    assert not tr.edges("valid"), "valid pulsed in a magnitude search"
    print(f"votes {votes} (V = {v}), {flips} flipped: code {want}, done at E{2 + 6 * v}")


# ---- the TC code: TC = tc_active ? sar_tc : otp_tc ^ 100000
@pytest.mark.parametrize("s", (0, 1, 31, 32, 45, 63))
def test_fused_tc_reads_back_through_the_xor(tmp_path, s):
    """otp_tc = s ^ 100000 after reset gives TC = s; a blank part (otp_tc = 0) sits at 32."""
    otc = s ^ 0b100000
    tr = simulate(tmp_path, start=((0, 0),), tstop=edge(6), otp=0b010011, otc=otc)
    for k in range(1, 6):
        assert tr.tc(edge(k) + TOL) == s, f"otp_tc {otc:06b}: TC {tr.tc(edge(k) + TOL)}"
        assert tr.code(edge(k) + TOL) == 0b010011
        assert tr.at("tc_active", edge(k) + TOL) == "0"
    assert not tr.edges("cmp_en")


def check_windows(tr, e0, strobes, windows):
    """Modes 1 and 2: after two bias clocks, each window is one settling period and `strobes`
    strobe periods; valid is high for exactly one clock at each window's end. Returns the
    decisions read at those edges."""
    period = strobes + 1
    ends = [e0 + (2 + (w + 1) * period) * TCLK for w in range(windows)]
    rises = [t for t in tr.edges("valid") if t > e0]
    falls = [t for t in tr.edges("valid", rising=False) if t > e0]
    assert len(rises) >= windows, f"{len(rises)} valid pulses, expected {windows}"
    for w, t in enumerate(ends):
        assert abs(rises[w] - t) < TOL, f"window {w}: valid rose at {rises[w]}, expected {t}"
        assert abs(falls[w] - t - TCLK) < TOL, f"window {w}: valid not one clock wide"
        strobe = [r for r in tr.edges("cmp_clk") if t - period * TCLK < r < t]
        assert len(strobe) == strobes, f"window {w}: {len(strobe)} strobes"
        assert abs(strobe[0] - (t - (strobes - 0.5) * TCLK)) < TOL, "no settling period"
    return [tr.at("decision", t + TOL) for t in ends]


@pytest.mark.parametrize("target", (0, 1, 20, 31, 32, 62, 63))
def test_tc_search_finds_target(tmp_path, target):
    """Mode 2 with the trim code fused at 44: TRIM stays 44, TC = 100000 from E0, one window a
    bit, done with cmp_en low at E14, TC held and tc_active high after."""
    otp, t_start = 44, edge(4) + 0.3 * TCLK
    e0 = edge(7)
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1)), tstop=edge(30), otp=otp,
                  mode=((0, 2),), target=((0, otp - 0.5),), tctarget=((0, target),))
    assert tr.tc(e0 - TOL) == 32 and tr.at("tc_active", e0 - TOL) == "0"
    assert tr.tc(e0 + TOL) == 32 and tr.at("tc_active", e0 + TOL) == "1"
    assert tr.at("cmp_en", e0 + TOL) == "1"
    decisions = check_windows(tr, e0, 1, 6)
    e_done = e0 + 14 * TCLK
    assert [t for t in tr.edges("done") if t > e0][0] == pytest.approx(e_done, abs=TOL)
    assert tr.at("cmp_en", e_done - TOL) == "1" and tr.at("cmp_en", e_done + TOL) == "0"
    found = tr.tc(e_done + TOL)
    assert found == target, f"TC search found {found}, expected {target}"
    # a decision of 1 (VREF above VTST) cleared the bit under test
    code = 0
    for i, d in enumerate(decisions):
        if d == "0":
            code |= 1 << (5 - i)
    assert code == target
    for t in (edge(2), e0 + TOL, e_done + TOL, edge(29)):
        assert tr.code(t) == otp, "TRIM left the fused code"
    assert tr.tc(edge(29)) == target and tr.at("tc_active", edge(29)) == "1"
    assert len(tr.edges("cmp_clk")) == 6 and len(tr.edges("valid")) == 6


@pytest.mark.parametrize("votes", (0, 1))
def test_compare_mode_decides_while_start_is_high(tmp_path, votes):
    """Mode 1: TRIM at the fused code, a decision a window with its one-clock valid, VTST moved
    between windows; start low ends it with done and cmp_en low."""
    v, otp, t_start = 2 ** (votes + 1) - 1, 40, edge(4) + 0.3 * TCLK
    e0 = edge(7)
    period = v + 1
    ends = [e0 + (2 + (w + 1) * period) * TCLK for w in range(4)]
    # VTST below VREF(40), above, below, above: each changed at a window's start
    steps = [(0, 38)] + [(ends[w], (41, 38, 41)[w]) for w in range(3)]
    # start seen low three edges later, inside the fifth window
    t_stop = ends[3] + (period // 2 - 2.4) * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t_start, 1), (t_stop, 0)),
                  tstop=t_stop + 8 * TCLK, otp=otp, mode=((0, 1),), votes=((0, votes),),
                  target=steps)
    assert check_windows(tr, e0, v, 4) == ["1", "0", "1", "0"]
    done = [t for t in tr.edges("done") if t > e0]
    e_stop = [t for t in tr.edges("clk") if t > t_stop][2]
    assert ends[3] < e_stop - TOL and e_stop + TOL < ends[3] + period * TCLK
    assert done and done[0] == pytest.approx(e_stop, abs=TOL), "done not three edges after stop"
    assert tr.at("cmp_en", e_stop - TOL) == "1" and tr.at("cmp_en", e_stop + TOL) == "0"
    assert len(tr.edges("valid")) == 4, "the abandoned window gave a decision"
    assert not [t for t in tr.edges("cmp_clk") if t > e_stop]
    for t in (edge(2), ends[0], t_stop + 7 * TCLK):
        assert tr.code(t) == otp and tr.tc(t) == 32
    assert not tr.edges("trim_active") and not tr.edges("tc_active")


def test_mode_and_votes_are_taken_at_the_start_edge(tmp_path):
    """Pins moved during a magnitude search change nothing; the next start runs the new mode."""
    t1 = edge(4) + 0.3 * TCLK
    t2 = edge(24) + 0.6 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t1, 1), (t1 + 3 * TCLK, 0), (t2, 1)),
                  tstop=edge(46), target=((0, 44), (edge(18), 0b101101 - 0.5)),
                  tctarget=((0, 31.5), (edge(18), 9)),
                  mode=((0, 0), (edge(9) + 0.4 * TCLK, 2)),
                  votes=((0, 0), (edge(11) + 0.7 * TCLK, 1), (edge(20), 0)))
    check_search(tr, t1, 44, before=0b101101)
    e0 = [t for t in tr.edges("clk") if t > t2][2]
    check_windows(tr, e0, 1, 6)
    assert tr.tc(e0 + 14 * TCLK + TOL) == 9
    # mode 2 never loads sar_code: TRIM is the fused code from its start on
    assert tr.code(e0 + TOL) == 0b101101 and tr.code(edge(45)) == 0b101101


def test_idle_mode_start_does_nothing(tmp_path):
    """Mode 3 after a magnitude search: start changes nothing, the found code stays on TRIM."""
    t1 = edge(4) + 0.3 * TCLK
    t2 = edge(20) + 0.6 * TCLK
    tr = simulate(tmp_path, start=((0, 0), (t1, 1), (t1 + 3 * TCLK, 0), (t2, 1)),
                  tstop=edge(32), target=((0, 12),), mode=((0, 0), (edge(16), 3)))
    check_search(tr, t1, 12, before=0b101101)
    assert len(tr.edges("cmp_en")) == 1 and len(tr.edges("done")) == 1
    assert tr.code(edge(31)) == 12 and tr.at("trim_active", edge(31)) == "1"
