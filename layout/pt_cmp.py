#!/usr/bin/env python3
"""pt_cmp layout: Peltrim's trim comparator core, drawn with gdstk.

Usage: python3 layout/pt_cmp.py [OUT.gds]   (default build/gds/pt_cmp.gds)

Explicit placement and wires; the devices are drawn here at the sizes of cells/pt_cmp.spice.
The logic is the kit's own sky130_fd_sc_hd cells, placed by reference from the kit's GDS, read
at run time. Floorplan (x to the right, y up):
  bottom  load resistor array, eight res_high_po_0p69 L=180 units interleaved A B A B .. with
          a dummy strip at each end, then the tail's four source resistors and a dummy above
          them, in one substrate-tap ring
  above   n-well with the input pair row (A B B A A B B A, a dummy at each end) and the
          tail / enable-switch row, n-tap ring, substrate-tap ring
          | the two kickback MIM capacitors side by side
          | the StrongARM, mirrored about a vertical axis | the standard-cell row, above and
          to the right of the StrongARM
"""
import os
import sys
import gdstk

# ---------------------------------------------------------------- sizes (cells/pt_cmp.spice)
PAIR_W = 17.5       # a pair unit (W=35 L=2) as two fingers of 17.5: LVS merges them back to 35
PAIR_L = 2.0        # pair length, from the schematic
PAIR_SD = 0.6       # source/drain strip between pair gates: one contact column and its met1
PAIR_ROW = "ABBAABBA"   # the pair's units left to right: common centroid (architecture, Layout)
TAIL_W = 16.0       # tail: four fingers, each a core mirror unit (W=16 L=8): keeps the ratio
TAIL_L = 8.0        # tail length, the core's mirror unit
TAIL_NF = 4         # tail fingers: four core units, one core branch's current
SW_W = 16.0         # enable switch W=16 L=0.5, one finger beside the tail
SW_L = 0.5          # enable switch length, from the schematic
RES_L = 180.0       # load unit body length (poly resistor marker), res_high_po_0p69
RES_W = 0.69        # the kit's 0.69 um resistor width
RES_HEAD = 2.08     # the kit's contact head: poly beyond the body, 2 um licon slot
RES_SP = 0.48       # strip spacing (the kit's own resistor spacing)
CAP_S = 22.4        # MIM side, W=L=22.4 (1 pF)
SA_IN_W, SA_IN_L = 5.0, 0.5     # StrongARM input pair, nfet_01v8_lvt
SA_X_W, SA_X_L = 1.0, 0.3       # cross-coupled pairs, nfet_01v8 and pfet_01v8
SA_R_W, SA_R_L = 0.65, 0.15     # reset switches, pfet_01v8
SA_T_W, SA_T_L = 0.42, 1.0      # latch tail, nfet_01v8

# ---------------------------------------------------------------- kit layers (sky130A.lyp)
NWELL = (64, 20); DIFF = (65, 20); TAP = (65, 44); POLY = (66, 20); LICON = (66, 44)
LI = (67, 20); MCON = (67, 44); M1 = (68, 20); VIA1 = (68, 44); M2 = (69, 20)
VIA2 = (69, 44); M3 = (70, 20); VIA3 = (70, 44); M4 = (71, 20); CAPM = (89, 44)
NSDM = (93, 44); PSDM = (94, 20); NPC = (95, 20); LVTN = (125, 44); RPM = (86, 20)
POLYRES = (66, 13)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
GRID = 0.005

lib = gdstk.Library("pt_cmp", unit=1e-6, precision=5e-9)
top = lib.new_cell("pt_cmp")
CUR = [top]                                  # the cell that rect() draws into


