"""Tests of the trim logic pt_trim_ctrl (architecture, Trim sequence; review R1, R7).

Each case runs the built logic (build/cosim/pt_trim_ctrl_cosim.so) in ngspice's d_cosim with a
behavioural VREF(k) and a behavioural discrete-time comparator made of XSPICE elements, from the
deck template tests/cases/pt_trim_ctrl_behavioural.cir written into a temporary folder; the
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

    def code(self, t):
        bits = "".join(self.at(n, t) for n in TRIM)
        assert set(bits) <= {"0", "1"}, f"trim unknown at {t}: {bits}"
        return int(bits, 2)

    def edges(self, name, rising=True):
        want = "1" if rising else "0"
        wf = self.w[name]
        return [t for (t, v), (_, p) in zip(wf[1:], wf) if v == want and p != want]

    def known(self, name, t0, t1):
        return all(v in "01" for t, v in self.w[name] if t0 <= t <= t1)


def simulate(tmp_path, start, tstop, target=((0, 20),), rst=((0, 0), (1.2 * TCLK, 1)),
             otp=0b101101):
    fields = {
        "SO": str(LIBRARY),
        "RST_PWL": pwl(list(rst)),
        "START_PWL": pwl(list(start)),
        "TARGET_PWL": pwl(list(target)),
        "TSTOP": f"{tstop:.9g}",
        "VCD": "trim.vcd",
    }
    for i in range(6):
        fields[f"OTP{i}"] = str((otp >> i) & 1)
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


def check_search(tr, t_start, target, before, active_before=False):
    """One search from a start rising at t_start, TRIM = before until it acts; returns (E0, E8)."""
    clk = tr.edges("clk")
    # two synchronising flops and the edge flop: the third rising edge after start acts
    e0 = [t for t in clk if t > t_start][2]
    assert tr.code(e0 - TOL) == before, "TRIM before the search is not the code it held"
    assert tr.at("trim_active", e0 - TOL) == ("1" if active_before else "0")
    assert tr.at("trim_active", e0 + TOL) == "1", "trim_active did not rise at E0"
    assert tr.at("cmp_en", e0 + TOL) == "1"
    assert tr.code(e0 + TOL) == 0b100000
    e8 = e0 + 8 * TCLK
    done_rises = [t for t in tr.edges("done") if t > e0]
    assert done_rises and abs(done_rises[0] - e8) < TOL, f"done at {done_rises}, expected {e8}"
    assert tr.at("cmp_en", e8 - TOL) == "1" and tr.at("cmp_en", e8 + TOL) == "0"
    # six strobes, bits 5..0: high from the falling edge to the next rising edge of E2..E8
    rises = [t for t in tr.edges("cmp_clk") if e0 <= t <= e8 + TOL]
    falls = [t for t in tr.edges("cmp_clk", rising=False) if e0 <= t <= e8 + TOL]
    assert len(rises) == 6 and len(falls) == 6, (rises, falls)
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
