#!/usr/bin/env python3
"""Decision-delay table of the trim comparator pt_cmp (StrongARM through to OUT).

Runs ngspice on the whole pt_cmp at the corners tt, ss_cold and ff_hot and writes
tables/strongarm_delay.csv: for each corner and differential input (INP - INN), the
delay from CLK rising (50%) to OUT crossing 50% (rising and falling), and from CLK to the
StrongARM's first output crossing 50% (the latch decision itself).

Each point is one transient of three decisions: -dV, +dV, -dV, so OUT rises at the second
and falls at the third. CLK has a 4 us period, high for 0.5 us; the input changes at
each CLK fall and has 3.5 us (10 preamp time constants) to settle. INP and INN are driven
through 1 kohm; CLK and EN through the kit's sky130_fd_sc_hd__buf_2. VPG comes from a
stand-in for the core: a diode-connected mirror unit (pfet_01v8_lvt W=16 L=4) on a
res_high_po sized for 4.1 uA at nominal resistance.

Models are included from $PDK_ROOT (default /opt/pdk), as the sign-off tool loads them.
Usage, from the repository root:  python3 tools/sa_delay.py [--out tables/strongarm_delay.csv]
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "pt_cmp.spice")

# corner: (process, res/cap set, vdd, temp); as in the specification's corner table
CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.62, -40),
    "ff_hot": ("ff", "low", "low", 1.98, 125),
}
DV_MV = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0]

# VSG of the stand-in's mirror unit at 4.1 uA (pfet_01v8_lvt hand sweep), per corner
VSG_UNIT = {"tt": 0.671, "ss_cold": 0.844, "ff_hot": 0.452}


def header(corner):
    """Model includes for one corner, in the order the sign-off tool uses."""
    proc, rc, rescap, vdd, temp = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    comb = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    cont = os.path.join(comb, "continuous")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{rc}.spice",
        f".include {cont}/parameters_cap_{rc}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [
        f".include {comb}/corners/{proc}.spice",
        f".include {comb}/corners/{proc}/specialized_cells.spice",
        f".include {comb}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {comb}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines)


def deck(corner, dv_mv):
    vdd = CORNERS[corner][3]
    rlen = (vdd - VSG_UNIT[corner]) * 516.0  # um of res_high_po_0p69 for 4.1 uA
    lo = 0.6 - dv_mv * 1e-3 / 2
    hi = 0.6 + dv_mv * 1e-3 / 2
    lo_n = 0.6 + dv_mv * 1e-3 / 2
    hi_n = 0.6 - dv_mv * 1e-3 / 2
    # inputs change at 2, 6, 10 us (CLK falls); CLK rises at 5.5, 9.5, 13.5 us
    return f"""* pt_cmp decision delay, {corner}, {dv_mv} mV
{header(corner)}
.include {CELL}
.option reltol=1e-4
VDD vdd 0 {{vdd}}
XBIAS vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRBIAS vpg 0 0 sky130_fd_pr__res_high_po_0p69 L={rlen:.2f}
VP sp 0 PWL(0 {lo:.6f} 6u {lo:.6f} 6.01u {hi:.6f} 10u {hi:.6f} 10.01u {lo:.6f})
VN sn 0 PWL(0 {lo_n:.6f} 6u {lo_n:.6f} 6.01u {hi_n:.6f} 10u {hi_n:.6f} 10.01u {lo_n:.6f})
RP sp inp 1k
RN sn inn 1k
VCKA cka 0 PULSE(0 {{vdd}} 5.5u 2n 2n 0.5u 4u)
VENA ena 0 PWL(0 0 1u 0 1.002u {{vdd}})
XBCK cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBEN ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XDUT vdd 0 vpg inp inn clk en out pt_cmp
COUT out 0 10f
.control
set num_threads=1
save v(vdd) v(clk) v(out) v(xdut.sa) v(xdut.sb)
tran 1n 14.5u 0 20n
meas tran vdd_v FIND v(vdd) AT=0.5u
let hv = vdd_v/2
meas tran o1 FIND v(out) AT=5.9u
meas tran o2 FIND v(out) AT=9.9u
meas tran o3 FIND v(out) AT=13.9u
let right = (o1 lt hv) + (o2 gt hv) + (o3 lt hv)
echo "right = $&right"
meas tran drise TRIG v(clk) VAL=$&hv RISE=2 TARG v(out) VAL=$&hv RISE=1
meas tran dfall TRIG v(clk) VAL=$&hv RISE=3 TARG v(out) VAL=$&hv FALL=1
* latch decision at +dV: SB falls (searched from just before the second CLK edge)
meas tran dlatch TRIG v(clk) VAL=$&hv RISE=2 TARG v(xdut.sb) VAL=$&hv TD=9.4u FALL=1
let drise_ns = drise*1e9
let dfall_ns = dfall*1e9
let dlatch_ns = dlatch*1e9
echo "drise_ns = $&drise_ns"
echo "dfall_ns = $&dfall_ns"
echo "dlatch_ns = $&dlatch_ns"
.endc
.end
"""


def run(corner, dv_mv, work):
    path = os.path.join(work, f"d_{corner}_{dv_mv}.sp")
    with open(path, "w") as f:
        f.write(deck(corner, dv_mv))
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    res = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    vals = {}
    for line in res.stdout.splitlines():
        m = re.match(r"^(right|drise_ns|dfall_ns|dlatch_ns) = (\S+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if res.returncode != 0 or len(vals) != 4:
        sys.stderr.write(res.stdout[-3000:] + res.stderr[-3000:])
        raise SystemExit(f"sa_delay: simulation failed at {corner}, {dv_mv} mV")
    if vals["right"] != 3:
        raise SystemExit(f"sa_delay: wrong decision at {corner}, {dv_mv} mV")
    return vals


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "tables", "strongarm_delay.csv"))
    args = ap.parse_args()
    rows = []
    with tempfile.TemporaryDirectory(prefix="sa_delay_") as work:
        for corner in CORNERS:
            for dv in DV_MV:
                v = run(corner, dv, work)
                _, _, _, vdd, temp = CORNERS[corner]
                rows.append((corner, vdd, temp, dv, v["dlatch_ns"], v["drise_ns"], v["dfall_ns"]))
                print(f"{corner} {dv} mV: latch {v['dlatch_ns']:.2f} ns, OUT rise {v['drise_ns']:.2f} ns, "
                      f"fall {v['dfall_ns']:.2f} ns")
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    with open(args.out, "w") as f:
        f.write("# generated by tools/sa_delay.py (python3 tools/sa_delay.py); do not edit, rerun it\n")
        f.write("# pt_cmp, schematic, no mismatch; delay from CLK rising 50%: to the StrongARM's falling "
                "output 50% (latch) and to OUT 50%; input INP - INN through 1 kohm each; VPG from a "
                "diode-connected mirror unit on res_high_po (4.1 uA at nominal resistance)\n")
        f.write("corner,vdd_v,temp_c,dvin_mv,latch_delay_ns,out_rise_delay_ns,out_fall_delay_ns\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]},{r[2]},{r[3]},{r[4]:.3f},{r[5]:.3f},{r[6]:.3f}\n")
    print(f"wrote {os.path.relpath(args.out, ROOT)}")


if __name__ == "__main__":
    main()
