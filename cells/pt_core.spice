.subckt pt_core VDD VSS VPG VA VB QE TOP TC5 TC4 TC3 TC2 TC1 TC0

* ---- MIRROR
* Four W=16 L=8 units a branch (~1.0 uA a unit), each branch's sources tied and returned to VDD
* through four res_high_po_0p69 L=180 (~85 kohm each, 87 mV at 27 C). The resistors carry most of
* the mirror's accuracy: 1 mV of threshold between M2 and M1 moves the trimmed slope by 11 ppm/C
* with them, 28 ppm/C without (design notes). The comparator's tail is the same unit and resistor.
XM1a N1 VPG SM1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b N1 VPG SM1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1c N1 VPG SM1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1d N1 VPG SM1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSM1a VDD SM1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM1b VDD SM1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM1c VDD SM1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM1d VDD SM1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XM2a N2 VPG SM2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2b N2 VPG SM2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2c N2 VPG SM2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2d N2 VPG SM2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSM2a VDD SM2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM2b VDD SM2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM2c VDD SM2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM2d VDD SM2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XM3a N3 VPG SM3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3b N3 VPG SM3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3c N3 VPG SM3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3d N3 VPG SM3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSM3a VDD SM3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM3b VDD SM3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM3c VDD SM3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRSM3d VDD SM3 VSS sky130_fd_pr__res_high_po_0p69 L=180

* Q3's copy: five units W=16.8 with L=171.4 resistors, 1.3125 times a branch, which puts Q3's
* seven units at Q1's current density at 27 C (3.5 times IQ1)
XM4Qa N4 VPG SM4Q VDD sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XM4Qb N4 VPG SM4Q VDD sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XM4Qc N4 VPG SM4Q VDD sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XM4Qd N4 VPG SM4Q VDD sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XM4Qe N4 VPG SM4Q VDD sky130_fd_pr__pfet_01v8_lvt W=16.8 L=8 ad=4.87 as=4.87 pd=34.18 ps=34.18
XRSM4Qa VDD SM4Q VSS sky130_fd_pr__res_high_po_0p69 L=171.4
XRSM4Qb VDD SM4Q VSS sky130_fd_pr__res_high_po_0p69 L=171.4
XRSM4Qc VDD SM4Q VSS sky130_fd_pr__res_high_po_0p69 L=171.4
XRSM4Qd VDD SM4Q VSS sky130_fd_pr__res_high_po_0p69 L=171.4
XRSM4Qe VDD SM4Q VSS sky130_fd_pr__res_high_po_0p69 L=171.4

* cascodes, gm/ID ~ 15 /V: mirror drains at VDD - 0.3 V, VA up to 0.81 V at -40 C below VCP + |VTH|
XMC1 VA VCP N1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 VB VCP N2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 TOP VCP N3 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC4 E3 VCP N4 VDD sky130_fd_pr__pfet_01v8_lvt W=21 L=1 ad=6.09 as=6.09 pd=42.58 ps=42.58

* ---- CASCODE BIAS
* M4 is half a unit with twice its resistance (~0.5 uA). MCD runs ~30 times the cascodes' current
* density behind the same 87 mV of resistor, so its VSG sets the mirror's VSD at ~0.25 V. Pulling
* VPG low raises MN5's current and lowers VCP, so the cascodes never block start-up.
XM4 NC VPG SB4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB4a VDD RB4 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB4b RB4 SB4 VSS sky130_fd_pr__res_high_po_0p69 L=180
XMN4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 VCP NC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD VCP VCP SCD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.15 as=0.15 pd=2.0 ps=2.0
XRCDa VDD RCD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRCDb RCD SCD VSS sky130_fd_pr__res_high_po_0p69 L=180

