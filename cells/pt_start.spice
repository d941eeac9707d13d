.subckt pt_start VDD VSS VPG VA VB QE

* ---- TAIL
* Two pfet_01v8 W=0.42 L=20 in series with gates at VSS give ~0.2 uA from zero core current.
* Three in series starved the tail at ss, -40 C, 1.62 V (design notes).
XMT1 TM1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 TS VSS TM1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- PAIR
* Weak-inversion lvt units (W=10 L=1, ~0.05 uA each), four on VB and three on QE, so the pair
* balances near dV = n VT ln(4/3), a PTAT threshold at 38 to 44% of the running VB - QE. It
* releases 4 sigma below the running value at ss, -40 C and stays 4 sigma above the
* half-current state. 2:1 and 3:2 ratios left too little margin (design notes).
* The n-well is tied to the sources (TS), because with the well on VDD the pair leaked at ff,
* 125 C and the zero state read as running.
XPA1 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA2 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA3 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPA4 DA VB TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB1 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB2 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 D QE TS TS sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- MIRROR LOAD
* nfet_01v8_lvt W=40 L=1 in deep weak inversion, so its VGS (~0.3 V) stays below the pair's VSG
* in the zero state and PA keeps its drain voltage. Smaller or regular-VT loads left PA in triode
* (design notes).
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNB D DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* D high: PTAT present, released. D low: pull VPG down.
* ---- GAIN STAGE
* An nfet_01v8_lvt against three long always-on PMOS (~0.1 uA). D swings from ~0 to TS only, so
* an inverter on VDD never turned off and a plain nfet_01v8 could not pull S down at ff, 125 C
* (design notes).
XNI S D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL1 SL1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2 SL2 VSS SL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3 S VSS SL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- PULL-DOWN
* nfet_01v8 W=0.42 L=8 (~5 uA) pulls VPG from the rail into conduction. The amplifier's release
* clamp lets go of VPG while the mirror is off, so the pull-down need not overpower it. Stronger
* ones made the core hunt at ss, -40 C and L=20 failed to start at ff, 125 C (design notes).
XMPD VPG S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- VB SINK AND VA SOURCE
* Two nfet_01v8 W=0.42 L=10 in series each, ~1 uA while S is high. L=20 in one device stopped
* every transient at ss, -40 C at its first time point.
* In the half-current state (VA = VB, ~0.78 V at -40 C) the amplifier's offset decides, and its
* second stage outpulls the VPG pull-down. Sinking from VB makes VB < VA, a real signal that turns
* the amplifier toward more current, and gives the release some hysteresis.
* With the core off the amplifier has no bias (its follower hangs from VA). Lifting VA biases it
* and makes VA > VB, so the amplifier pulls VPG down itself (design notes).
XMSA1 VDD S SA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSA2 SA1 S VA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB1 VB S SB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSB2 SB1 S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- WIRE LOADS
CWD D VSS 5f     $ estimated: detector output to the inverter
CWS S VSS 5f     $ estimated: inverter output to the pull-down gate
.ends pt_start
