* pt_amp: two-stage Miller error amplifier of Peltrim's core.
* Hand-written. Ports: VDD VSS INP INN VPG. VPG rises with INP - INN.
* In the core INP = VB and INN = VA: more current raises VB above VA, VPG rises and the mirror
* current falls (negative feedback). Input common mode is VBE, 0.51 to 0.81 V (R10), so the pair is
* the native nfet_03v3_nvt at full VBE with a pfet_01v8_lvt mirror load.
* Bias: from VBE (INN) through a native follower; nothing flows until the start-up has brought
* the core up. Current ~5.5 uA at tt (bias 2 IB, tail IB/2, second stage 4 IB, IB ~ 1 uA).
.subckt pt_amp VDD VSS INP INN VPG

* ---- bias from VBE, not from VPG: a native follower MNF (gate INN = VA = VBE, VGS ~ 0 in weak
* inversion) across RS (~0.7 Mohm) sets IB ~ VBE / RS, ~1 uA, falling with temperature as VBE does.
* A bias taken from VPG itself made the amplifier's own output loop back into its bias (design
* notes). The native keeps some bias with VA at 0 V: the release clamp below deals with that state.
XMNF PB INN SF VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS SF VSS VSS sky130_fd_pr__res_high_po_0p35 L=750
* PMOS diode and its copy into the NMOS bias diode: pfet_01v8_lvt W=2 L=8, strong inversion
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode and its copies, all one unit, nfet_01v8 W=4 L=8 (gm/ID ~ 12 /V, tables/gmid_nfet_01v8.csv,
* L=8): the diode is two units, the tail one (IB/2), the second-stage sink eight (4 IB). Equal units
* keep the sink-to-tail ratio at every corner; with a W=1 tail against W=4 sinks the narrow device's
* threshold made the ratio 8 instead of 4 at ss, -40 C, X sat 14 mV below D, and the supply moved
* the input by 2 mV/V (design notes). L=8 halves the sink's drain conductance as VPG follows VDD.
XMNBa NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNBb NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT T NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2a VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2b VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2e VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2f VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2g VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2h VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input pair: nfet_03v3_nvt, four units a side, each two W=50 L=0.9 in series with their gates
* common (a stacked pair acting as one L=1.8 device: the models bin only L = 0.5 to 0.9 um, R10).
* One L=0.9 native has gm/gds ~16 at ss, -40 C (operating-point print) from drain-induced barrier
* lowering; the lower device of the stack sees little drain swing, which raised the loop's DC gain
* from 68 to 77 dB at tt and the supply rejection at DC from 38 to 52 dB at ss_cold (design notes).
* WL = 360 um^2 a side for the offset line (architecture, Budgets: Headroom). At ~0.25 uA a side
* the pair is in weak inversion, gm/ID ~ 26 /V (tables/gmid_nfet_03v3_nvt.csv, L=0.9).
XMA1 SA1 INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA1c X INP SA1 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA2 SA2 INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA2c X INP SA2 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA3 SA3 INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA3c X INP SA3 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA4 SA4 INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA4c X INP SA4 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB1 SB1 INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB1c D INN SB1 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB2 SB2 INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB2c D INN SB2 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB3 SB3 INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB3c D INN SB3 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB4 SB4 INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB4c D INN SB4 VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ---- mirror load, diode on the INN side: pfet_01v8_lvt W=16 L=8 at 0.25 uA, moderate inversion
* (gm/ID ~ 18 /V, tables/gmid_pfet_01v8_lvt.csv, L=8): VSG ~ 0.67 V at -40 C leaves ~0.15 V across
* the pair at VBE = 0.81 V and 1.62 V (benches/amp_cm.sp; R10 asks 0.25 V: design notes); WL =
* 128 um^2. (W=2 L=8 in strong inversion left no headroom at all there: design notes.)
XML1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- second stage: pfet_01v8_lvt common source W=64 L=2 at 4 uA (W/L 16 times a load's, as its
* current is 16 times a load's: little systematic offset), gm/ID ~ 18 /V (gm2 ~ 70 uS): the output
* pole with ~2 pF of mirror gates on VPG lies well above the loop's unity gain (phase margin 71 /
* 78 / 67 deg at tt / ss_cold / ff_hot, loop bench).
XMP2 VPG X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---- output release clamp: while VPG sits within ~0.3 V of VDD (the core's mirror off: the zero
* and low-current states), MCD's source-gate voltage is below its threshold, G falls to VSS through
* the weak sink MCS (two L=10 in series, ~20 nA), and MCU pulls X to VDD: the second stage lets go
* of VPG and the start-up's pull-down wins. Running, VPG is 0.45 to 0.78 V below VDD, G sits within
* 0.06 V of VDD (hand .op, all three corners) and MCU (hvt, L=8: pA at 125 C) is off. Without it
* the DC solution of 2 of 12 mismatch samples at ss_cold was the zero-current state with the
* start-up fully on: the amplifier, biased from VA even at 0 V, held VPG up with its output
* offset (design notes). (MCU as lvt L=1 leaked ~10 nA into X at ff, 125 C: +2% on VREF.)
XMCD G VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS1 G NB GS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS2 GS NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCU X G VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- Miller compensation: MIM 35 x 35 um (~2.5 pF) in series with RZ = 60 kohm > 1/gm2 (~14 kohm),
* which puts the zero in the left half plane near 1.4 MHz. Unity gain 435 / 571 / 309 kHz.
XCC X CZ sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XRZ1 CZ RZM VSS sky130_fd_pr__res_high_po_1p41 L=128
XRZ2 RZM VPG VSS sky130_fd_pr__res_high_po_1p41 L=128

* ---- estimated wire loads
CWX X VSS 20f   $ estimated wire load: first-stage output to the second stage and CC
CWT T VSS 20f   $ estimated wire load: tail node across the eight pair stacks
.ends pt_amp
