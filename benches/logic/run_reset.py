"""Peltrim reset test: the trim logic (rtl/pt_trim_ctrl.sv) out of unknown inputs, in Icarus.

The command of bench `reset` (signoff/peltrim.toml), row logic_reset. Compiles
benches/logic/tb_reset.sv with the logic (iverilog -g2012), runs it (vvp) in $SIGNOFF_DIR and
prints its figures: unknown_outputs (output bits found X or Z after the reset, over every sample,
while the reset is asserted, after it and through a magnitude search, a TC search and compare
mode), samples and sampled_bits, and the searches' result line. Exits non-zero only when it
cannot run: SIGNOFF_DIR unset, a missing tool or file, a compile error, a crash or time-out, or a
figure missing from the bench's output.
"""

import re
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True          # nothing is written into the project's folders at run time
sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
SOURCES = [ROOT / "rtl" / "pt_trim_ctrl.sv"]
VVP_TIMEOUT_S = 300
FIGURES = ("samples", "sampled_bits", "codes_while_otp_unknown", "unknown_outputs")


def fail(msg):
    print(f"run_reset: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    t0 = time.monotonic()
    work = icarus.work_dir(BENCH, SOURCES, fail)

    status, out = icarus.run(BENCH, SOURCES, work, "reset", [], VVP_TIMEOUT_S, fail)
    if status != 0:
        fail(f"vvp ended with status {status}:\n{out[-3000:]}")
    values = {}
    for name in FIGURES:
        m = re.findall(rf"^{name} = (\d+)$", out, re.M)
        if len(m) != 1:
            fail(f"the bench printed {len(m)} lines '{name} = N', not one:\n{out[-3000:]}")
        values[name] = int(m[0])
    search = re.findall(r"^search: .*$", out, re.M)
    if len(search) != 1:
        fail(f"the bench printed no search result line:\n{out[-3000:]}")
    for line in re.findall(r"^UNKNOWN .*$", out, re.M):
        print(line)
    print(search[0])
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    print(f"reset: run time {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
