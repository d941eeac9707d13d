* trim_setup: the whole circuit with the trim logic, as the trim-family decks run it.
* Hand-written. Included by benches/trim.sp, trim_r1.sp and tc_ends.sp, which set the parameters
*   otp5..otp0 (fused code bits, 0/1), start_on (1: start rises at 60 us), t_sw (VDD moves from
*   1.80 V to {vdd} between t_sw and t_sw + 10 us), vtst (the tester's forced level) and ns (1: the
*   nodesets below start an operating point; 0 for a uic transient, which takes them as initial
*   conditions).
* VDD ramps 0 -> 1.80 V in 10 us; rst_n releases at 40 us; the 50 kHz clock rises at 10 us + k 20 us.
* The trim deck's later insertions change the sources below with alter, from its control section.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/logic_io.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
* an operating point takes VDD's DC value, {vdd}; the transient its ramp
vsup vdd 0 dc {vdd} pwl(0 0 10u 1.8 {t_sw} 1.8 {t_sw + 10u} {vdd})
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+    cmp_en cmp_clk cmp_out peltrim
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
* magnitude search, one strobe a decision, blank TC fuses, until a deck alters them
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

* ---- the tester: VTST forced at vtlevel, or (vtsel = 1) by its search of VTST
* The tester's search is pt_search (N = 10, 0.592 to 0.608 V, 15.6 uV a step) on the chip's clock,
* stepping on the logic's valid strobe; VTST drives INN, so it reads the decision inverted. Its
* DAC and the selection are tester equipment, ahead of the tester-pin model.
vtlevel tp_lv 0 dc {vtst}
vtsel tp_sel 0 dc 0
vtstart atstart 0 pwl(0 0 1 0)
atin [atstart] [dtstart] lio_tobits
atinv ddecision dndecision tst_inv
.model tst_inv d_inverter
atsearch [dclk drst_n dtstart dndecision dvalid]
+        [dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dtclk dten dtdone dtfail] tst_search
* irreversible = 2: two d_cosim instances with the same value crash ngspice 45 (design notes)
.model tst_search d_cosim simulation="$ROOT/build/cosim/pt_search_n10/pt_search_cosim.so"
+ irreversible=2
atout [dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dtdone dtfail]
+     [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 tdone tfail] tst_tovolts
.model tst_tovolts dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
btcode tcode 0 v = 512*v(t9) + 256*v(t8) + 128*v(t7) + 64*v(t6) + 32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)
bforce tp_f 0 v = v(tp_sel) > 0.5 ? 0.592 + v(tcode)*0.016/1024 : v(tp_lv)
xpin tp_f vtst tester_pin

* ---- the running state at 27 C (tt), for operating points (ns = 1)
* ngspice takes .nodeset values as initial conditions in a uic transient, so transients run with
* ns = 0 (every node from 0 V).
.nodeset v(xdut.va)={0.673*ns} v(xdut.vb)={0.673*ns} v(xdut.qe)={0.618*ns} v(xdut.vpg)={(vdd-0.72)*ns}
+ v(xdut.top)={0.647*ns} v(vref)={0.6*ns} v(xdut.xstart.s)=0 v(xdut.xcore.e3)={0.673*ns}
+ v(xdut.xamp.x)={(vdd-0.482)*ns} v(xdut.xamp.d)={(vdd-0.489)*ns} v(xdut.xamp.nb)={0.598*ns}
+ v(xdut.xamp.t)={0.594*ns} v(xdut.xcore.vcp)={(vdd-0.971)*ns} v(xdut.xstart.d)={(vdd-0.901)*ns}