def g(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1, cell=None):
    (cell or CUR[0]).add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))),
                                      (g(max(x0, x1)), g(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, a, sp):
    """As many a x a cuts at spacing sp as fit in the box, centred."""
    nx = max(1, int((x1 - x0 + sp + 1e-6) // (a + sp)))
    ny = max(1, int((y1 - y0 + sp + 1e-6) // (a + sp)))
    ox = x0 + (x1 - x0 - nx * a - (nx - 1) * sp) / 2
    oy = y0 + (y1 - y0 - ny * a - (ny - 1) * sp) / 2
    ox, oy = g(ox), g(oy)
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * (a + sp), oy + j * (a + sp),
                 ox + i * (a + sp) + a, oy + j * (a + sp) + a)


def via1(x, y):
    """via1 at (x, y) with met1 and met2 pads (0.085 enclosure on every side)."""
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def hwire(layer, x0, x1, y, w):
    rect(layer, x0, y - w / 2, x1, y + w / 2)


def vwire(layer, x, y0, y1, w):
    rect(layer, x - w / 2, y0, x + w / 2, y1)


def label(layer, x, y, text):
    lt = LABEL[layer]
    top.add(gdstk.Label(text, (g(x), g(y)), layer=lt[0], texttype=lt[1]))


def contact_strip(x, y0, y1, kind="diff"):
    """licon column, li, mcon column and met1 over a diffusion or tap strip centred on x."""
    enc = 0.06 if kind == "diff" else 0.12
    cuts(LICON, x - 0.085, y0 + enc, x + 0.085, y1 - enc, 0.17, 0.17)
    rect(LI, x - 0.165, y0, x + 0.165, y1)
    cuts(MCON, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.19)
    rect(M1, x - 0.145, y0, x + 0.145, y1)


def mos(x, y, nf, w, l, pol, lvt=False, sd=0.45, heads=None, head_gap=0.25):
    """A MOS row at (x, y), the diffusion's lower left: nf vertical gates of W=w L=l, nf + 1
    source/drain strips of width sd (contacts, li and met1 over each).
    heads: a string of 't', 'b' or '-' a finger: a poly contact head above or below the
    diffusion (licon, li, mcon and a met1 pad), or none (endcap only).
    Returns the strips' x centres, the gates' x centres and the head contact y (top, bottom)."""
    heads = heads or "-" * nf
    length = nf * l + (nf + 1) * sd
    rect(DIFF, x, y, x + length, y + w)
    imp = PSDM if pol == "p" else NSDM
    rect(imp, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if lvt:
        rect(LVTN, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    sds = [x + sd / 2 + i * (sd + l) for i in range(nf + 1)]
    gates = [x + sd + l / 2 + i * (sd + l) for i in range(nf)]
    for xs in sds:
        contact_strip(xs, y, y + w)
    # head: licon row at head_gap (>= 0.19, poly contact to diffusion) beyond the diffusion
    yt0, yb1 = y + w + head_gap, y - head_gap
    hw = max(l, 0.27)
    for xg, h in zip(gates, heads):
        rect(POLY, xg - l / 2, y - 0.13, xg + l / 2, y + w + 0.13)
        if h == "t":
            rect(POLY, xg - l / 2, y + w, xg + l / 2, yt0 + 0.25)
            rect(POLY, xg - hw / 2, yt0 - 0.08 if l >= 0.27 else y + w + 0.1, xg + hw / 2, yt0 + 0.25)
            hy = yt0 + 0.085
        elif h == "b":
            rect(POLY, xg - l / 2, yb1 - 0.25, xg + l / 2, y)
            rect(POLY, xg - hw / 2, yb1 - 0.25, xg + hw / 2, yb1 + 0.08 if l >= 0.27 else y - 0.1)
            hy = yb1 - 0.085
        else:
            continue
        nlic = max(1, int((hw - 0.1 + 0.17 + 1e-6) // 0.34))
        span = nlic * 0.34 - 0.17
        cuts(LICON, xg - span / 2, hy - 0.085, xg + span / 2, hy + 0.085, 0.17, 0.17)
        up, dn = (0.1, 0) if h == "t" else (0, 0.1)      # li 0.08 beyond licon away from the diffusion
        rect(LI, xg - span / 2 - 0.08, hy - 0.085 - dn, xg + span / 2 + 0.08, hy + 0.085 + up)
        rect(MCON, xg - 0.085, hy - 0.085, xg + 0.085, hy + 0.085)
        rect(M1, xg - 0.145, hy - 0.145, xg + 0.145, hy + 0.145)
    if "t" in heads:
        rect(NPC, x, yt0 - 0.11, x + length, yt0 + 0.28)
    if "b" in heads:
        rect(NPC, x, yb1 - 0.28, x + length, yb1 + 0.11)
    return sds, gates, (yt0 + 0.085, yb1 - 0.085)


def tap_bar(x0, y0, x1, y1, pol, trim=(0, 0)):
    """A tap bar (n-tap if pol == 'n') with contacts along it; trim keeps contacts off the
    ends (for ring corners)."""
    rect(TAP, x0, y0, x1, y1)
    rect(NSDM if pol == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:      # horizontal
        yc = (y0 + y1) / 2
        cuts(LICON, x0 + 0.12 + trim[0], yc - 0.085, x1 - 0.12 - trim[1], yc + 0.085, 0.17, 0.17)
        rect(LI, x0, yc - 0.165, x1, yc + 0.165)
        cuts(MCON, x0 + 0.06 + trim[0], yc - 0.085, x1 - 0.06 - trim[1], yc + 0.085, 0.17, 0.19)
        rect(M1, x0, yc - 0.145, x1, yc + 0.145)
    else:
        xc = (x0 + x1) / 2
        cuts(LICON, xc - 0.085, y0 + 0.12 + trim[0], xc + 0.085, y1 - 0.12 - trim[1], 0.17, 0.17)
        rect(LI, xc - 0.165, y0, xc + 0.165, y1)
        cuts(MCON, xc - 0.085, y0 + 0.06 + trim[0], xc + 0.085, y1 - 0.06 - trim[1], 0.17, 0.19)
        rect(M1, xc - 0.145, y0, xc + 0.145, y1)


def tap_ring(x0, y0, x1, y1, pol, wd=0.41, bottom=True):
    """A closed tap ring whose outer edge is the box, metal1 all round; bottom=False leaves out
    the bottom bar (where it is another ring's top bar)."""
    if bottom:
        tap_bar(x0, y0, x1, y0 + wd, pol, (0.5, 0.5))
    tap_bar(x0, y1 - wd, x1, y1, pol, (0.5, 0.5))
    tap_bar(x0, y0, x0 + wd, y1, pol, (0.5, 0.5))
    tap_bar(x1 - wd, y0, x1, y1, pol, (0.5, 0.5))


# ================================================================ load and tail resistors (bottom)
# Strips along x; index 0, 9 and 14 are dummies (both heads on VSS). Units from the top:
# 13 to 10 RT1 to RT4 (TSD | TS), 8 A1 (OA | RA1), 7 B1 (OB | RB1), 6 A2 (RA2 | RA1),
# 5 B2 (RB2 | RB1), 4 A3 (RA2 | RA3), 3 B3 (RB2 | RB3), 2 A4 (VSS | RA3), 1 B4 (VSS | RB3)
# (left head | right head)
RING = 0.41                              # tap ring width
RES_CLR = 1.2                            # tap ring to resistor poly
RES_LEN = RES_L + 2 * RES_HEAD           # poly length of one strip
RES_P = RES_W + RES_SP                   # strip pitch
NRES = 15                                # strips, dummies included
RS_X0 = RING + RES_CLR
RS_Y0 = RING + RES_CLR
RX1 = RS_X0 + RES_LEN + RES_CLR + RING
RY1 = RS_Y0 + (NRES - 1) * RES_P + RES_W + RES_CLR + RING


def res_strip(x0, y0):
    """One res_high_po_0p69 unit as the kit draws it: poly with the poly-resistor marker over
    the body; each 2.16 um head (2.08 of poly beyond the body and 0.08 over it) carries a
    0.19 x 2.0 licon slot, li, mcon and met1. Magic extracts the body as L = marker length."""
    rect(POLY, x0, y0, x0 + RES_LEN, y0 + RES_W)
    rect(POLYRES, x0 + RES_HEAD, y0, x0 + RES_HEAD + RES_L, y0 + RES_W)
    for xl in (x0, x0 + RES_LEN - RES_HEAD - 0.08):
        rect(LICON, xl + 0.08, y0 + 0.25, xl + 2.08, y0 + 0.44)
        rect(LI, xl, y0, xl + 2.16, y0 + RES_W)
        cuts(MCON, xl + 0.06, y0 + 0.08, xl + 2.1, y0 + 0.61, 0.17, 0.19)
        rect(M1, xl + 0.03, y0 + 0.05, xl + 2.13, y0 + 0.64)


tap_ring(0, 0, RX1, RY1, "p")
for j in range(NRES):
    res_strip(RS_X0, RS_Y0 + j * RES_P)
ry_top = RS_Y0 + (NRES - 1) * RES_P + RES_W
rect(RPM, RS_X0 - 0.2, RS_Y0 - 0.29, RS_X0 + RES_LEN + 0.2, ry_top + 0.29)
rect(PSDM, RS_X0 - 0.11, RS_Y0 - 0.11, RS_X0 + RES_LEN + 0.11, ry_top + 0.11)
rect(NPC, RS_X0 - 0.095, RS_Y0 - 0.095, RS_X0 + RES_LEN + 0.095, ry_top + 0.095)


def ry(j):                                  # centre line of strip j
    return RS_Y0 + j * RES_P + RES_W / 2


XL = [RS_X0 + 0.4, RS_X0 + 1.1, RS_X0 + 1.8]            # via columns in a left head
XR = [RS_X0 + RES_LEN - 2.16 + c for c in (0.4, 1.1, 1.8)]
for j in (0, 9, 14, 1, 2):                  # dummies and the chains' ends to the ring
    hwire(M1, RING / 2, RS_X0 + 0.1, ry(j), 0.59)
for j in (0, 9, 14):
    hwire(M1, RS_X0 + RES_LEN - 0.1, RX1 - RING / 2, ry(j), 0.59)


def jumper(x, j0, j1):                      # met2 between the heads of strips j0 and j1
    via1(x, ry(j0)); via1(x, ry(j1)); vwire(M2, x, ry(j0), ry(j1), 0.32)


jumper(XR[0], 8, 6); jumper(XR[1], 7, 5)    # RA1, RB1
jumper(XL[0], 6, 4); jumper(XL[1], 5, 3)    # RA2, RB2
jumper(XR[0], 4, 2); jumper(XR[1], 3, 1)    # RA3, RB3
for j in (11, 12):                          # TSD and TS across the tail's four resistors
    via1(XL[2], ry(j)); via1(XR[2], ry(j))
jumper(XL[2], 10, 13); jumper(XR[2], 10, 13)

# ================================================================ preamplifier block
# p-tap ring (its bottom bar is the resistor ring's top bar), n-well, n-tap ring; inside,
# from the bottom: OB and OA buses, INN rail, B gate heads, the pair row, A gate heads, INP
# rail, TAIL bus, TSD bus and TS stub, the tail / switch row, VPG and ENB rails.
PB = RY1 - RING
NW_IN = 0.91                                 # p-ring outer edge to n-well
NR_IN = NW_IN + 0.18                         # n-ring outer edge (n-well encloses the tap 0.18)
IN0 = NR_IN + RING + 0.6                     # first content inside the n-ring
Y_OB, Y_OA, Y_INN = PB + IN0 + 0.4, PB + IN0 + 1.1, PB + IN0 + 1.8
PY0 = Y_INN + 0.8                            # pair diffusion bottom
PY1 = PY0 + PAIR_W
Y_INP, Y_TAIL, Y_TS = PY1 + 0.9, PY1 + 1.6, PY1 + 2.3   # TSD and TS share the last track
Y_WT = Y_TS + 0.7                            # n-tap bar between the rows (latch-up: pair within 15 um)
TY0 = Y_WT + 1.0                             # tail row diffusion bottom
TY1 = TY0 + TAIL_W
Y_VPG, Y_ENB = TY1 + 0.9, TY1 + 1.6
PT = Y_ENB + 0.16 + 0.6 + RING + NR_IN       # p-ring outer top
PX0 = IN0 + 0.3                              # pair diffusion left
NG = 18                                      # 16 pair fingers and 2 dummies
PLEN = NG * PAIR_L + (NG + 1) * PAIR_SD
PX1 = PX0 + PLEN + 0.3 + IN0                 # p-ring outer right

tap_ring(0, PB, PX1, PT, "p", bottom=False)
rect(NWELL, NW_IN, PB + NW_IN, PX1 - NW_IN, PT - NW_IN)
tap_ring(NR_IN, PB + NR_IN, PX1 - NR_IN, PT - NR_IN, "n")

# Units left to right; each unit is two fingers that share its drain, sources between units.
# Gate k: 0 and 17 dummies (on TAIL: shorted, dropped by LVS), else unit (k + 1) // 2. A gates
# have their heads above the row (INP rail), B gates below (INN rail); drain region 2u of
# unit u goes down to the OA or OB bus.
gnet = ["T"] + [u for u in PAIR_ROW for _ in range(2)] + ["T"]
heads = "".join("b" if n == "B" else "t" for n in gnet)
sds, gts, (hy_t, hy_b) = mos(PX0, PY0, NG, PAIR_W, PAIR_L, "p", lvt=True, sd=PAIR_SD, heads=heads)
for k, (xg, n) in enumerate(zip(gts, gnet)):
    if n == "A":
        vwire(M1, xg, hy_t - 0.145, Y_INP, 0.32); via1(xg, Y_INP)
    elif n == "B":
        vwire(M1, xg, Y_INN, hy_b + 0.145, 0.32); via1(xg, Y_INN)
    else:
        vwire(M1, xg, hy_t - 0.145, Y_TAIL, 0.32); via1(xg, Y_TAIL)
for r, xs in enumerate(sds):                 # regions: 0, 18 and odd ones TAIL; even: drains
    if r in (0, NG) or r % 2 == 1:
        vwire(M1, xs, PY1, Y_TAIL + 0.16, 0.29); via1(xs, Y_TAIL)
    else:
        yb = Y_OA if PAIR_ROW[r // 2 - 1] == "A" else Y_OB
        vwire(M1, xs, yb - 0.16, PY0, 0.29); via1(xs, yb)
x_inp = max(x for x, n in zip(gts, gnet) if n == "A")
x_inn = max(x for x, n in zip(gts, gnet) if n == "B")
hwire(M2, 0, x_inp + 0.16, Y_INP, 0.32)
hwire(M2, 0, x_inn + 0.16, Y_INN, 0.32)

# n-tap bar across the well between the rows: li only (the rows' met1 strips cross it), tied
# to the n-ring's side bars at its ends
rect(TAP, NR_IN + RING, Y_WT, PX1 - NR_IN - RING, Y_WT + RING)
rect(NSDM, NR_IN + RING, Y_WT - 0.125, PX1 - NR_IN - RING, Y_WT + RING + 0.125)
cuts(LICON, NR_IN + RING + 0.3, Y_WT + 0.12, PX1 - NR_IN - RING - 0.3, Y_WT + RING - 0.12, 0.17, 0.17)
rect(LI, NR_IN, Y_WT + 0.04, PX1 - NR_IN, Y_WT + RING - 0.04)

# tail (TAIL_NF fingers, TSD TAIL TSD ..., alternating) centred over the pair, enable switch (VDD TS)
# beside it
TLEN = TAIL_NF * TAIL_L + (TAIL_NF + 1) * 0.6
TX0 = PX0 + PLEN / 2 - TLEN / 2
t_sds, t_gts, (t_hy, _) = mos(TX0, TY0, TAIL_NF, TAIL_W, TAIL_L, "p", lvt=True, sd=0.6, heads="t" * TAIL_NF)
SX0 = TX0 + TLEN + 1.5
s_sds, s_gts, (s_hy, _) = mos(SX0, TY0, 1, SW_W, SW_L, "p", sd=0.7, heads="t")
X_TS = PX1 - 0.6                             # TS down the right margin to the resistors
for i, xs in enumerate(t_sds):
    yb = Y_TS if i % 2 == 0 else Y_TAIL
    vwire(M1, xs, yb - 0.16, TY0, 0.29); via1(xs, yb)
for xg in t_gts:
    vwire(M1, xg, t_hy - 0.145, Y_VPG, 0.32); via1(xg, Y_VPG)
vwire(M1, s_sds[1], Y_TS - 0.16, TY0, 0.29); via1(s_sds[1], Y_TS)
vwire(M1, s_sds[0], TY1, PT - NR_IN - RING / 2, 0.29)     # switch source up to the n-ring (VDD)
for xg in s_gts:
    vwire(M1, xg, s_hy - 0.145, Y_ENB, 0.32); via1(xg, Y_ENB)
hwire(M2, min(sds[0], t_sds[0]) - 0.16, max(sds[-1], t_sds[-1]) + 0.16, Y_TAIL, 0.32)
hwire(M2, XL[2] - 0.16, t_sds[-1] + 0.16, Y_TS, 0.32)        # TSD
hwire(M2, s_sds[1] - 0.16, X_TS + 0.16, Y_TS, 0.32)            # TS
hwire(M2, 0, t_gts[-1] + 0.16, Y_VPG, 0.32)

# ================================================================ outputs to the resistors
# OA bus from column XL[0], OB bus from XL[1], down to strips 8 and 7's left heads
# (the buses run on to the StrongARM: see x_a, x_b there)
vwire(M2, XL[0], ry(8), Y_OA, 0.32); via1(XL[0], ry(8))
vwire(M2, XL[1], ry(7), Y_OB, 0.32); via1(XL[1], ry(7))

# tail sources: met3 over the buses, TSD straight down column XL[2] to the left heads, TS down
# the right margin and along the top dummy to the right heads
via2(XL[2], ry(13)); via2(XL[2], Y_TS)
vwire(M3, XL[2], ry(13), Y_TS, 0.3)
via2(XR[2], ry(13)); via2(X_TS, Y_TS)
vwire(M3, X_TS, ry(14) - 0.15, Y_TS, 0.3)
hwire(M3, X_TS - 0.15, XR[2], ry(14), 0.3)
vwire(M3, XR[2], ry(13), ry(14) + 0.15, 0.3)

label(M2, 0.2, Y_INP, "INP")
label(M2, 0.2, Y_INN, "INN")
label(M2, 0.2, Y_VPG, "VPG")
label(M1, RING / 2, RY1 / 2, "VSS")
label(M1, NR_IN + RING / 2, (PB + PT) / 2, "VDD")


# ================================================================ kickback capacitors
# Two MIM capacitors side by side on one met3 bottom plate (VSS, via2 row to a met2 strap);
# each top plate (met4) drops by a tab to a via stack on its bus: A on OA, B on OB.
CAPX0 = PX1 + 1.0                            # plate left
CAP_GAP = 1.5                                # capm to capm (capm.2a 0.84)
CY0 = PB + 6.0                               # capm bottom
Y_VSSC = PB + 5.4                            # VSS via2 row under the plate's margin
cap_x = [CAPX0 + 0.3, CAPX0 + 0.3 + CAP_S + CAP_GAP]
CAPX1 = cap_x[1] + CAP_S + 0.3
rect(M3, CAPX0, PB + 5.0, CAPX1, CY0 + CAP_S + 0.3)
for cx, ybus in zip(cap_x, (Y_OA, Y_OB)):
    rect(CAPM, cx, CY0, cx + CAP_S, CY0 + CAP_S)
    cuts(VIA3, cx + 0.4, CY0 + 0.4, cx + CAP_S - 0.4, CY0 + CAP_S - 0.4, 0.2, 0.2)
    rect(M4, cx + 0.195, CY0 + 0.195, cx + CAP_S - 0.195, CY0 + CAP_S - 0.195)
    xt = cx + CAP_S / 2
    vwire(M4, xt, ybus - 0.2, CY0 + 1.0, 1.0)
    via3(xt, ybus); via2(xt, ybus)
    rect(M3, xt - 0.3, ybus - 0.3, xt + 0.3, ybus + 0.3)        # island: m3 area >= 0.24
for i in range(int((CAPX1 - CAPX0 - 1.0) // 2.0) + 1):
    via2(CAPX0 + 0.5 + 2.0 * i, Y_VSSC)
hwire(M2, PX1 - RING / 2 - 0.16, CAPX1 - 0.3, Y_VSSC, 0.4)
via1(PX1 - RING / 2, Y_VSSC)

# ================================================================ StrongARM
# Mirrored about x = XC. NMOS row (bottom): ML3 [SA XA], input pair [XA P XB] (lvt), ML4
# [XB SB]; the latch tail ML0 below the pair's P strip, turned so that its gate runs across
# the axis. Channel of met2 tracks T0..T6; PMOS row (n-well): ML9/ML7 [XA VDD SA], ML5
# [SA VDD] and the mirror image. p-tap bar (VSS) at the bottom, n-tap bar (VDD) at the top.
XC = CAPX1 + 2.0 + 9.6
YN = PB + 4.5                                # NMOS row diffusion bottom
T = [YN + 6.0 + 0.7 * i for i in range(7)]   # CLKI OB OA XA XB SA SB
T_CLKI, T_OB, T_OA, T_XA, T_XB, T_SA, T_SB = T
YP = T[6] + 0.9                              # PMOS row diffusion bottom
Y_PT = PB + 1.2                              # p-tap bar bottom
Y_NT = YP + 1.5                              # n-tap bar bottom
tap_bar(XC - 8.0, Y_PT, XC + 8.0, Y_PT + RING, "p")
tap_bar(XC - 8.0, Y_NT, XC + 8.0, Y_NT + RING, "n")
rect(NWELL, XC - 8.3, YP - 0.9, XC + 8.3, Y_NT + RING + 0.18)


def up(x, y0, ytrack, w=0.29):               # met1 from a strip or head to a track, via1
    vwire(M1, x, min(y0, ytrack - 0.16), max(y0, ytrack + 0.16), w); via1(x, ytrack)


# input pair: XA | OA | P | OB | XB
n1, n1g, (n1h, _) = mos(XC - 1.4, YN, 2, SA_IN_W, SA_IN_L, "n", lvt=True, sd=0.6, heads="tt")
up(n1[0], YN + SA_IN_W, T_XA); up(n1[2], YN + SA_IN_W, T_XB)
up(n1g[0], n1h, T_OA, 0.26); up(n1g[1], n1h, T_OB, 0.26)
vwire(M1, n1[1], YN - 0.7, YN, 0.29)         # P down to the tail's drain
# cross-coupled NMOS: ML3 [SA | SB | XA], ML4 [XB | SA | SB]
m3, m3g, (m3h, _) = mos(XC - 3.5, YN, 1, SA_X_W, SA_X_L, "n", sd=0.6, heads="t")
m4, m4g, (m4h, _) = mos(XC + 2.0, YN, 1, SA_X_W, SA_X_L, "n", sd=0.6, heads="t")
up(m3[0], YN + SA_X_W, T_SA); up(m3[1], YN + SA_X_W, T_XA); up(m3g[0], m3h, T_SB, 0.26)
up(m4[1], YN + SA_X_W, T_SB); up(m4[0], YN + SA_X_W, T_XB); up(m4g[0], m4h, T_SA, 0.26)
# latch tail ML0, drawn in its own cell and turned by -90 degrees: P at the top, VSS below,
# its gate contact to the right of the axis
ml0 = lib.new_cell("pt_cmp_ml0")
CUR[0] = ml0
mos(0, 0, 1, SA_T_W, SA_T_L, "n", sd=0.45, heads="t")
CUR[0] = top
top.add(gdstk.Reference(ml0, (g(XC - SA_T_W / 2), g(YN - 0.6)), rotation=-1.5707963267948966))
x_ml0g, y_ml0g = XC - SA_T_W / 2 + 0.755, YN - 0.6 - 0.95
vwire(M1, XC, Y_PT + 0.2, YN - 0.6 - 1.675, 0.29)         # VSS strip to the p-tap bar
via1(x_ml0g, y_ml0g)
vwire(M2, x_ml0g, y_ml0g, T_CLKI + 0.16, 0.32)     # met2 straight into the track
# PMOS: ML9/ML7 [XA | CLKI | VDD | CLKI | SA], ML5 [SA | SB | VDD], mirrored on the right
for sgn in (-1, 1):
    if sgn < 0:
        p79, p79g, (_, p79h) = mos(XC - 7.7, YP, 2, SA_R_W, SA_R_L, "p", sd=0.75, heads="bb")
        p5, p5g, (_, p5h) = mos(XC - 4.85, YP, 1, SA_X_W, SA_X_L, "p", sd=0.6, heads="b")
        n_x, n_s, n_o = T_XA, T_SA, T_SB
        x79 = [p79[0], p79[2]]; vdd = [p79[1], p5[1]]; s5 = p5[0]
    else:
        p79, p79g, (_, p79h) = mos(XC + 5.15, YP, 2, SA_R_W, SA_R_L, "p", sd=0.75, heads="bb")
        p5, p5g, (_, p5h) = mos(XC + 3.35, YP, 1, SA_X_W, SA_X_L, "p", sd=0.6, heads="b")
        n_x, n_s, n_o = T_XB, T_SB, T_SA
        x79 = [p79[2], p79[0]]; vdd = [p79[1], p5[0]]; s5 = p5[1]
    up(x79[0], YP, n_x); up(x79[1], YP, n_s); up(s5, YP, n_s)
    for xg in p79g:
        up(xg, p79h, T_CLKI, 0.26)
    up(p5g[0], p5h, n_o, 0.26)
    for xv in vdd:
        vwire(M1, xv, YP, Y_NT + 0.2, 0.29)
rect(NSDM, XC - 3.625, YN - 2.625, XC + 3.625, YN + SA_IN_W + 0.125)   # one nsdm over the NMOS
rect(PSDM, XC - 7.825, YP - 0.125, XC + 7.825, YP + SA_X_W + 0.125)    # one psdm over the PMOS
x_a, x_b = XC - 9.3, XC - 8.6                # OA and OB come up from the buses
hwire(M2, x_a - 0.16, XC - 0.55 + 0.16, T_OA, 0.32)
hwire(M2, x_b - 0.16, XC + 0.55 + 0.16, T_OB, 0.32)
vwire(M2, x_a, Y_OA - 0.16, T_OA, 0.32); vwire(M2, x_b, Y_OB - 0.16, T_OB, 0.32)
hwire(M2, XL[0] - 0.16, x_a + 0.16, Y_OA, 0.32)
hwire(M2, XL[1] - 0.16, x_b + 0.16, Y_OB, 0.32)
hwire(M2, XC - 7.325 - 0.16, XC - 1.1 + 0.16, T_XA, 0.32)
hwire(M2, XC + 1.1 - 0.16, XC + 7.325 + 0.16, T_XB, 0.32)
rect(M1, XC - 8.0, PB + 0.2, XC - 7.71, Y_PT + 0.2)          # p-tap bar to the ring below

# ================================================================ logic row (kit cells)
# One row, from the left: XIEN XIB XIA XIR XIS XSQ XSQB TAP XON XOB XCG1 XCG2. Pins are
# reached by mcon, met1, via1 and a met2 stub to a met3 track above (U) or below (D) the row;
# SB, SA and CLKI stubs come down to the StrongARM's met2 tracks, ENB's goes up to the
# switch's rail. XIB and XIA sit side by side so that SB and SA reach their inverters over
# tracks of nearly equal length; the order keeps every stub clear of the tracks it crosses.
SC = {}
kit = gdstk.read_gds(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                  "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
for c in kit.cells:
    if c.name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1",
                  "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
        SC[c.name.split("__")[1]] = c
        lib.add(c)
WID = {"inv_1": 1.38, "inv_2": 1.38, "nand2_1": 1.38, "nand3_1": 1.84, "tapvpwrvgnd_1": 0.46}
PINS = {"inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
        "inv_2": {"A": (0.23, 1.19), "Y": (0.69, 1.19)},
        "nand2_1": {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 1.19)},
        "nand3_1": {"A": (1.615, 1.19), "B": (1.155, 1.19), "C": (0.235, 1.19), "Y": (0.695, 0.51)}}
ROW = [("XIEN", "inv_1"), ("XIB", "inv_1"), ("XIA", "inv_1"), ("XIR", "inv_1"), ("XIS", "inv_1"),
       ("XSQ", "nand2_1"), ("XSQB", "nand3_1"), ("XTAP", "tapvpwrvgnd_1"), ("XON", "nand2_1"),
       ("XOB", "inv_2"), ("XCG1", "nand2_1"), ("XCG2", "inv_2")]
LX0 = XC + 10.0
LY0 = PB + 18.0
RW = sum(WID[c] for _, c in ROW)
pin = {}
x = LX0
for name, cname in ROW:
    top.add(gdstk.Reference(SC[cname], (g(x), g(LY0))))
    for pn, (px, py) in PINS.get(cname, {}).items():
        pin[name + "." + pn] = (x + px, LY0 + py)
    x += WID[cname]
rect(M1, LX0, LY0 - 0.24, LX0 + RW + 0.5, LY0 + 0.24)            # VGND
rect(M1, LX0 - 0.65, LY0 + 2.48, LX0 + RW, LY0 + 2.96)           # VPWR
U = [LY0 + 2.72 + 0.74 + 0.7 * i for i in range(5)]
D = [LY0 - 0.74 - 0.7 * i for i in range(2)]


def pin_via(p):
    """mcon on the pin's li, met1 pad, via1; returns the via1 point."""
    px, py = pin[p]
    vy = py if py > 0.9 + LY0 else py + 0.3
    rect(MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    rect(M1, px - 0.145, min(py - 0.115, vy - 0.16), px + 0.145, max(py + 0.115, vy + 0.16))
    rect(VIA1, px - 0.075, vy - 0.075, px + 0.075, vy + 0.075)
    rect(M2, px - 0.13, vy - 0.16, px + 0.13, vy + 0.16)
    return px, vy


def track(pins, yt, ext=(0, 0)):
    """Pins to the met3 track at yt (met2 stubs, via2)."""
    xs = []
    for p in pins:
        px, vy = pin_via(p)
        vwire(M2, px, min(vy, yt), max(vy, yt), 0.2)
        via2(px, yt)
        xs.append(px)
    hwire(M3, min(xs) - 0.2 - ext[0], max(xs) + 0.2 + ext[1], yt, 0.3)


track(["XIEN.A", "XCG1.B", "XSQB.C", "XON.B"], U[0], (0, 3.0))   # EN
track(["XIR.Y", "XSQB.A"], U[1])                                 # RSTN
track(["XSQ.Y", "XSQB.B", "XON.A"], U[2])                        # Q
track(["XCG1.A"], U[3], (0, 2.0))                                 # CLK
track(["XOB.Y"], U[4], (0, 7.0))                                  # OUT
track(["XIA.Y", "XIR.A"], D[0])                                  # DA
track(["XIS.Y", "XSQ.A"], D[0])                                  # SETN
track(["XON.Y", "XOB.A"], D[0])                                  # QN
track(["XCG1.Y", "XCG2.A"], D[0])                                # CLKN
track(["XIB.Y", "XIS.A"], D[1])                                  # DB
track(["XSQB.Y", "XSQ.B"], D[1])                                 # QB
# SB's track starts as far left of its last tap as SA's does, so both latch outputs carry the
# same length of wire (SA's track would be 2.8 um longer: 9.1 against 8.3 fF, extraction)
x_sb0 = pin["XIB.A"][0] - (pin["XIA.A"][0] - (XC - 5.525))
for p, yt, x0 in (("XIB.A", T_SB, x_sb0), ("XIA.A", T_SA, XC - 5.525), ("XCG2.Y", T_CLKI, XC - 6.875)):
    px, vy = pin_via(p)
    vwire(M2, px, yt - 0.16, vy, 0.2)
    hwire(M2, x0 - 0.16, px + 0.13, yt, 0.32)
px, vy = pin_via("XIEN.Y")                                       # ENB up to the switch's rail
vwire(M2, px, vy, Y_ENB + 0.16, 0.2)
hwire(M2, s_gts[0] - 0.16, px + 0.1, Y_ENB, 0.32)
# supplies: VDD from the n-ring (met2 strap) to a met1 riser that feeds the StrongARM's n-tap
# bar and the row's VPWR; VSS from the row's VGND down to the ring under the block
Y_VDDS = U[4] + 1.0
x_vr = LX0 - 0.5
rect(M1, XC + 7.8, Y_NT, x_vr + 0.145, Y_NT + RING)
vwire(M1, x_vr, Y_NT, Y_VDDS + 0.16, 0.29)
via1(x_vr, Y_VDDS); via1(PX1 - NR_IN - RING / 2, Y_VDDS)
hwire(M2, PX1 - NR_IN - RING / 2 - 0.16, x_vr + 0.16, Y_VDDS, 0.4)
vwire(M1, LX0 + RW + 0.3, PB + 0.2, LY0, 0.4)

label(M3, pin["XON.B"][0] + 2.5, U[0], "EN")
label(M3, pin["XCG1.A"][0] + 1.5, U[3], "CLK")
label(M3, pin["XOB.Y"][0] + 6.5, U[4], "OUT")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pt_cmp.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
