"""Supply rejection at 1 kHz against the share of VREF's gate load returned to VDD (make psrr-load)."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plots import ROOT, save, small  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "psrr_load" / "spec" / "psrr_vdd"
TABLE = ROOT / "build" / "psrr_load.txt"
R_TAP = 146e3  # VREF's source resistance, the trim string's tap


def psrr_db(log):
    if not log.is_file():
        sys.exit(f"psrr_load: no {log.relative_to(ROOT)}")
    found = re.findall(r"^psrr_db = (\S+)\s*$", log.read_text(), re.M)
    if not found:
        sys.exit(f"psrr_load: no 'psrr_db = ' in {log.relative_to(ROOT)}")
    return float(found[-1])


def main():
    logs = {float(d.name.rsplit("_", 1)[1]): d / "run.log" for d in RUNS.glob("ss_cold_cvdd_pf_*")}
    if not logs:
        sys.exit(f"psrr_load: no runs in {RUNS.relative_to(ROOT)}: run `make psrr-load`")
    shares = sorted(logs)
    rejection = np.array([psrr_db(logs[s]) for s in shares])

    # TABLE
    lines = ["# ss_cold, schematic, bench psrr_vdd; share of the 5 pF load on VDD against PSRR at 1 kHz",
             "cvdd_pf psrr_db"]
    lines += [f"{s:.1f} {p:.2f}" for s, p in zip(shares, rejection)]
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))
    print(f"psrr_load: {TABLE.relative_to(ROOT)}")

    # PLOT
    fig, ax = small(4.0, 2.8)
    ax.plot(shares, rejection, "o-", color="C1", ms=4, label="whole circuit, ss_cold")
    c = np.linspace(0.5, max(shares), 46)
    ax.plot(c, -20 * np.log10(2 * np.pi * 1e3 * R_TAP * c * 1e-12), "--", color="0.4", lw=0.8,
            label="146 kohm into the VDD share alone")
    ax.axhline(50, color="0.5", ls=":", lw=0.8)
    ax.set_xlabel("gate load returned to VDD (pF of 5 pF)")
    ax.set_ylabel("PSRR at 1 kHz (dB)")
    ax.legend(fontsize=7)
    save(fig, "psrr_load.png", "make psrr-load: signoff sim, bench psrr_vdd at ss_cold, schematic "
         "(code 32, comparator off); limit 50 dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
