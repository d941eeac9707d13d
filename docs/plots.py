"""Peltrim datasheet curves (`make plots`): small PNGs in docs/, from the runs named on each.

Hand-written. Reads (paths under the project's root):
  build/signoff/peltrim/spec/...           the last `signoff run signoff/peltrim.toml` (make test),
                                           comparator core extracted: trim (VREF against
                                           temperature, the codes under mismatch), offset samples,
                                           psrr and startup curves, the model bench's parameter sets
  build/signoff/datasheet_schematic/...    `make datasheet-runs`: the same benches with every block
                                           its schematic (the offset's 30 samples a corner)
  build/signoff/yield_*/...                `make yield`'s runs: the model's codes under mismatch
and writes docs/vref_temp.png, docs/vref_two_temp.png, docs/trim_codes.png, docs/offset_hist.png,
docs/psrr.png, docs/startup.png (the layout's picture is docs/pt_cmp_layout.png, from docs/pt_cmp_layout.py).
A missing run or file stops it with a message.
"""

import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import peltrim_model as pm  # noqa: E402

RUN = ROOT / "build" / "signoff" / "peltrim" / "spec"
SCH = ROOT / "build" / "signoff" / "datasheet_schematic" / "spec"
DOCS = ROOT / "docs"
CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


def need(path):
    if not Path(path).is_file():
        sys.exit(f"plots: no {Path(path).relative_to(ROOT)}: run `make test` (and `make yield`) first")
    return Path(path)


def figure(log, name):
    m = re.findall(rf"^{name} = (\S+)\s*$", need(log).read_text(), re.M)
    if not m:
        sys.exit(f"plots: no '{name} = ' in {log}")
    return float(m[-1])


def sample_logs(folder, pattern):
    logs = sorted(Path(folder).glob(pattern))
    if not logs:
        sys.exit(f"plots: no runs {pattern} in {folder}")
    return logs


def small(w=4.6, h=3.0):
    fig, ax = plt.subplots(figsize=(w, h), dpi=110)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, name, note):
    lines = textwrap.wrap(note, 105)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.02 + 0.03 * len(lines), 1, 1))
    fig.savefig(DOCS / name)
    plt.close(fig)
    print(f"plots: docs/{name}")


