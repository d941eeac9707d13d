* pt_core: current-mode (Banba) bandgap core of Peltrim.
* Hand-written. Ports: VDD VSS VPG VA VB QE TOP.
*   M1 -> VA: Q1 (one pnp_05v5 unit) in parallel with R2a to VSS.
*   M2 -> VB: R1 to QE, QE -> eight separate pnp_05v5 units (Q2), R2b to VSS.
*   M3 -> TOP: the output current, into the trim string.
* The error amplifier (pt_amp) holds VA = VB through VPG, so each branch carries
*   I = VT ln(8) / R1 + VBE1 / R2.
* Sizes (architecture, Budgets: Core, resistors and current):
*   R1 = 1 unit, R2 = 10 units of res_high_po_1p41 L=130.4 (~30 kohm, head share 0.7%):
*   R2/R1 = 10 nulls the slope of VREF from the kit's VBE(T) (-1.8 mV/K against
*   VT ln 8 / T = 0.179 mV/K); branch current ~4.1 uA at 27 C. L=130.4 rather than 128 centres
*   VREF(31.5) on 0.600 V at tt (trim bench, tt, schematic: +1.85% untrimmed with L=128).
.subckt pt_core VDD VSS VPG VA VB QE TOP

* ---- cascoded PMOS mirror on VPG (pfet_01v8_lvt)
* M1, M2, M3: four units of W=16 L=8 a branch (~1.03 uA a unit, ~4.1 uA a branch): moderate inversion
* (gm/ID ~ 11 /V, tables/gmid_pfet_01v8_lvt.csv, W/L = 8 a branch, tt) keeps VSD,sat ~0.18 V for
* the cascode's headroom at 1.62 V, -40 C (VA 0.81 V).
* Area for matching: a threshold mismatch between branches sets a current-ratio error gm/ID dVth that
* changes with temperature (gm/ID goes as 1/T), so it moves the trimmed slope, which the trim cannot
* correct: 1 mV between M2 and M1 moved the untrimmed VREF by +1.65% and the trimmed slope by
* -28 ppm/C, 1 mV between M3 and M1 by -1.06% and +19 ppm/C (trim bench, tt, a 1 mV source in series
* with the gates, schematic), against ~1% and ~0 ppm/C for 1 mV of amplifier offset, and less for the
* PNPs and R2. At W=16 L=4 (128 um^2 a branch) these made the untrimmed sigma 1.65% and the tail of
* trimmed TC: 99.5 ppm/C in 1 of 100 samples at tt (trim bench, 100 samples: design notes). Four
* W=16 L=8 units (the same W/L a branch, four times the area: 512 um^2 a branch, half the dVth
* sigma); the comparator's tail is four of the same unit (pt_cmp), so it copies one branch exactly.
XM1a N1 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b N1 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1c N1 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1d N1 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2a N2 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2b N2 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2c N2 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2d N2 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3a N3 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3b N3 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3c N3 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3d N3 VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cascodes: W=16 L=1, gm/ID ~ 15 /V (same table, L=1): small VSG so that VA (up to 0.81 V at -40 C)
* and TOP (<= 0.70 V) stay below VCP + |VTH|; they fix the mirror drains at ~VDD - 0.2 V whatever
* VA, VB and TOP do (architecture, Budgets: Temperature coefficient, M3 against M1 drain voltage; R9).
XMC1 VA VCP N1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 VB VCP N2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 TOP VCP N3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cascode bias leg on VPG: M4 (W=4 L=4, a unit's W/L: ~1 uA) into an NMOS diode MN4, copied by MN5
* into the PMOS diode MCD, so VCP = VDD - VSG(MCD) follows VDD. MCD (W=0.5 L=4) runs ~30 times the
* cascodes' current density, so VSG(MCD) exceeds their VSG by ~0.25 V: that is the mirror's VSD.
* If VPG is pulled low, more current flows in MN5 and VCP falls, turning the cascodes harder on;
* a leg whose current raised VCP cut them off during start-up (design notes).
XM4 NC VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 VCP NC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.15 as=0.15 pd=2.0 ps=2.0

* ---- PNPs: emitter-area ratio N = 8 by eight separate units (common-centroid in layout)
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- R1: one unit, VB to QE (PTAT: VT ln 8 ~ 54 mV at 27 C)
XR1 VB QE VSS sky130_fd_pr__res_high_po_1p41 L=130.4
* ---- R2a (VA to VSS) and R2b (VB to VSS): ten units each, interleaved with R1 in layout
XR2a1 VA  A1 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a2 A1  A2 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a3 A2  A3 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a4 A3  A4 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a5 A4  A5 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a6 A5  A6 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a7 A6  A7 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a8 A7  A8 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a9 A8  A9 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2a10 A9 VSS VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b1 VB  B1 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b2 B1  B2 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b3 B2  B3 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b4 B3  B4 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b5 B4  B5 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b6 B5  B6 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b7 B6  B7 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b8 B7  B8 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b9 B8  B9 VSS sky130_fd_pr__res_high_po_1p41 L=130.4
XR2b10 B9 VSS VSS sky130_fd_pr__res_high_po_1p41 L=130.4

* ---- estimated wire loads
CWVA VA VSS 50f   $ estimated wire load: VA to Q1, R2a and the amplifier, ~150 um of metal 2
CWVB VB VSS 50f   $ estimated wire load: VB to R1, R2b and the amplifier
CWQE QE VSS 30f   $ estimated wire load: QE to the eight Q2 units
CWVPG VPG VSS 80f $ estimated wire load: VPG along the mirror row and to the comparator tail
CWTOP TOP VSS 40f $ estimated wire load: TOP to the trim string's top
.ends pt_core
