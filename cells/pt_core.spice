.subckt pt_core VDD VSS VPG VA VB QE TOP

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
* R1 one unit; R2a, R2b ten units each; R3a, R3b two each. R2/R1 and R3 set zero slope and the
* least bow over -40 to 125 C at tt, and L=152.1 centres VREF(31.5) on 0.600 V.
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
XR3a1 VA C1 VSS sky130_fd_pr__res_high_po_1p41 L=70
XR3a2 C1 E3 VSS sky130_fd_pr__res_high_po_1p41 L=70
XR3b1 VB D1 VSS sky130_fd_pr__res_high_po_1p41 L=70
XR3b2 D1 E3 VSS sky130_fd_pr__res_high_po_1p41 L=70

* ---- WIRE LOADS
CWVA VA VSS 50f    $ estimated: VA to Q1, R2a, R3a and the amplifier
CWVB VB VSS 50f    $ estimated: VB to R1, R2b, R3b and the amplifier
CWQE QE VSS 40f    $ estimated: QE to the sixteen Q2 units
CWE3 E3 VSS 30f    $ estimated: E3 to Q3 and the legs
CWVPG VPG VSS 100f $ estimated: VPG along the mirror rows and to the comparator's tail
CWTOP TOP VSS 40f  $ estimated: TOP to the trim string
.ends pt_core
