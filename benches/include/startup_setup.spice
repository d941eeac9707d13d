* startup_setup: the whole circuit with the trim logic, for the start-up decks.
* Hand-written. Included by benches/startup.sp and startup_slow.sp, which set .param fused (0: code
* 0, 1: code 63), ns (1: nodesets on for the operating point, 0: off for the ramp), tramp (the
* supply ramp) and vtst.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin

* The DUT's TRIM and TC pins (ptrim5..0, ptc5..0) reach either the trim logic's buffers (trim5..0,
* tc5..0, logic_io) or kit buffers held at the fused codes (htrim5..0, htc5..0: the blank TC code
* 32), through 1 ohm on the side in use and 1 Tohm on the other (alter before the operating point;
* reset restores them): the operating point uses the held buffers, the start-up the logic. The d_cosim outputs are not evaluated in an operating
* point (they read 0 there), so the held buffers give the operating point the fused code; with
* rst_n and start low the logic gives the same levels in the transient (trim_active cleared,
* TRIM = otp_code). CMP_EN and CMP_CLK come from the logic in both: 0 at the operating point, and
* 0 with start low.
xdut vdd 0 vref vtst ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 ptc5 ptc4 ptc3 ptc2 ptc1 ptc0
+ cmp_en cmp_clk cmp_out peltrim
* the logic input on CMP_OUT and its wire
cout cmp_out 0 10f

* ---- supply: the ramp from 0 V in the transient; {vdd} in the operating point (the DC value)
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* ---- the trim logic in d_cosim, 0/1 V logic levels with 100 ns edges
.include $ROOT/benches/include/logic_io.spice
vclk aclk 0 pulse(0 1 1u 100n 100n 9.9u 20u)
vrst arst 0 pwl(0 0 {tramp + 1u} 0 {tramp + 1.1u} 1)
vstart astart 0 dc 0
votp5 aotp5 0 dc {fused}
votp4 aotp4 0 dc {fused}
votp3 aotp3 0 dc {fused}
votp2 aotp2 0 dc {fused}
votp1 aotp1 0 dc {fused}
votp0 aotp0 0 dc {fused}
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
rl5 trim5 ptrim5 1
rl4 trim4 ptrim4 1
rl3 trim3 ptrim3 1
rl2 trim2 ptrim2 1
rl1 trim1 ptrim1 1
rl0 trim0 ptrim0 1

* ---- the fused code held by kit buffers on VDD, for the operating point
vcode acode 0 dc {fused*vdd}
xh5 acode 0 0 vdd vdd htrim5 sky130_fd_sc_hd__buf_2
xh4 acode 0 0 vdd vdd htrim4 sky130_fd_sc_hd__buf_2
xh3 acode 0 0 vdd vdd htrim3 sky130_fd_sc_hd__buf_2
xh2 acode 0 0 vdd vdd htrim2 sky130_fd_sc_hd__buf_2
xh1 acode 0 0 vdd vdd htrim1 sky130_fd_sc_hd__buf_2
xh0 acode 0 0 vdd vdd htrim0 sky130_fd_sc_hd__buf_2
rh5 htrim5 ptrim5 1e12
rh4 htrim4 ptrim4 1e12
rh3 htrim3 ptrim3 1e12
rh2 htrim2 ptrim2 1e12
rh1 htrim1 ptrim1 1e12
rh0 htrim0 ptrim0 1e12
rlt5 tc5 ptc5 1
rlt4 tc4 ptc4 1
rlt3 tc3 ptc3 1
rlt2 tc2 ptc2 1
rlt1 tc1 ptc1 1
rlt0 tc0 ptc0 1
vtch atch 0 dc {vdd}
vtcl atcl 0 dc 0
xht5 atch 0 0 vdd vdd htc5 sky130_fd_sc_hd__buf_2
xht4 atcl 0 0 vdd vdd htc4 sky130_fd_sc_hd__buf_2
xht3 atcl 0 0 vdd vdd htc3 sky130_fd_sc_hd__buf_2
xht2 atcl 0 0 vdd vdd htc2 sky130_fd_sc_hd__buf_2
xht1 atcl 0 0 vdd vdd htc1 sky130_fd_sc_hd__buf_2
xht0 atcl 0 0 vdd vdd htc0 sky130_fd_sc_hd__buf_2
rht5 htc5 ptc5 1e12
rht4 htc4 ptc4 1e12
rht3 htc3 ptc3 1e12
rht2 htc2 ptc2 1e12
rht1 htc1 ptc1 1e12
rht0 htc0 ptc0 1e12

* the running state, roughly, for the operating point (ns = 1), the amplifier's and the start-up's
* inner nodes included. (Before the amplifier's release clamp, one mismatch sample at ss_cold found
* a zero-current state here; since the clamp, the DC solution from a zero start is the running state
* in 90 of 90 samples, benches/start_dc.sp, and these values only start the search.) ngspice takes .nodeset values as
* initial conditions in a uic transient: seen here, the ramp then began at the running state's
* voltages, so the transient runs with ns = 0 (every node from 0 V).
.nodeset v(xdut.va)={0.7*ns} v(xdut.vb)={0.7*ns} v(xdut.qe)={0.645*ns} v(xdut.vpg)={(vdd-0.6)*ns}
+ v(xdut.top)={0.65*ns} v(vref)={0.6*ns} v(xdut.xstart.s)=0
+ v(xdut.xamp.x)={(vdd-0.7)*ns} v(xdut.xamp.d)={(vdd-0.7)*ns} v(xdut.xamp.nb)={0.65*ns}
+ v(xdut.xamp.t)={0.62*ns} v(xdut.xcore.vcp)={(vdd-1.05)*ns} v(xdut.xstart.d)={(vdd-0.7)*ns}

