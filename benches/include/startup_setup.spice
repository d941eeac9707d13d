* startup_setup: the whole circuit with the trim logic, for the start-up decks.
* Hand-written. Included by benches/startup.sp and startup_slow.sp, which set .param fused (0: code
* 0, 1: code 63), ns (1: nodesets on for the operating point, 0: off for the ramp), tramp (the
* supply ramp) and vtst.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin

* The operating point takes the fused code and the blank TC code from the levels that logic_io
* holds at its TRIM and TC buffers' inputs (vlhold and the levels set with alter before it; the
* reset before the ramp restores them), because the d_cosim outputs read 0 there. In the ramp the
* logic drives them: with rst_n and start low, TRIM = otp_code (trim_active cleared). CMP_EN and
* CMP_CLK come from the logic in both: 0 at the operating point, and 0 with start low.
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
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