* ---- PNPS
* Q1 two units, the Q2 bank sixteen (N = 8). Two units for Q1 halve the PNPs' share of the slope
* spread: the kit ties XTI's mismatch to IS's, so each unit's VBE(T) tilts on its own (design notes).
XQ1a VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2i VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2j VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2k VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2l VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2m VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2n VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2o VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2p VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q3 at Q1's density at 27 C: VBE1 - VBE3 ~ V_T ln(T/T0) carries the curvature term to the legs.
* The legs add under 8% to Q3's current at 125 C, 5% at -40 C.
XQ3a VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3b VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3c VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3d VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3e VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3f VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3g VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- RESISTORS
* R1 one unit; R2a, R2b ten units each; R3b two, and R3a (TC LADDER) the same value at TC code 32.
* R2/R1 and R3 set zero slope and the least bow over -40 to 125 C at tt, and L=152.1 centres
* VREF(31.5) on 0.600 V.
XR1 VB QE VSS sky130_fd_pr__res_high_po_1p41 L=152.1
XR2a1 VA A1 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a2 A1 A2 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a3 A2 A3 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a4 A3 A4 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a5 A4 A5 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a6 A5 A6 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a7 A6 A7 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a8 A7 A8 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a9 A8 A9 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2a10 A9 VSS VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b1 VB B1 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b2 B1 B2 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b3 B2 B3 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b4 B3 B4 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b5 B4 B5 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b6 B5 B6 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b7 B6 B7 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b8 B7 B8 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b9 B8 B9 VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR2b10 B9 VSS VSS sky130_fd_pr__res_high_po_1p41 L=112.8
XR3b1 VB D1 VSS sky130_fd_pr__res_high_po_1p41 L=70
XR3b2 D1 E3 VSS sky130_fd_pr__res_high_po_1p41 L=70

* ---- TC LADDER (R3a)
* TC code s = 8c + f (c = TC5..TC3, f = TC2..TC0) sets R3a from VA to E3 in equal steps of ln R3a,
* 0.352% each, from -10.7% (s = 0) to +11.5% (s = 63) of the landed two L=70 units, which s = 32
* keeps with the switches counted (32.80 kohm at tt, 27 C). The slope follows ln R3a, 559 ppm/C a
* unit at every corner (tc_range), so a step is 1.97 ppm/C. The values are fitted by
* tools/gen_tc_ladder.py, which writes the block below.
* Two legs in parallel: the main leg takes 71.5% of R3a's current at s = 32, the fine leg the rest.
* A coarse step moves a tap in both legs, so that a fine step keeps the same share of R3a in every
* coarse group; with the fine leg alone on the coarse taps the steps grew from 1.7 to 2.1 ppm/C
* across the code. Main, coarse and fine segments are all 4.7 to 6.4 um (head 13 to 16%), so that
* coarse and fine steps keep their ratio over temperature. R3a at s = 32 has 2.5% head (was 1.3%).
* Switches: nfet_03v3_nvt L=0.7, gates at VDD or VSS. Only the native device conducts at the R3
* nodes' 0.81 V at -40 C with 1.62 V on its gate (ss: 5.9 kohm a square, nfet_01v8_lvt 89 and
* pfet_01v8_lvt 178 kohm, hand run); at L=0.5 an off switch conducts 0.45 uS a um at ff, 125 C. The
* main leg's switch W=40 (129 ohm at ss, 1.62 V, 125 C, the worst) counts half its resistance in
* R3a, the fine leg's path (W=20 and three W=30 tree levels, 776 ohm there) a twelfth: 0.34% of
* R3a at most (tc_range). The strings' long ends are on VA and the switches nearest E3, because a
* junction's leakage moves VREF ten times more drawn from VA than from E3 (1 nA: -130 uV against
* +14 uV, ff_hot, 125 C, hand run); the switches' junctions move VREF(125 C) by +10 to +27 uV, by
* code (tt, against a run with their junctions taken out). The fine leg's levels are a tree on
* TC0..TC2, so it needs no decoder and the coarse decode is the only logic.

* fine tree's complements
XITF0 TC0 VSS VSS VDD VDD NTF0 sky130_fd_sc_hd__inv_1
XITF1 TC1 VSS VSS VDD VDD NTF1 sky130_fd_sc_hd__inv_1
XITF2 TC2 VSS VSS VDD VDD NTF2 sky130_fd_sc_hd__inv_1