def vref_temp():
    fig, ax = small()
    for c in CORNERS:
        log = need(RUN / "trim" / f"{c}_temp_27" / "run.log")
        pts = sorted((float(t), float(v)) for v, t in
                     re.findall(r"^vref_tc = (\S+) at (\S+) C", log.read_text(), re.M))
        t, v = np.array(pts).T
        code = int(figure(log, "code"))
        ax.plot(t, 1e3 * v, "o-", color=STYLE[c], ms=3, label=f"{c} (code {code})")
        p = pm.Params.load(need(RUN / "model" / c / "params.toml"))
        tt = np.linspace(-40, 125, 67)
        ax.plot(tt, [1e3 * p.vref(t, code) for t in tt], "--", color=STYLE[c], lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed VREF (mV)")
    ax.legend(fontsize=7, title="transistors (dots), model (dashed)", title_fontsize=6.5)
    save(fig, "vref_temp.png", "signoff run signoff/peltrim.toml, bench trim (comparator extracted) "
         "and bench model's parameter sets; code fused after the trim at 27 C")


def trim_codes():
    fig, ax = small()
    codes = [int(figure(log, "code")) for log in
             sample_logs(RUN / "trim", "*_temp_27_sample_*/run.log")]
    bins = np.arange(-0.5, 64.5, 1)
    import trim_yield as yl  # the same sigmas and draws as `make yield`
    for i, c in enumerate(CORNERS):
        p = pm.Params.load(need(ROOT / "build/signoff/yield_model/spec/model" / c / "params.toml"))
        s, pairs, _ = yl.sigmas(ROOT / "build/signoff", c)
        mean, cov = yl.offsets(ROOT / "build/signoff", c)
        parts, noise = pm.draw(p, {**s, "vcos": float(np.sqrt(cov[0, 0]))}, 20000, seed=7 + i,
                               vcos_mean=float(mean[0]), pairs=pairs)
        y = pm.trimmed_yield(parts, noise)
        ax.hist(y["codes"], bins=bins, density=True, histtype="step", color=STYLE[c],
                label=f"model, {c}")
    ax.hist(codes, bins=bins, density=True, alpha=0.45, color="0.3",
            label=f"transistors, {len(codes)} samples")
    ax.set_xlabel("trim code found at 27 C")
    ax.set_ylabel("share of parts")
    ax.set_xlim(15, 50)
    ax.legend(fontsize=6.5)
    save(fig, "trim_codes.png", "transistors: signoff run, trimmed_accuracy samples (extracted "
         "comparator); model: make yield's sigmas, 20000 draws a corner")


def offset_hist():
    fig, ax = small()
    ext = [figure(log, "offset_mv") for log in sample_logs(RUN / "offset", "*_sample_*/run.log")]
    sch = [figure(log, "offset_mv") for log in
           sample_logs(SCH / "offset", "*_sample_*/run.log")]
    bins = np.linspace(-3.5, 3.5, 29)
    ax.hist(sch, bins=bins, alpha=0.5, label=f"schematic: sigma {np.std(sch, ddof=1):.2f} mV "
            f"({len(sch)} runs)")
    ax.hist(ext, bins=bins, histtype="step", color="k", lw=1.2,
            label=f"extracted: sigma {np.std(ext, ddof=1):.2f} mV ({len(ext)} runs)")
    ax.set_xlabel("comparator input offset (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    save(fig, "offset_hist.png", "bench offset, the same 30 mismatch draws at each of tt, ss_cold "
         "and ff_hot; extracted: signoff run (CI); schematic: make datasheet-runs (other draws, as "
         "the extraction has other devices)")


def columns(path):
    rows = [ln.split() for ln in need(path).read_text().splitlines() if ln.strip()]
    return np.array(rows, dtype=float)


def psrr():
    fig, ax = small()
    for c in CORNERS:
        d = columns(RUN / "psrr" / c / "psrr_curve.txt")
        ax.semilogx(d[:, 0], d[:, 1], color=STYLE[c], label=c)
    ax.axhline(50, color="0.5", ls=":", lw=0.8)
    ax.axvline(1e3, color="0.5", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.legend(fontsize=7)
    save(fig, "psrr.png", "signoff run, bench psrr (code 32, comparator off, 5 pF load); "
         "limit 50 dB at 1 kHz")


def startup():
    fig, ax = small()
    for c in CORNERS:
        d = columns(RUN / "startup" / c / "startup_curve_0.txt")
        ax.plot(1e6 * d[:, 0], d[:, 1], color=STYLE[c], label=f"VREF, {c}")
        ax.plot(1e6 * d[:, 2], d[:, 3], color=STYLE[c], lw=0.6, ls=":")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_xlim(0, 1e6 * d[-1, 0])
    ax.legend(fontsize=7, title="VDD dotted", title_fontsize=6.5)
    save(fig, "startup.png", "signoff run, bench startup: 10 us supply ramp, fused code 0")


def curve(log, name):
    pts = sorted((float(t), float(v)) for v, t in
                 re.findall(rf"^{name} = (\S+) at (\S+) C", need(log).read_text(), re.M))
    if len(pts) != 8:
        sys.exit(f"plots: {log} has {len(pts)} '{name}' points, not 8")
    return np.array(pts).T


def vref_two_temp():
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110, sharey=True)
    logs = sample_logs(RUN / "trim", "tt_temp_27_sample_*/run.log")[:6]
    for ax, name, title in ((axes[0], "vref_tc", "single trim, TC code 32"),
                            (axes[1], "vref2_tc", "after the TC trim at 100 C")):
        ax.grid(True, alpha=0.3)
        for i, log in enumerate(logs):
            t, v = curve(log, name)
            ax.plot(t, 1e3 * v, "o-", ms=2.5, lw=0.9, color=f"C{i}")
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("temperature (C)")
    axes[0].set_ylabel("VREF (mV)")
    save(fig, "vref_two_temp.png", "signoff run signoff/peltrim.toml, bench trim (comparator "
         "extracted), tt, the first six of the trimmed_accuracy samples: the same parts before "
         "and after the second insertion")


def main():
    for plot in (vref_temp, vref_two_temp, trim_codes, offset_hist, psrr, startup):
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
