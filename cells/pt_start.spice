* pt_start: start-up of Peltrim's core.
* Hand-written. Ports: VDD VSS VPG VB QE.
* It pulls VPG down until the PTAT voltage across R1 (VB - QE: ~54 mV running at 27 C, ~0 in the
* zero-current and half-current false states) passes a threshold that is itself PTAT:
* a PMOS pair in weak inversion with a 4:3 width ratio balances at
*   dV = n VT ln(4/3) (plus a small systematic part),
* 38 / 41 / 44% of VT ln 8 at tt / ss_cold / ff_hot (20.2 / 17.2 / 31.6 mV against 54 / 42 / 71 mV
* running; benches/start_trip.sp, no mismatch). Under mismatch the threshold's sigma is 3.6 / 3.7 /
* 3.4 mV (same bench, 30 samples a corner): at ss, -40 C it releases 4 sigma below the running value
* (17.2 + 14.8 = 32 mV < 42 mV) and stays 4 sigma above the half-current state (~0.4 mV).
* Its tail and load are always-on long PMOS, so it works from zero current; running, it draws
* 0.45 uA at 27 C (0.23 at ss_cold, 0.69 at ff_hot; hand run) and its pull-down is off.
.subckt pt_start VDD VSS VPG VA VB QE

* ---- tail: two pfet_01v8 W=0.42 L=20 in series (the model's longest L), gates at VSS: ~0.2 uA at
* 1.8 V, always on, so the detector works from zero core current. Three in series starved the
* tail at ss, -40 C, 1.62 V, where TS sits at QE + 0.55 V = 1.33 V (design notes).
XMT1 TM1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 TS VSS TM1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- pair: pfet_01v8_lvt W=10 L=1 units at ~0.05 uA each, deep weak inversion (gm/ID ~ 25 /V,
* tables/gmid_pfet_01v8_lvt.csv, L=1). PA (gate VB) is four units, PB (gate QE) three: the pair
* balances near dV = n VT ln(4/3). A 2:1 ratio tripped at 30 mV at ss, -40 C, too close to the
* running 42 mV, and 3:2 at 53% of VT ln 8 there, above the half that the second review asks
* (design notes). WL = 40 and 30 um^2 a side.
* The pair's n-well is tied to its sources (TS): with the well on VDD the body effect pushed the
* pair into leakage at ff, 125 C and the zero state read as running (design notes).
XPA1 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA2 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA3 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA4 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB1 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- NMOS mirror load (diode on the PA side): nfet_01v8_lvt W=40 L=1, deep weak inversion: its
* VGS (~0.3 V) stays well below the pair's VSG when VB and QE sit near 0 V in the zero state, so PA
* keeps its drain voltage and the 4:3 imbalance reads "not running" (W=40: 80 um^2 a side for the
* mirror's share of the threshold's offset). nfet_01v8 W=1 L=4 (VGS 0.55 V at
* ff, 125 C) and then nfet_01v8_lvt W=4 L=1 (one mismatch sample at ss, -40 C: D at mid-rail, the core
* held at zero by the amplifier) each left PA in triode there (design notes).
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNB D DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* D high: PTAT present, released. D low: pull VPG down.
* ---- gain stage D -> S: an nfet_01v8_lvt (W=1 L=1) against a weak always-on load (three pfet_01v8
* W=0.42 L=20 in series, ~0.1 uA). D swings from ~0 to ~TS (0.75 V at ff, 125 C, 1.4 V at ss, -40 C),
* which turns the NMOS fully on or off at every corner; a CMOS inverter on VDD did not turn off
* when D topped out 1.2 V below VDD and left the pull-down half on, and a plain nfet_01v8 here did
* not pull S down from D = 0.54 V at ff, 125 C (design notes).
XNI S D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL1 SL1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2 SL2 VSS SL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3 S VSS SL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- pull-down: nfet_01v8 W=0.42 L=8, ~5 uA with S at VDD: it pulls VPG from the rail into
* conduction; the amplifier lets go of VPG while the mirror is off (its release clamp, pt_amp), so
* the pull-down need not overpower it. Stronger ones (W=1 L=1; W=0.42 L=4) wound the amplifier's
* Miller capacitor up and the core hunted between the start-up and the half-current state at
* ss, -40 C (4 of 12 mismatch samples at L=4); L=20 failed to start at ff, 125 C (design notes).
XMPD VPG S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- VB sink: two nfet_01v8 W=0.42 L=10 in series, ~1 uA out of VB while S is high. In the half-current false
* state (PNPs nearly off, VA = VB set by the R2 pair, ~0.78 V at -40 C) the amplifier's input sees
* no real difference, its offset decides, and its second stage (tens of uA) outpulls the VPG
* pull-down; sinking from VB makes VB < VA, a real signal that turns the amplifier itself toward
* more current (design notes). It also gives the release some hysteresis: VB - QE must pass the
* threshold with the sink still on.
* (A single L=20 device stopped every transient at ss, -40 C at its first time point.)
* ---- VA source: two nfet_01v8 W=0.42 L=10 in series, ~1 uA into VA while S is high. With the
* core off the amplifier has no bias (its follower hangs from VA) and the degenerated mirror passes
* ~0.14 uA a branch where the release clamp parks VPG: lifting VA biases the amplifier and makes
* VA > VB, so the amplifier pulls VPG down itself (design notes).
XMSA1 VDD S SA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSA2 SA1 S VA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB1 VB S SB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB2 SB1 S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads
CWD D VSS 5f     $ estimated wire load: detector output to the inverter
CWS S VSS 5f     $ estimated wire load: inverter output to the pull-down gate
.ends pt_start
