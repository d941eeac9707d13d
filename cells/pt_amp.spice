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

* ---- input pair: nfet_03v3_nvt self-cascodes (the models bin only L = 0.5 to 0.9 um, R10). Each
* side is a lower stack of sixteen W=25 L=0.9 in series (one W=25 L=14.4 device: WL = 360 um^2 a
* side for the offset line, architecture, Budgets: Headroom) under an upper part of four W=50 L=0.9
* in parallel, all gates on the input. The upper part's W/L is ~128 times the stack's, so it sits
* deeper in weak inversion and holds the stack's top ~0.13 V above T (SA - T at ss, -40 C, 1.62 V,
* VBE 0.81 V, hand .op): the stack is saturated and the upper part shields it, a cascode without a
* bias. At ~0.19 uA a side the stack is in weak inversion (gm/ID 24 to 35 /V along it, hand .op,
* ss, -40 C).
* The first cut (four units a side, each two W=50 L=0.9 with the gates common) had equal widths:
* the lower device sat in triode at VDS = 20 mV, the stack's gm/gds was ~20, the first stage's gain
* too, and at ss, -40 C, 1.62 V the supply reached the input at 0.47 mV/V (psrr 51.6 dB; design
* notes). Now 0.015 mV/V there (hand .ac of the psrr deck at 10 Hz); the loop's DC gain is 94.9 /
* 94.9 / 80.1 dB at tt / ss_cold / ff_hot (from 77.5 / 73.0 / 74.0) and psrr 70.5 / 65.1 / 72.7 dB
* at 1 kHz (loop and psrr benches, no mismatch, schematic with the extracted comparator); over 30
* mismatch samples at ss_cold 63.3 to 65.6 dB (`make psrr-mc`), where the first cut read 40.1 to
* 63.8 dB. The narrow stack also runs at a higher current density than the old W=200 L=1.8 side, so
* its VGS is ~110 mV higher and T lower: 0.29 V across the pair at VBE = 0.81 V, 1.62 V, -40 C, where
* the first cut kept 0.18 V (R10 asks 0.25 V; benches/amp_cm.sp). Input gate area 540 um^2 a side
* (360 stack, 180 upper part).
XMAL1 AL1 INP T VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL2 AL2 INP AL1 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL3 AL3 INP AL2 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL4 AL4 INP AL3 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL5 AL5 INP AL4 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL6 AL6 INP AL5 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL7 AL7 INP AL6 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL8 AL8 INP AL7 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL9 AL9 INP AL8 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL10 AL10 INP AL9 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL11 AL11 INP AL10 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL12 AL12 INP AL11 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL13 AL13 INP AL12 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL14 AL14 INP AL13 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL15 AL15 INP AL14 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAL16 SA INP AL15 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMAU1 X INP SA VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMAU2 X INP SA VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMAU3 X INP SA VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMAU4 X INP SA VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBL1 BL1 INN T VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL2 BL2 INN BL1 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL3 BL3 INN BL2 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL4 BL4 INN BL3 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL5 BL5 INN BL4 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL6 BL6 INN BL5 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL7 BL7 INN BL6 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL8 BL8 INN BL7 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL9 BL9 INN BL8 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL10 BL10 INN BL9 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL11 BL11 INN BL10 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL12 BL12 INN BL11 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL13 BL13 INN BL12 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL14 BL14 INN BL13 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL15 BL15 INN BL14 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBL16 SB INN BL15 VSS sky130_fd_pr__nfet_03v3_nvt W=25 L=0.9 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMBU1 D INN SB VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBU2 D INN SB VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBU3 D INN SB VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMBU4 D INN SB VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ---- mirror load, diode on the INN side: pfet_01v8_lvt W=32 L=16 at ~0.19 uA (ss, -40 C) to
* 0.21 uA (tt, ff, 125 C), moderate inversion (gm/ID 19.4 /V, gm/gds 448 at ss, -40 C; 16 and 13 /V
* at tt and ff_hot with the same W/L at L=8; hand .op): VSG ~ 0.69 V at -40 C, 1.62 V sets D and X
* at 0.93 V, which with T at 0.63 V leaves 0.29 V across the pair at VBE = 0.81 V. WL = 512 um^2:
* the load's mismatch is the larger part of the amplifier's offset with the pair at its higher
* current density; W=16 L=8 gave 1.07 mV sigma of input offset, W=32 L=16 0.69 mV (benches/amp_cm.sp,
* ss_cold, 30 samples; the first cut 0.78 mV). Its gate area lowers the mirror pole: phase margin
* at tt 66.5 -> 62.0 deg (loop bench).
* (W=2 L=8 in strong inversion left no headroom at all there; W=64 L=8 with the second stage
* unchanged put X 65 mV below D and the supply reached the input at 5 mV/V: the load and MP2 keep one
* current density: design notes.)
XML1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XML2 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- second stage: pfet_01v8_lvt common source W=64 L=2 at 4 uA (W/L 16 times a load's, as its
* current is 16 times a load's: little systematic offset), gm/ID ~ 18 /V (gm2 ~ 70 uS): the output
* pole with ~11 pF of mirror gates on VPG (sixteen W=16 L=8 units, twelve in the core and four in
* the comparator's tail: 2/3 of 2048 um^2 at ~8.4 fF/um^2) lies above the loop's unity gain
* (phase margin 64.3 / 73.5 / 57.6 deg at tt / ss_cold / ff_hot with the comparator off, 62.3 /
* 71.7 / 55.6 on; gain margin 19.2 / 14.8 / 23.6 dB off, 20.1 / 15.5 / 24.5 on; loop bench, `signoff sim` without mismatch, comparator extracted, the rest
* schematic).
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

* ---- Miller compensation: MIM 35 x 35 um (~2.5 pF) in series with RZ ~ 120 kohm > 1/gm2 (~14 kohm;
* four res_high_po_1p41 L=128 units), which puts the zero in the left half plane near 0.6 MHz,
* against the output pole that the mirror's gate area on VPG sets. Unity gain 254 / 328 / 188 kHz at
* tt / ss_cold / ff_hot (loop bench, as above). With two units (60 kohm, zero ~1.4 MHz) the phase
* margin was 53.2 / 57.7 / 50.6 deg once the mirror units grew to four a branch (design notes).
XCC X CZ sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XRZ1 CZ RZM1 VSS sky130_fd_pr__res_high_po_1p41 L=128
XRZ2 RZM1 RZM2 VSS sky130_fd_pr__res_high_po_1p41 L=128
XRZ3 RZM2 RZM3 VSS sky130_fd_pr__res_high_po_1p41 L=128
XRZ4 RZM3 VPG VSS sky130_fd_pr__res_high_po_1p41 L=128

* ---- estimated wire loads
CWX X VSS 20f   $ estimated wire load: first-stage output to the second stage and CC
CWT T VSS 20f   $ estimated wire load: tail node to the two stacks
CWSA SA VSS 10f $ estimated wire load: stack top to the four upper devices, side A
CWSB SB VSS 10f $ estimated wire load: stack top to the four upper devices, side B
.ends pt_amp
