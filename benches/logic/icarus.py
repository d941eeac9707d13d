"""Peltrim logic benches: the Icarus steps that the logic bench and the reset test share.

Hand-written. work_dir() checks what a run needs ($SIGNOFF_DIR, iverilog and vvp, the bench and
the logic's sources); run() compiles the bench with the sources (iverilog -g2012) and runs it
(vvp) in the work folder, keeping its log there. Each step that cannot run calls fail(msg), which
exits.
"""

import os
import shutil
import subprocess
from pathlib import Path


def work_dir(bench, sources, fail):
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        fail("SIGNOFF_DIR is not set (the folder for work files)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for f in [bench, *sources]:
        if not Path(f).is_file():
            fail(f"{f} is missing")
    return work


def run(bench, sources, work, stem, plusargs, timeout_s, fail):
    """Compile and run; returns (vvp's status, its output), with the output in work/STEM_vvp.log."""
    vvp_file = work / f"{stem}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp_file),
                           str(bench)] + [str(f) for f in sources], capture_output=True, text=True)
    if comp.returncode != 0 or not vvp_file.is_file():
        fail(f"iverilog failed (status {comp.returncode}):\n{comp.stdout}{comp.stderr}")
    if comp.stdout.strip() or comp.stderr.strip():
        print(f"iverilog: {(comp.stdout + comp.stderr).strip()}")
    try:
        done = subprocess.run(["vvp", "-n", str(vvp_file)] + plusargs, cwd=work,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        fail(f"vvp did not finish in {timeout_s} s")
    out = done.stdout + done.stderr
    (work / f"{stem}_vvp.log").write_text(out)
    return done.returncode, out