* coarse decode: DTCc = (TC5..TC3 == c), a NOR of each bit or its complement
XITC3 TC3 VSS VSS VDD VDD NTC3 sky130_fd_sc_hd__inv_1
XITC4 TC4 VSS VSS VDD VDD NTC4 sky130_fd_sc_hd__inv_1
XITC5 TC5 VSS VSS VDD VDD NTC5 sky130_fd_sc_hd__inv_1
XNTC0 TC5 TC4 TC3 VSS VSS VDD VDD DTC0 sky130_fd_sc_hd__nor3_1
XNTC1 TC5 TC4 NTC3 VSS VSS VDD VDD DTC1 sky130_fd_sc_hd__nor3_1
XNTC2 TC5 NTC4 TC3 VSS VSS VDD VDD DTC2 sky130_fd_sc_hd__nor3_1
XNTC3 TC5 NTC4 NTC3 VSS VSS VDD VDD DTC3 sky130_fd_sc_hd__nor3_1
XNTC4 NTC5 TC4 TC3 VSS VSS VDD VDD DTC4 sky130_fd_sc_hd__nor3_1
XNTC5 NTC5 TC4 NTC3 VSS VSS VDD VDD DTC5 sky130_fd_sc_hd__nor3_1
XNTC6 NTC5 NTC4 TC3 VSS VSS VDD VDD DTC6 sky130_fd_sc_hd__nor3_1
XNTC7 NTC5 NTC4 NTC3 VSS VSS VDD VDD DTC7 sky130_fd_sc_hd__nor3_1

