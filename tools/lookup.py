#!/usr/bin/env python3
"""Sizing look-up in the gm/ID tables that tools/gmid.py writes to tables/.

    from lookup import lookup
    r = lookup("nfet_01v8", L=4, corner="tt", gm_id=15)
    W = I_D / r["id_per_w_A_um"]          # um

Given device, drawn L (um), corner and gm/ID (1/V), it interpolates ID/W,
gm/gds, gds/W, Cgg/W, |VGS|, vth and vdsat on the branch above the gm/ID peak
(moderate and strong inversion, where gm/ID falls as VGS rises). A length
between two tabulated ones is interpolated in log(L); a length outside the
table, or a gm/ID above the branch's peak, raises ValueError.

Command line:  python3 tools/lookup.py nfet_01v8 4 tt 15
"""

import csv
import math
import os
import sys

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tables")
COLS = ["id_per_w_A_um", "gm_gds", "gds_per_w_S_um", "cgg_per_w_F_um", "vgs_V", "vth_V", "vdsat_V"]
_cache = {}


def _load(device):
    if device not in _cache:
        path = os.path.join(TABLES, f"gmid_{device}.csv")
        with open(path) as f:
            rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
        if not rows:
            raise ValueError(f"{path}: empty table")
        t = {}
        for r in rows:
            t.setdefault((r["corner"], float(r["L_um"])), []).append(r)
        _cache[device] = t
    return _cache[device]


def _at_length(rows, gm_id):
    vgs = np.array([float(r["vgs_V"]) for r in rows])
    g = np.array([float(r["gm_id_1_V"]) for r in rows])
    o = np.argsort(vgs)
    vgs, g = vgs[o], g[o]
    k = int(np.argmax(g))
    branch = g[k:]
    if not branch[-1] <= gm_id <= branch[0]:
        raise ValueError(f"gm/ID {gm_id} outside {branch[-1]:.3g} .. {branch[0]:.3g}")
    x = branch[::-1]          # increasing gm/ID for np.interp
    out = {}
    for c in COLS:
        y = np.array([float(rows[i][c]) for i in o])[k:][::-1]
        if c in ("id_per_w_A_um", "gds_per_w_S_um"):
            out[c] = float(np.exp(np.interp(gm_id, x, np.log(np.maximum(y, 1e-30)))))
        else:
            out[c] = float(np.interp(gm_id, x, y))
    return out


def lookup(device, L, corner, gm_id):
    t = _load(device)
    lengths = sorted(l for (c, l) in t if c == corner)
    if not lengths:
        raise ValueError(f"{device}: no corner {corner}")
    if any(math.isclose(L, l) for l in lengths):
        l0 = next(l for l in lengths if math.isclose(L, l))
        return _at_length(t[(corner, l0)], gm_id)
    if not lengths[0] < L < lengths[-1]:
        raise ValueError(f"{device}: L = {L} outside {lengths[0]} .. {lengths[-1]} um")
    hi = next(l for l in lengths if l > L)
    lo = max(l for l in lengths if l < L)
    a = _at_length(t[(corner, lo)], gm_id)
    b = _at_length(t[(corner, hi)], gm_id)
    f = math.log(L / lo) / math.log(hi / lo)
    return {c: a[c] + f * (b[c] - a[c]) for c in COLS}


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    dev, L, corner, g = sys.argv[1], float(sys.argv[2]), sys.argv[3], float(sys.argv[4])
    for k, v in lookup(dev, L, corner, g).items():
        print(f"{k} = {v:.4g}")
