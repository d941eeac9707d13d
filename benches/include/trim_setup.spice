* trim_setup: the whole circuit with the trim logic, as the trim-family decks run it.
* Hand-written. Included by benches/trim.sp, trim_r1.sp and tc_ends.sp, which set the parameters
*   otp5..otp0 (fused code bits, 0/1), start_on (1: start rises at 60 us), t_sw (VDD moves from
*   1.80 V to {vdd} between t_sw and t_sw + 10 us), vtst (the tester's forced level) and ns (1: the
*   nodesets below start an operating point; 0 in every transient, which runs from 0 V).
* VDD ramps 0 -> 1.80 V in 10 us; rst_n releases at 40 us; the 50 kHz clock rises at 10 us + k 20 us.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/logic_io.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
* an operating point takes VDD's DC value, {vdd}; the transient its ramp
vsup vdd 0 dc {vdd} pwl(0 0 10u 1.8 {t_sw} 1.8 {t_sw + 10u} {vdd})
xdut vdd 0 vref vtst ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 cmp_en cmp_clk cmp_out peltrim
* chip clock and power-on reset, 0/1 V logic levels with 100 ns edges into the logic's bridges
vclk aclk 0 pulse(0 1 10u 100n 100n 9.9u 20u)
vrst arst 0 pwl(0 0 40u 0 40.1u 1)
vstart astart 0 pwl(0 0 60u 0 60.1u {start_on})
votp5 aotp5 0 dc {otp5}
votp4 aotp4 0 dc {otp4}
votp3 aotp3 0 dc {otp3}
votp2 aotp2 0 dc {otp2}
votp1 aotp1 0 dc {otp1}
votp0 aotp0 0 dc {otp0}
* magnitude search, one strobe a decision, blank TC fuses
vmode1 amode1 0 dc 0
vmode0 amode0 0 dc 0
vvotes1 avotes1 0 dc 0
vvotes0 avotes0 0 dc 0
votc5 aotc5 0 dc 0
votc4 aotc4 0 dc 0
votc3 aotc3 0 dc 0
votc2 aotc2 0 dc 0
votc1 aotc1 0 dc 0
votc0 aotc0 0 dc 0

* ---- TRIM pins: the logic's buffers (trim5..0) or held buffers (htrim5..0)
* d_cosim outputs read 0 in an operating point, so an operating point takes the fused code from
* kit buffers held at it: a deck alters rl to 1 Tohm and rh to 1 ohm after its reset (a reset
* restores them).
rl5 trim5 ptrim5 1
rl4 trim4 ptrim4 1
rl3 trim3 ptrim3 1
rl2 trim2 ptrim2 1
rl1 trim1 ptrim1 1
rl0 trim0 ptrim0 1
vh5 ah5 0 dc {otp5*vdd}
vh4 ah4 0 dc {otp4*vdd}
vh3 ah3 0 dc {otp3*vdd}
vh2 ah2 0 dc {otp2*vdd}
vh1 ah1 0 dc {otp1*vdd}
vh0 ah0 0 dc {otp0*vdd}
xh5 ah5 0 0 vdd vdd htrim5 sky130_fd_sc_hd__buf_2
xh4 ah4 0 0 vdd vdd htrim4 sky130_fd_sc_hd__buf_2
xh3 ah3 0 0 vdd vdd htrim3 sky130_fd_sc_hd__buf_2
xh2 ah2 0 0 vdd vdd htrim2 sky130_fd_sc_hd__buf_2
xh1 ah1 0 0 vdd vdd htrim1 sky130_fd_sc_hd__buf_2
xh0 ah0 0 0 vdd vdd htrim0 sky130_fd_sc_hd__buf_2
rh5 htrim5 ptrim5 1e12
rh4 htrim4 ptrim4 1e12
rh3 htrim3 ptrim3 1e12
rh2 htrim2 ptrim2 1e12
rh1 htrim1 ptrim1 1e12
rh0 htrim0 ptrim0 1e12

* ---- the running state, for operating points (ns = 1)
* ngspice takes .nodeset values as initial conditions in a uic transient, so transients run with
* ns = 0 (every node from 0 V).
.nodeset v(xdut.va)={0.7*ns} v(xdut.vb)={0.7*ns} v(xdut.qe)={0.645*ns} v(xdut.vpg)={(vdd-0.6)*ns}
+ v(xdut.top)={0.65*ns} v(vref)={0.6*ns} v(xdut.xstart.s)=0
+ v(xdut.xamp.x)={(vdd-0.7)*ns} v(xdut.xamp.d)={(vdd-0.7)*ns} v(xdut.xamp.nb)={0.65*ns}
+ v(xdut.xamp.t)={0.62*ns} v(xdut.xcore.vcp)={(vdd-1.05)*ns} v(xdut.xstart.d)={(vdd-0.7)*ns}
