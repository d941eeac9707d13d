"""Product tests of the offset search instrument pt_search (architecture, Search instrument; R5).

Each case runs the built instrument (build/cosim/pt_search_nN/pt_search_cosim.so) in ngspice's
d_cosim against a behavioural discrete-time comparator made of XSPICE elements, from the deck
template tests/cases/pt_search_behavioural.cir written into a temporary folder. The deck prints
the final code and the final bin's centre; the test computes the expected code itself from
v(c) = l_ideal - span/2 + c span/2^N: the largest c with v(c) <= threshold, for a comparator that
reads 1 above its threshold.

The thresholds -505.7, 111.2 and 477.3 mV on a 2 V span with 12 steps are the behavioural cases
of "Closed-loop Simulation Method for Evaluation of Static Offset in Discrete-Time Comparators",
section IV.A, whose accuracy of about 0.49 mV is one LSB (span/2^12); the bin centre puts the
result within LSB/2 = 0.244 mV. An 11-step search must miss that bound on at least one of them.
The instrument steps only on clock edges with valid high; the valid cases strobe the comparator
with a wrong threshold before each edge where valid is low.
"""

import math
import re
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from cosim_build import build_cosim

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "pt_search_behavioural.cir"
THRESHOLDS_MV = ("-505.7", "111.2", "477.3")
NGSPICE_TIMEOUT_S = 120


def library(n):
    return ROOT / "build" / "cosim" / f"pt_search_n{n}" / "pt_search_cosim.so"


@pytest.fixture(scope="module", autouse=True)
def built_libraries():
    """Make the d_cosim libraries from source (mk/build.mk); fail clearly if that cannot be done."""
    build_cosim([library(n) for n in (10, 11, 12)], "the instrument")


def render(n, span, l_ideal, thr, so=None, valid="0 1", dither="0 0", clocks=None):
    """The deck for an n-step search; settings are strings, written into the deck as given."""
    bits = list(reversed(range(n)))
    fields = {
        "SO": str(so if so is not None else library(n)),
        "N": str(n),
        "SPAN": span,
        "LIDEAL": l_ideal,
        "THR": thr,
        "CODE_NODES": " ".join(f"c{i}" for i in bits),
        "CODE_VOLTS": " ".join(f"vc{i}" for i in bits),
        "CODE_SUM": " + ".join(f"{2 ** i}*v(vc{i})" for i in bits),
        "VALID_PWL": valid,
        "DITHER_PWL": dither,
        "CLOCKS": str(n + 8 if clocks is None else clocks),
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    assert "@" not in text, "a field of the deck template is not filled"
    return text


def run_deck(text, folder):
    deck = folder / "search.cir"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=NGSPICE_TIMEOUT_S)
    out = run.stdout + run.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(code|result_mv|error_mv) = (\S+)$", out, re.M)}
    return run.returncode, out, figures


def expected_code(n, span_v, l_ideal_v, thr_v):
    """Largest c with v(c) <= thr, clipped to the code range (exact rational arithmetic)."""
    span, l_ideal, thr = Fraction(span_v), Fraction(l_ideal_v), Fraction(thr_v)
    c = math.floor((thr - l_ideal + span / 2) * 2 ** n / span)
    return max(0, min(2 ** n - 1, c))


def bin_centre_mv(n, span_v, l_ideal_v, code):
    span, l_ideal = Fraction(span_v), Fraction(l_ideal_v)
    return float(1000 * (l_ideal - span / 2 + code * span / 2 ** n + span / 2 ** (n + 1)))


def search(tmp_path, n, thr_mv, span="2", l_ideal="0", **deck):
    thr_v = str(Fraction(thr_mv) / 1000)
    rc, out, fig = run_deck(render(n, span, l_ideal, f"{float(Fraction(thr_mv) / 1000)!r}", **deck),
                            tmp_path)
    assert rc == 0, f"deck failed (status {rc}):\n{out[-3000:]}"
    assert {"code", "result_mv", "error_mv"} <= fig.keys(), f"no figures printed:\n{out[-3000:]}"
    code = round(fig["code"])
    assert abs(fig["code"] - code) < 1e-6, f"code {fig['code']} is not an integer"
    return code, fig, expected_code(n, span, l_ideal, thr_v)


