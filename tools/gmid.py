#!/usr/bin/env python3
"""gm/ID tables for the SKY130 devices that Peltrim uses.

For each device and drawn length, ngspice sweeps |VGS| at a fixed |VDS| with the
source and bulk tied, on one W = 5 um finger (a width inside every device's
widest model bin), and the script writes tables/gmid_DEVICE.csv with one row
per corner, length and |VGS|:

    corner, L_um, vgs_V, id_per_w_A_um, gm_id_1_V, gm_gds, gds_per_w_S_um,
    cgg_per_w_F_um, vth_V, vdsat_V

Voltages and currents are magnitudes, signed so that a pMOS row reads like an
nMOS one (vgs and vth below zero only where a native device is on at vgs = 0).
id_per_w at vgs = 0 is the off current per um at |VDS| = 0.6 V, used for the
trim switches' leakage. Corners are the sign-off set: tt 27 C, ss -40 C,
ff 125 C, with the matching resistor and capacitor files (as the sign-off
tool loads them). The model header is built from $PDK_ROOT (default
/opt/pdk).

Usage:  python3 tools/gmid.py [--out tables] [--device nfet_01v8 ...]
"""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

W_UM = 5.0          # reference width of the swept device, one finger
VDS = 0.6           # |VDS| of the sweep (a mirror or pair drain near VDD/3)
VGS_STEP = 0.05     # V

# device: (polarity, lengths in um, |VGS| start, |VGS| stop)
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8], 0.0, 1.8),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8], 0.0, 1.8),
    "pfet_01v8_lvt": ("p", [0.35, 1, 2, 4, 8], 0.0, 1.8),
    # the native device's model bins cover L = 0.5 to 0.908 um only; ngspice
    # finds no bin for L = 0.908 itself (0.908e-6 rounds above the bin's lmax of
    # 9.0799...e-7), so the table's top length is 0.9 um
    "nfet_03v3_nvt": ("n", [0.5, 0.7, 0.9], -0.4, 1.4),
}

# corner: (fet file, res/cap file stem, rescap stem, temperature)
CORNERS = {
    "tt": ("tt", "nom", "res_typical__cap_typical", 27),
    "ss_cold": ("ss", "high", "res_high__cap_high", -40),
    "ff_hot": ("ff", "low", "res_low__cap_low", 125),
}

PARAMS = ["gm", "gds", "id", "vth", "vdsat", "cgg"]


def model_header(corner):
    """Model includes of one corner, in the order the sign-off tool loads them."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    comb = os.path.join(root, "sky130A", "libs.tech", "combined")
    fet, rc, rescap, temp = CORNERS[corner]
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{rc}.spice",
        f"continuous/parameters_cap_{rc}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for f in files:
        if not os.path.exists(os.path.join(comb, f)):
            sys.exit(f"gmid.py: missing model file {os.path.join(comb, f)} (PDK_ROOT={root})")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {os.path.join(comb, f)}" for f in files]
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def deck(device, corner, rawfile):
    pol, lengths, v0, v1 = DEVICES[device]
    sgn = 1 if pol == "n" else -1
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    out = [f"gm/ID sweep {device} {corner}", model_header(corner)]
    for i, L in enumerate(lengths):
        out.append(f"XM{i} d{i} g 0 0 sky130_fd_pr__{device} W={W_UM} L={L} "
                   f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")
        out.append(f"VD{i} d{i} 0 {sgn * VDS}")
    out.append("VG g 0 0")
    saves = " ".join(f"@m.xm{i}.msky130_fd_pr__{device}[{p}]"
                     for i in range(len(lengths)) for p in PARAMS)
    lo, hi = sorted((sgn * v0, sgn * v1))
    step = VGS_STEP
    out += [
        ".control",
        "set num_threads=1",
        f"save v(g) {saves}",
        f"dc VG {lo} {hi + step / 2} {step}",
        f"wrdata {rawfile} v(g) {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


def run(device, corner, work):
    raw = os.path.join(work, f"{device}_{corner}.txt")
    sp = os.path.join(work, f"{device}_{corner}.sp")
    with open(sp, "w") as f:
        f.write(deck(device, corner, raw))
    r = subprocess.run(["ngspice", "-b", sp], cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(raw):
        sys.exit(f"gmid.py: ngspice failed on {device} {corner}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    data = np.loadtxt(raw)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"gmid.py: no sweep data for {device} {corner}")
    # wrdata writes (x, y) column pairs: keep the y columns
    return data[:, 0], data[:, 1::2]


def table(device, corners, work):
    pol, lengths, _, _ = DEVICES[device]
    rows = []
    for corner in corners:
        vg, y = run(device, corner, work)
        sgn = 1 if pol == "n" else -1
        vgs = np.round(sgn * vg, 6) + 0.0
        order = np.argsort(vgs)
        for i, L in enumerate(lengths):
            cols = {p: np.abs(y[:, 1 + i * len(PARAMS) + k]) for k, p in enumerate(PARAMS)}
            # threshold as ngspice's BSIM4 reports it: positive for an
            # enhancement device of either type, below zero for a native one
            cols["vth"] = y[:, 1 + i * len(PARAMS) + PARAMS.index("vth")]
            for j in order:
                idw = cols["id"][j] / W_UM
                gm = cols["gm"][j]
                gds = cols["gds"][j]
                gmid = gm / cols["id"][j] if cols["id"][j] > 0 else 0.0
                gain = gm / gds if gds > 0 else 0.0
                rows.append((corner, L, vgs[j], idw, gmid, gain, gds / W_UM,
                             cols["cgg"][j] / W_UM, cols["vth"][j], cols["vdsat"][j]))
    return rows


def write(device, rows, outdir, cmd):
    path = os.path.join(outdir, f"gmid_{device}.csv")
    with open(path, "w") as f:
        f.write(f"# generated by tools/gmid.py ({cmd}); do not edit: rerun the generator. "
                f"sky130_fd_pr__{device}, W = {W_UM:g} um one finger, |VDS| = {VDS:g} V, "
                f"source and bulk tied; pMOS signs flipped\n")
        f.write("corner,L_um,vgs_V,id_per_w_A_um,gm_id_1_V,gm_gds,gds_per_w_S_um,"
                "cgg_per_w_F_um,vth_V,vdsat_V\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]:g},{r[2]:.3f},{r[3]:.4g},{r[4]:.4g},{r[5]:.4g},"
                    f"{r[6]:.4g},{r[7]:.4g},{r[8]:.4f},{r[9]:.4f}\n")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="tables")
    ap.add_argument("--device", nargs="*", default=list(DEVICES))
    ap.add_argument("--corner", nargs="*", default=list(CORNERS))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    cmd = "python3 tools/gmid.py" + ("" if a.out == "tables" else f" --out {a.out}")
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        for dev in a.device:
            if dev not in DEVICES:
                sys.exit(f"gmid.py: unknown device {dev}")
            path = write(dev, table(dev, a.corner, work), a.out, cmd)
            print(f"wrote {path} ({os.path.getsize(path)} bytes)")


if __name__ == "__main__":
    main()
