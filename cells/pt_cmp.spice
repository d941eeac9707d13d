* pt_cmp: trim comparator of Peltrim (hand-written)
* Ports: VDD VSS VPG INP INN CLK EN OUT
*   VPG  the core's mirror gate; biases the preamplifier's tail, never switched
*   INP  VREF (5 pF gate load, ~150 kohm trim-string source); INN the tester's pin VTST
*   CLK  high: the StrongARM evaluates; low: it resets and the SR latch holds
*   EN   low: no static current anywhere, OUT low
*   OUT  1 when INP > INN, decided while CLK is high, held until the next decision
*
* Signal path: pfet_01v8_lvt preamplifier (gain >= 10) with res_high_po loads to VSS
* -> NMOS StrongARM -> inverter pair -> NAND SR latch -> OUT buffer gated by EN.
* Offset budget (architecture, Budgets: Comparator): pair <= 1.0 mV, loads <= 0.3 mV,
* latch / preamp gain <= 0.5 mV, design sigma <= 1.2 mV on the extraction (row: 2 mV).
*
* gm/ID and VSG below are from a hand sweep made before the gm/ID tables existed:
* pfet_01v8_lvt, DC sweep of VSG at VSD = 0.5 V, bulk on source, read at the stated
* current, at the corners tt / ss_cold / ff_hot (written in that order). The gm/ID table
* for pfet_01v8_lvt (tools/gmid.py, |VDS| = 0.6 V) agrees: at L=2 and ID/W = 14.6 nA/um
* (the pair) gm/ID 18.1 / 20.7 / 15.7.
* Top cell (trim bench, `signoff sim` without mismatch, this block extracted and the rest schematic;
* it trims at 27 C and 1.80 V at each corner's process and resistors): preamp output common mode
* 0.682 / 0.677 / 0.687 V and gain 11.4 / 11.5 / 11.3 at the first strobe.
* Figures marked "dev bench" are from benches/dev/cmp_dev.sp (signoff sim, this block extracted)
* at the corners' own supply and temperature, with a stand-in bias of four diode-connected core
* units at one core branch's current, which gives the core's VPG and current there (stand-in / core:
* 1.189 / 1.188 V, 0.831 / 0.829 V, 1.591 / 1.591 V; 4.09 / 4.09, 3.72 / 3.71, 4.47 / 4.47 uA):
* preamp gain 11.3 / 12.0 / 10.0, output common mode 0.671 / 0.644 / 0.686 V, block current
* with EN high 3.96 / 3.50 / 4.42 uA, decision at 0.3 mV 6.4 / 11.9 / 4.9 ns, kickback onto INP
* (146 kohm, 5 pF) 0.017 / 0.011 / 0.027 mV, EN-low current 0.11 / 0.08 / 9.4 nA.
* A first cut had a one-unit tail (2.05 uA) and its dev bench a one-unit stand-in at a whole
* branch's current, which hid it: output common mode ~0.35 V and gain ~6 in the top cell.

.subckt pt_cmp VDD VSS VPG INP INN CLK EN OUT

*------------------------------------------------------------------ enable
* Logic is kit standard cells (sky130_fd_sc_hd, at the kit's own sizes, pMOS pfet_01v8_hvt),
* so that the drawn block places the kit's own cells and LVS compares like with like (hand-sized
* logic transistors differed from the kit's by 23 to 35%). With EN low the block's current is
* the logic's leakage (hvt pull-ups; pfet_01v8 pull-ups leaked 1.04 uA at ff_hot in the first cut).
* ENB = not EN: drives the tail's series switch.
XIEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* the kit's well-tap cell for the logic row (the hd cells carry no taps of their own)
XTAP VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1

*------------------------------------------------------------------ preamplifier
* Series enable switch in the tail's source: EN never touches VPG. W=16 L=0.5 pfet_01v8:
* drops ~2 mV at 4 uA (W=4 dropped 9 mV and cost the tail 9% of its current, tt hand run);
* off, it leaks pA (ff_hot hand .op with EN low).
* Switching the tail's source moves TS by ~0.5 V and the tail's gate charge with it:
* VPG of the stand-in jumps 43 mV at EN rising and 24 mV at EN falling (dev bench, tt;
* 68 / 35 mV at ff_hot). The core's loop must absorb this two clocks before
* the first decision and after the last.
XMSW TS ENB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Tail: four of the core's mirror units (W=16 L=8 pfet_01v8_lvt), gates on VPG: one core branch's
* current, ~4.1 uA, which the loads are sized for (architecture, Budgets: Comparator). A first cut had
* one W=16 L=4 unit when that was the core's (two a branch): 2.05 uA, output common mode ~0.35 V and
* preamp gain ~6 in the top cell (design notes). Separate instances, drawn as four fingers side by
* side, so each matches its core unit.
XMT1 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT4 TAIL VPG TSD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail source resistors
* They match the resistors of one core branch's units, so the tail stays a copy of one branch.
XRT1 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT2 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT3 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180
XRT4 TS TSD VSS sky130_fd_pr__res_high_po_0p69 L=180

* Input pair: four units a side (separate instances for a common-centroid ABBA row),
* each W=35 L=2, i.e. W=140 L=2 a side: WL = 280 um^2 gives sigma(dVth) =
* 10.89 mV um * sqrt(2/280) = 0.92 mV (kit matching constant), inside the 1.0 mV line.
* L=2 rather than longer for gm/ID: at 2.05 uA a side W/L = 70 gives gm/ID ~18 / 21 / 16
* (hand sweep, W=120 L=2), against 11 / 13 / 9 at W=30 L=8, same area.
* Bulk on VDD (one n-well with the tail): the body effect raises the pair's source, which
* keeps the pair saturated at ff_hot, where its VSG is only ~0.15 V. With the bulk on TAIL
* the source sat at 0.75 V under a 0.68 V output common mode (gain lost, wrong decisions,
* ff_hot hand run of the dev bench); with the bulk on VDD it sits at 0.97 V (hand .op of
* one half at 2.05 uA, gate 0.6 V, drain 0.65 V: source 1.16 / 1.31 / 0.97 V, gm/ID
* 19 / 21 / 17), leaving the tail ~0.3 V at ss_cold 1.62 V.
XMPA1 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA2 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA3 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPA4 OA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB1 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB2 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB3 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPB4 OB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=35 L=2 ad=10.15 as=10.15 pd=70.58 ps=70.58

* Loads: res_high_po like the core's resistors, so the output common mode
* I_tail/2 * R_L ~ 0.65 V tracks the resistor corner (the core's current goes as 1/R).
* R_L ~ 340 kohm a side from four series units W=0.69 L=180 each (~85 kohm, head ~0.5%),
* sized for 0.65 to 0.7 V at the ~4 uA that the tail gives through the enable switch
* (measured 0.671 / 0.644 / 0.686 V, dev bench; 0.682 / 0.677 / 0.687 V in the top cell).
* Body WL = 124 um^2 a unit: sigma(dR/R) of the two sides 2.06% * sqrt(2/(4*124)) = 0.13%,
* i.e. 0.13% / gm/ID(18) = 0.07 mV at the input.
* Gain A = gm/ID * V_RL ~ 18 * 0.65 ~ 12 at tt (measured 11.3 / 12.0 / 10.0, dev bench;
* 11.4 / 11.5 / 11.3 in the top cell).
XRA1 OA RA1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRA4 RA3 VSS VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB1 OB RB1 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p69 L=180
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po_0p69 L=180

* Kickback filter: 1 pF MIM from each preamp output to VSS (W=L=22.4, 2 fF/um^2). The
* StrongARM's input pair dumps charge on OA and OB at each clock edge, and the pair's Cgd
* carries the jump onto INP through 150 kohm / 5 pF. Kickback onto INP (dev bench, tt):
* 0.62 mV with a fast latch tail and no capacitors in the first cut; 0.04 mV without these
* capacitors in the final circuit, 0.004 mV with them (target 0.2 mV; schematic); 0.017 / 0.011 /
* 0.027 mV at tt / ss_cold / ff_hot with this block extracted (dev bench). Settling cost:
* R_L * 1 pF ~ 0.34 us against the 10 us half period; they also limit the preamp's noise
* bandwidth to ~0.7 MHz (pi/2 times their 0.45 MHz pole).
XCA OA VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCB OB VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

*------------------------------------------------------------------ clock gating
* CLKI = CLK and EN: with EN low the StrongARM stays in reset (no evaluation, no current).
* nand2_1 then inv_2, whose two fingers drive the latch tail and four reset switches (~15 fF).
XCG1 CLK EN VSS VSS VDD VDD CLKN sky130_fd_sc_hd__nand2_1
XCG2 CLKN VSS VSS VDD VDD CLKI sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------ StrongARM latch
* INP > INN -> OA < OB -> XB falls first -> SB low, SA high.
* Tail switch W=0.42 L=1: a current-limiting tail. It lengthens the integration phase
* (more integration gain, so the cross-coupled pairs' offset counts less) and keeps the
* decision resolvable by ngspice's trapezoidal rule: with W=2 L=0.15 the latch decided in
* 0.4 ns and trap runs with 1 to 20 ns maximum steps gave wrong decisions at +-0.3 mV
* (gear was right); with L=1 trap and gear agree (tt hand runs, +-0.3 mV alternating).
* Decision, CLK to the latch output: 2.8 / 4.2 / 2.3 ns at 0.3 mV on INP, 1.1 / 1.3 / 1.1 ns
* at 30 mV (strongarm_delay table, tools/sa_delay.py); CLK to OUT adds ~0.6 / 1.5 / 0.4 ns.
* Benches that resolve the threshold need reltol=1e-4: at 1e-3 decisions at +-0.1 mV came
* out at random (tt hand runs).
XML0 P CLKI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Input pair nfet_01v8_lvt W=5 L=0.5: sigma(dVth) = 5.456 mV um * sqrt(2/2.5) = 4.9 mV,
* over the preamp gain (11.3 to 11.5 in the top cell) 0.43 mV, the 0.5 mV line's main share;
* the cross-coupled pair's enters further divided by the integration gain. lvt, not nfet_01v8: at ss_cold with the gate at 0.65 V a W=4 L=0.5
* nfet_01v8 carries 0.9 uA and the lvt 10 uA (hand sweep "nfet at VGS = 0.65 V, VDS = 0.9 V"),
* so the decision stays fast at the low end of the preamp's common mode (CLK to latch
* output 4.2 ns at 0.3 mV at ss_cold, strongarm_delay table, against the 200 ns budget).
XML1 XA OA P VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2 XB OB P VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Cross-coupled pair: L=0.3 for matching at small area; their offset enters reduced
* by the input pair's integration gain.
XML3 SA SB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 SB SA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5 SA SB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 SB SA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset switches to VDD while CLKI is low: minimum size, a node each
XML7 SA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML8 SB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML9 XA CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XML10 XB CLKI VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

*------------------------------------------------------------------ SR latch
* Each StrongARM output drives one identical inverter (both outputs high in reset), so
* SA and SB see equal loads whatever the SR latch holds. Driving the NAND inputs directly
* gave SA and SB loads that changed with the stored state: the latch followed its last
* decision against 11 mV at its input (tt hand run of the dev bench, first cut).
XIA SA VSS VSS VDD VDD DA sky130_fd_sc_hd__inv_1
XIB SB VSS VSS VDD VDD DB sky130_fd_sc_hd__inv_1
* Second inverters restore active-low set/reset for the NAND latch: SETN = SB, RSTN = SA.
XIS DB VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
XIR DA VSS VSS VDD VDD RSTN sky130_fd_sc_hd__inv_1
* NAND SR latch: Q = NAND(SETN, QB), QB = NAND(RSTN, Q, EN). SETN low sets Q; both high
* (reset) hold. EN low forces QB high and so Q low: a defined state at power-up and with
* the block off (the symmetric operating point was metastable, drawing 22 uA of crowbar
* current with EN low in the first cut's tt hand run).
XSQ SETN QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
XSQB RSTN Q EN VSS VSS VDD VDD QB sky130_fd_sc_hd__nand3_1

*------------------------------------------------------------------ output buffer
* OUT = Q and EN: nand2_1 then inv_2, to drive a logic input and its wiring (~20 fF)
XON Q EN VSS VSS VDD VDD QN sky130_fd_sc_hd__nand2_1
XOB QN VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2
.ends pt_cmp