@pytest.mark.parametrize("thr_mv", THRESHOLDS_MV)
def test_twelve_steps_find_exact_code_within_half_lsb(tmp_path, thr_mv):
    n, span = 12, Fraction(2)
    lsb_mv = float(1000 * span / 2 ** n)
    code, fig, want = search(tmp_path, n, thr_mv)
    assert code == want, f"threshold {thr_mv} mV: code {code}, expected {want}"
    assert fig["result_mv"] == pytest.approx(bin_centre_mv(n, "2", "0", code), abs=1e-3)
    error_mv = fig["result_mv"] - float(thr_mv)
    assert abs(error_mv) <= lsb_mv / 2, f"error {error_mv:.4f} mV > LSB/2 = {lsb_mv / 2:.4f} mV"
    assert fig["error_mv"] == pytest.approx(error_mv, abs=1e-3)
    print(f"N=12 thr={thr_mv} mV code={code} result={fig['result_mv']} mV "
          f"error={fig['error_mv']} mV")


def test_eleven_steps_miss_the_twelve_step_bound(tmp_path):
    """One step short (N = 11 build): still within its own LSB/2, but not within 0.244 mV."""
    bound_mv = 1000 * 2 / 2 ** 12 / 2
    errors = []
    for thr_mv in THRESHOLDS_MV:
        folder = tmp_path / thr_mv
        folder.mkdir()
        code, fig, want = search(folder, 11, thr_mv)
        assert code == want, f"N=11 threshold {thr_mv} mV: code {code}, expected {want}"
        errors.append(fig["result_mv"] - float(thr_mv))
        print(f"N=11 thr={thr_mv} mV code={code} result={fig['result_mv']} mV "
              f"error={fig['error_mv']} mV")
    assert all(abs(e) <= 1000 * 2 / 2 ** 11 / 2 for e in errors)
    assert any(abs(e) > bound_mv for e in errors), (
        f"an 11-step search met the 12-step bound {bound_mv:.4f} mV on every case: {errors}")


@pytest.mark.parametrize("thr_mv", ("600.01", "601.234", "574.05"))
def test_ten_steps_offset_setting(tmp_path, thr_mv):
    """The offset runs' build: N = 10 on a 64 mV span about l_ideal = 0.600 V (INN)."""
    n, span, l_ideal = 10, "0.064", "0.6"
    code, fig, want = search(tmp_path, n, thr_mv, span=span, l_ideal=l_ideal)
    assert code == want
    assert abs(fig["result_mv"] - float(thr_mv)) <= 1000 * 0.064 / 2 ** n / 2 + 1e-6


@pytest.mark.parametrize("thr_mv", ("1200", "-1200", "999.9", "-999.9"))
def test_code_at_either_end_is_a_failed_search(tmp_path, thr_mv):
    thr = f"{float(thr_mv) / 1000!r}"
    rc, out, fig = run_deck(render(12, "2", "0", thr), tmp_path)
    assert rc == 2, f"status {rc}:\n{out[-2000:]}"
    assert "pt_search: ERROR: failed search" in out
    assert "result_mv" not in fig


@pytest.mark.parametrize("removed", (("acmp_out",), ("acmp_decide", "acmp_latch", "acmp_out")),
                         ids=("cmp-undriven", "comparator-removed"))
def test_missing_comparator_fails(tmp_path, removed):
    text = render(12, "2", "0", "0.1112")
    kept = [line for line in text.splitlines() if line.split(" ", 1)[0] not in removed]
    assert len(kept) == len(text.splitlines()) - len(removed)
    rc, out, fig = run_deck("\n".join(kept) + "\n", tmp_path)
    assert rc != 0, f"a deck without its comparator passed:\n{out[-2000:]}"
    assert "pt_search: ERROR: failed search" in out
    assert "result_mv" not in fig