* BEGIN GENERATED by tools/gen_tc_ladder.py (do not edit between the markers: rerun it)
* main leg: R_mb, 2 units L=85.74 from VA to TM0, then S1..S7 to TM7
XR3M1 VA RM1 VSS sky130_fd_pr__res_high_po_1p41 L=85.74
XR3M2 RM1 TM0 VSS sky130_fd_pr__res_high_po_1p41 L=85.74
XR3S1 TM0 TM1 VSS sky130_fd_pr__res_high_po_1p41 L=4.68
XR3S2 TM1 TM2 VSS sky130_fd_pr__res_high_po_1p41 L=4.9
XR3S3 TM2 TM3 VSS sky130_fd_pr__res_high_po_1p41 L=5.12
XR3S4 TM3 TM4 VSS sky130_fd_pr__res_high_po_1p41 L=5.36
XR3S5 TM4 TM5 VSS sky130_fd_pr__res_high_po_1p41 L=5.6
XR3S6 TM5 TM6 VSS sky130_fd_pr__res_high_po_1p41 L=5.86
XR3S7 TM6 TM7 VSS sky130_fd_pr__res_high_po_1p41 L=6.13
* fine leg: R_fb, 4 units L=115.97 from VA to TF0, then P1..P7 to TF7;
* from the tree's root TG0, G1..G7 to TG7
XR3F1 VA RF1 VSS sky130_fd_pr__res_high_po_1p41 L=115.97
XR3F2 RF1 RF2 VSS sky130_fd_pr__res_high_po_1p41 L=115.97
XR3F3 RF2 RF3 VSS sky130_fd_pr__res_high_po_1p41 L=115.97
XR3F4 RF3 TF0 VSS sky130_fd_pr__res_high_po_1p41 L=115.97
XR3P1 TF0 TF1 VSS sky130_fd_pr__res_high_po_1p41 L=5.03
XR3P2 TF1 TF2 VSS sky130_fd_pr__res_high_po_1p41 L=5.17
XR3P3 TF2 TF3 VSS sky130_fd_pr__res_high_po_1p41 L=5.31
XR3P4 TF3 TF4 VSS sky130_fd_pr__res_high_po_1p41 L=5.46
XR3P5 TF4 TF5 VSS sky130_fd_pr__res_high_po_1p41 L=5.61
XR3P6 TF5 TF6 VSS sky130_fd_pr__res_high_po_1p41 L=5.76
XR3P7 TF6 TF7 VSS sky130_fd_pr__res_high_po_1p41 L=5.92
XR3G1 TG0 TG1 VSS sky130_fd_pr__res_high_po_1p41 L=5.8
XR3G2 TG1 TG2 VSS sky130_fd_pr__res_high_po_1p41 L=5.9
XR3G3 TG2 TG3 VSS sky130_fd_pr__res_high_po_1p41 L=6
XR3G4 TG3 TG4 VSS sky130_fd_pr__res_high_po_1p41 L=6.1
XR3G5 TG4 TG5 VSS sky130_fd_pr__res_high_po_1p41 L=6.2
XR3G6 TG5 TG6 VSS sky130_fd_pr__res_high_po_1p41 L=6.31
XR3G7 TG6 TG7 VSS sky130_fd_pr__res_high_po_1p41 L=6.42
* dummies at both ends of each segment row, the length of the segment beside them
XR3SD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=4.68
XR3SD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=6.13
XR3GD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=5.8
XR3GD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=6.42
XR3PD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=5.03
XR3PD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=5.92
* coarse switches: TM(c) and TG(c) onto E3, gates on coarse decode DTC(c). TM: W=40, half of
* its resistance counts in R3a; TG: W=20, in series with the tree, a twelfth counts
XMTM0 E3 DTC0 TM0 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM1 E3 DTC1 TM1 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM2 E3 DTC2 TM2 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM3 E3 DTC3 TM3 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM4 E3 DTC4 TM4 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM5 E3 DTC5 TM5 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM6 E3 DTC6 TM6 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTM7 E3 DTC7 TM7 VSS sky130_fd_pr__nfet_03v3_nvt W=40 L=0.7 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTG0 E3 DTC0 TG0 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG1 E3 DTC1 TG1 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG2 E3 DTC2 TG2 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG3 E3 DTC3 TG3 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG4 E3 DTC4 TG4 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG5 E3 DTC5 TG5 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG6 E3 DTC6 TG6 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTG7 E3 DTC7 TG7 VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
* fine tree: TF(2k), TF(2k+1) onto FA(k) on TC0; FA(2j), FA(2j+1) onto FB(j) on TC1;
* FB0, FB1 onto TG0 on TC2; NTF0..NTF2 are the complements. W=30: three in series, so that
* the fine leg's path stays under 800 ohm at ss, 1.62 V, 125 C
XMTF10 FA0 NTF0 TF0 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF11 FA0 TC0 TF1 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF12 FA1 NTF0 TF2 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF13 FA1 TC0 TF3 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF14 FA2 NTF0 TF4 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF15 FA2 TC0 TF5 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF16 FA3 NTF0 TF6 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF17 FA3 TC0 TF7 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF20 FB0 NTF1 FA0 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF21 FB0 TC1 FA1 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF22 FB1 NTF1 FA2 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF23 FB1 TC1 FA3 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF30 TG0 NTF2 FB0 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTF31 TG0 TC2 FB1 VSS sky130_fd_pr__nfet_03v3_nvt W=30 L=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58
* taps, tree nodes and the switches' common drain on E3: estimated wire load
CTM0 TM0 VSS 4f
CTM1 TM1 VSS 4f
CTM2 TM2 VSS 4f
CTM3 TM3 VSS 4f
CTM4 TM4 VSS 4f
CTM5 TM5 VSS 4f
CTM6 TM6 VSS 4f
CTM7 TM7 VSS 4f
CTG0 TG0 VSS 4f
CTG1 TG1 VSS 4f
CTG2 TG2 VSS 4f
CTG3 TG3 VSS 4f
CTG4 TG4 VSS 4f
CTG5 TG5 VSS 4f
CTG6 TG6 VSS 4f
CTG7 TG7 VSS 4f
CTF0 TF0 VSS 4f
CTF1 TF1 VSS 4f
CTF2 TF2 VSS 4f
CTF3 TF3 VSS 4f
CTF4 TF4 VSS 4f
CTF5 TF5 VSS 4f
CTF6 TF6 VSS 4f
CTF7 TF7 VSS 4f
CFA0 FA0 VSS 4f
CFA1 FA1 VSS 4f
CFA2 FA2 VSS 4f
CFA3 FA3 VSS 4f
CFB0 FB0 VSS 4f
CFB1 FB1 VSS 4f
CTE3 E3 VSS 20f
* END GENERATED by tools/gen_tc_ladder.py

* ---- WIRE LOADS
CWVA VA VSS 50f    $ estimated: VA to Q1, R2a, R3a and the amplifier
CWVB VB VSS 50f    $ estimated: VB to R1, R2b, R3b and the amplifier
CWQE QE VSS 40f    $ estimated: QE to the sixteen Q2 units
CWE3 E3 VSS 30f    $ estimated: E3 to Q3 and the legs
CWVPG VPG VSS 100f $ estimated: VPG along the mirror rows and to the comparator's tail
CWTOP TOP VSS 40f  $ estimated: TOP to the trim string
.ends pt_core
