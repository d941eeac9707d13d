.subckt pt_cmp VDD VSS VPG INP INN CLK EN OUT

* ---- ENABLE
* The logic uses kit standard cells, so that LVS of the drawn block compares like with like. Their
* hvt pull-ups keep the EN-low current to leakage (pfet_01v8 pull-ups leaked 1.04 uA at ff_hot).
XIEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* well tap for the logic row (the hd cells carry none)
XTAP VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1

* ---- PREAMPLIFIER
* Series enable switch in the tail's source, so that EN never touches VPG. W=16 drops ~2 mV at
* 4 uA, where W=4 dropped 9 mV.
* Switching it kicks VPG (43 mV at tt, 68 mV at ff_hot). The core's loop must absorb the kick in
* the two clocks before the first decision and after the last.
XMSW TS ENB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail: four core mirror units on VPG (one core branch, ~4.1 uA)
* Separate instances drawn side by side, so that each matches its core unit. A one-unit tail gave
* 2.05 uA and a preamp gain of ~6 in the top cell (design notes).
XMT1 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT4 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail source resistors, as in a core branch
XRT1 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT2 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT3 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT4 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180

* input pair: four W=35 L=2 units a side in an ABBA row
* WL = 280 um^2 a side gives sigma(dVth) = 0.92 mV, inside the 1.0 mV pair budget. L=2 keeps
* gm/ID near 18 at tt, against 11 at L=8 for the same area.
* The bulk is on VDD because the body effect then raises the source and keeps the pair saturated
* at ff_hot, where VSG is only ~0.15 V. With the bulk on TAIL the pair left saturation there and
* decisions went wrong. The tail keeps ~0.3 V at ss_cold, 1.62 V.
XMPA1 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA2 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA3 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA4 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB1 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB2 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB3 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB4 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58

* loads: four res_high_po_0p69 L=180 in series a side (~340 kohm)
* The loads match the core's resistors, so the output common mode I_tail/2 * R_L ~ 0.65 V tracks
* the resistor corner (the core's current goes as 1/R). Gain gm/ID * V_RL is ~12 at tt, and the
* loads' mismatch adds 0.07 mV at the input.
XRA1 OA RA1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA4 RA3 VSS VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB1 OB RB1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po_0p69 L=180

* kickback filter: 1 pF MIM on each preamp output
* The StrongARM dumps charge on OA and OB at each clock edge, and the pair's Cgd carries it onto
* INP through 150 kohm and 5 pF. The capacitors cut the kickback at tt from 0.04 to 0.004 mV
* (target 0.2 mV) and settle in ~0.34 us against the 10 us half period.
XCA OA VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCB OB VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* ---- CLOCK GATING
* CLKI = CLK and EN, so the StrongARM stays in reset while EN is low
XCG1 CLK EN VSS VSS VDD VDD CLKN sky130_fd_sc_hd__nand2_1
XCG2 CLKN VSS VSS VDD VDD CLKI sky130_fd_sc_hd__inv_2

* ---- STRONGARM LATCH
* INP > INN -> OA < OB -> XB falls first -> SB low, SA high
* A current-limiting tail (W=0.42 L=1) lengthens integration and keeps the decision resolvable by
* ngspice's trapezoidal rule. With W=2 L=0.15 the latch decided in 0.4 ns and trap runs gave wrong
* decisions at +-0.3 mV.
* Benches that resolve the threshold need reltol=1e-4, because at 1e-3 decisions at +-0.1 mV came
* out at random.
XML0 P CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair
* sigma(dVth) = 4.9 mV over the preamp gain (~11) is 0.43 mV, most of the 0.5 mV latch budget.
* lvt, because at ss_cold with the gate at 0.65 V a nfet_01v8 carries 0.9 uA and the lvt 10 uA,
* so the decision stays fast at the low end of the preamp's common mode.
XML1 XA OA P VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2 XB OB P VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cross-coupled pairs, L=0.3 (their offset is divided by the integration gain)
XML3 SA SB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 SB SA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 SA SB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 SB SA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches to VDD, minimum size
XML7 SA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML8 SB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML9 XA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML10 XB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* ---- SR LATCH
* One identical inverter on each StrongARM output keeps the loads on SA and SB equal whatever the
* latch holds. Driving the NAND inputs directly made the latch follow its last decision against
* 11 mV at its input.
XIA SA VSS VSS VDD VDD DA sky130_fd_sc_hd__inv_1
XIB SB VSS VSS VDD VDD DB sky130_fd_sc_hd__inv_1
* second inverters: SETN = SB, RSTN = SA
XIS DB VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
XIR DA VSS VSS VDD VDD RSTN sky130_fd_sc_hd__inv_1
* NAND SR latch: Q = NAND(SETN, QB), QB = NAND(RSTN, Q, EN)
* EN low forces Q low, which gives the latch a defined state at power-up. The symmetric state was
* metastable and drew 22 uA with EN low.
XSQ SETN QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
XSQB RSTN Q EN VSS VSS VDD VDD QB sky130_fd_sc_hd__nand3_1

* ---- OUTPUT BUFFER
* OUT = Q and EN, inv_2 for a logic input and its wiring (~20 fF)
XON Q EN VSS VSS VDD VDD QN sky130_fd_sc_hd__nand2_1
XOB QN VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2
.ends pt_cmp
