* pt_amp: two-stage Miller error amplifier of Peltrim's core.
* Hand-written. Ports: VDD VSS INP INN VPG. VPG rises with INP - INN.
* In the core INP = VB and INN = VA: more current raises VB above VA, VPG rises and the mirror
* current falls (negative feedback). Input common mode is VBE, 0.51 to 0.81 V (R10), so the pair is
* the native nfet_03v3_nvt at full VBE with a pfet_01v8_lvt mirror load.
* Bias: from VBE (INN) through a native follower; nothing flows until the start-up has brought
* the core up.
.subckt pt_amp VDD VSS INP INN VPG

* ---- bias from VBE, not from VPG: a native follower MNF (gate INN = VA = VBE, VGS ~ 0 in weak
* inversion) across RS sets IB ~ VBE / RS ~ 1 uA (1.2 uA at -40 C, 0.75 uA at 125 C). A bias taken
* from VPG itself made the amplifier's own output loop back into its bias (design notes).
XMNF PB INN SF VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS SF VSS VSS sky130_fd_pr__res_high_po_0p35 L=750
* PMOS diode and its copy into the NMOS bias diode: pfet_01v8_lvt W=2 L=8, strong inversion
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diode and its copies: nfet_01v8 L=4, strong inversion (gm/ID ~ 8 /V, tables/gmid_nfet_01v8.csv,
* L=4): the tail (W=1) copies 0.5 uA and the second-stage sink (W=4) 2 uA.
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT T NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 VPG NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input pair: nfet_03v3_nvt, four W=50 L=0.9 units a side (WL = 180 um^2 a side, the offset
* line of architecture, Budgets: Headroom; L <= 0.908 um, the model's last bin). At 0.25 uA a side
* the pair is in weak inversion, gm/ID ~ 26 /V (tables/gmid_nfet_03v3_nvt.csv, L=0.9): gm ~ 6.5 uS,
* which with CC sets the loop's unity gain near 0.3 to 0.5 MHz.
XMA1 X INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA2 X INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA3 X INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMA4 X INP T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB1 D INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB2 D INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB3 D INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB4 D INN T VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.58 ps=100.58
* ---- mirror load, diode on the INN side: pfet_01v8_lvt W=16 L=8 at 0.25 uA, moderate inversion
* (gm/ID ~ 18 /V, tables/gmid_pfet_01v8_lvt.csv, L=8): VSG ~ 0.65 V at -40 C keeps D and X >= 0.25 V
* above the tail node (VA - 0.1 V) at 1.62 V (R10); WL = 128 um^2 refers ~0.3 mV of offset to the input.
* (W=2 L=8 in strong inversion left no headroom at ss, -40 C, 1.62 V: design notes.)
XML1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- second stage: pfet_01v8_lvt common source W=32 L=2 at 2 uA (W/L eight times the load's, as its
* current is eight times a load's: little systematic offset), gm/ID ~ 18 /V (gm2 ~ 36 uS) for an
* output pole above twice the loop's unity-gain frequency with ~2 pF of mirror gates on VPG.
XMP2 VPG X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- Miller compensation: MIM 35 x 35 um (~2.5 pF) in series with RZ = 60 kohm > 1/gm2 (~40 kohm),
* which moves the zero into the left half plane near 3 MHz, above the output pole.
XCC X CZ sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XRZ1 CZ RZM VSS sky130_fd_pr__res_high_po_1p41 L=128
XRZ2 RZM VPG VSS sky130_fd_pr__res_high_po_1p41 L=128

* ---- estimated wire loads
CWX X VSS 20f   $ estimated wire load: first-stage output to the second stage and CC
CWT T VSS 20f   $ estimated wire load: tail node across the eight pair units
.ends pt_amp