@pytest.mark.parametrize("field, value", (("THR", "abc"), ("SPAN", "two"), ("SPAN", "2V?")))
def test_garbled_setting_fails(tmp_path, field, value):
    settings = {"SPAN": "2", "THR": "0.1112"}
    settings[field] = value
    rc, out, fig = run_deck(render(12, settings["SPAN"], "0", settings["THR"]), tmp_path)
    assert rc != 0, f"a garbled {field} passed:\n{out[-2000:]}"
    assert re.search(r"undefined parameter|error", out, re.I)
    assert "result_mv" not in fig


def test_steps_not_matching_the_library_fail(tmp_path):
    """A 12-step deck on the 10-step library: d_cosim only warns; the deck must not report."""
    rc, out, fig = run_deck(render(12, "2", "0", "0.1112", so=library(10)), tmp_path)
    assert rc != 0
    assert "pt_search: ERROR" in out
    assert "result_mv" not in fig


def test_missing_library_fails(tmp_path):
    rc, out, fig = run_deck(render(12, "2", "0", "0.1112", so=tmp_path / "absent.so"), tmp_path)
    assert rc != 0
    assert "pt_search: ERROR" in out
    assert "result_mv" not in fig


# ---- valid: compare periods step only on rising edges with valid = 1
# Clock edges at (k + 1/2) us; start is seen at 3.5 us, the two bias clocks end at 5.5 us, and
# the first compare edge is at 6.5 us, reading the strobe at 6.0 us.
FIRST_EDGE = 6.5


def pulses(times, high, low, width=0.25):
    """PWL list (seconds, us given) at level low with level high for +-width us about each time."""
    out = ["0", low]
    for t in times:
        for u, v in ((t - width, low), (t - width + 1e-3, high), (t + width, high),
                     (t + width + 1e-3, low)):
            out += [f"{u * 1e-6:.9g}", v]
    return " ".join(out)


def gated_deck(n, every):
    """valid high on every `every`-th compare edge only; before each other edge the comparator's
    strobe sees its threshold raised by 3 V (it answers 0 whatever the code)."""
    edges = [FIRST_EDGE + k for k in range(every * n)]
    used = edges[every - 1::every]
    skipped = [t for t in edges if t not in used]
    return dict(valid=pulses(used, "1", "0"),
                dither=pulses([t - 0.5 for t in skipped], "3", "0"),
                clocks=every * n + 8)


@pytest.mark.parametrize("every", (2, 3))
def test_valid_gates_the_steps(tmp_path, every):
    """valid high on every second (third) compare edge: the wrong answers strobed before the
    other edges are never read, and the search ends on the exact code."""
    n, thr_mv = 12, "111.2"
    code, fig, want = search(tmp_path, n, thr_mv, **gated_deck(n, every))
    assert code == want, f"valid every {every}: code {code}, expected {want}"
    assert abs(fig["result_mv"] - float(thr_mv)) <= 1000 * 2 / 2 ** n / 2


def test_valid_tied_high_reads_every_strobe(tmp_path):
    """The same wrong strobes with valid tied high are read, and the code is wrong: the gated
    cases above pass because of valid, not because the strobes did not matter."""
    n, thr_mv = 12, "111.2"
    deck = gated_deck(n, 2)
    deck["valid"] = "0 1"
    rc, out, fig = run_deck(render(n, "2", "0", "0.1112", **deck), tmp_path)
    want = expected_code(n, "2", "0", "0.1112")
    assert "code" in fig, out[-2000:]
    assert round(fig["code"]) != want, f"the wrong strobes were not read: code {fig['code']}"


def test_valid_low_takes_no_step(tmp_path):
    """valid low through the compare phase: no decision is taken and done never rises."""
    rc, out, fig = run_deck(render(12, "2", "0", "0.1112", valid="0 0", clocks=40), tmp_path)
    assert rc == 2, f"status {rc}:\n{out[-2000:]}"
    assert "pt_search: ERROR: no result" in out
    assert "result_mv" not in fig
