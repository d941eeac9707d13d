pt_trim_ctrl: trim logic against a behavioural VREF(k, s) and comparator
* Deck template of the pt_trim_ctrl tests (tests/test_trim_ctrl.py), which replaces each field
* written between at-signs and runs ngspice -b:
*   SO            library build/cosim/pt_trim_ctrl_cosim.so
*   RST_PWL       rst_n as a 0/1 V PWL list
*   START_PWL     start as a 0/1 V PWL list
*   MODE1_PWL, MODE0_PWL, VOTES1_PWL, VOTES0_PWL   mode and votes bits as 0/1 V PWL lists
*   TARGET_PWL    the trim code VTST is set to, as a PWL list (VTST = VREF(target + 1/2))
*   TCTARGET_PWL  the TC code VTST is set to, as a PWL list (31.5 leaves VTST where the trim
*                 code puts it)
*   FLIP_PWL      0/1 V PWL list: a strobe taken while it is high gives the inverted decision
*   OTP5..OTP0    fused trim code bits, 0 or 1
*   OTC5..OTC0    fused TC code bits, 0 or 1
*   TSTOP         end of the run, s
*   VCD           file the logic's nodes are written to (eprvcd)
* Trim clock 50 kHz, rising edges at (k + 1/2) 20 us.

.param tclk = 20u

vclk aclk 0 pulse(0 1 {tclk/2} 100n 100n {tclk/2 - 100n} {tclk})
vrst arst 0 pwl(@RST_PWL@)
vstart astart 0 pwl(@START_PWL@)
vmode1 amode1 0 pwl(@MODE1_PWL@)
vmode0 amode0 0 pwl(@MODE0_PWL@)
vvotes1 avotes1 0 pwl(@VOTES1_PWL@)
vvotes0 avotes0 0 pwl(@VOTES0_PWL@)
vflip aflip 0 pwl(@FLIP_PWL@)
votp5 aotp5 0 dc @OTP5@
votp4 aotp4 0 dc @OTP4@
votp3 aotp3 0 dc @OTP3@
votp2 aotp2 0 dc @OTP2@
votp1 aotp1 0 dc @OTP1@
votp0 aotp0 0 dc @OTP0@
votc5 aotc5 0 dc @OTC5@
votc4 aotc4 0 dc @OTC4@
votc3 aotc3 0 dc @OTC3@
votc2 aotc2 0 dc @OTC2@
votc1 aotc1 0 dc @OTC1@
votc0 aotc0 0 dc @OTC0@
ain [aclk arst astart amode1 amode0 avotes1 avotes0 aflip aotp5 aotp4 aotp3 aotp2 aotp1 aotp0
+    aotc5 aotc4 aotc3 aotc2 aotc1 aotc0]
+   [clk rst_n start mode1 mode0 votes1 votes0 flip otp5 otp4 otp3 otp2 otp1 otp0
+    otc5 otc4 otc3 otc2 otc1 otc0] tobits
.model tobits adc_bridge in_low=0.5 in_high=0.5

* the trim logic: one input vector, one output vector, top bit first
actrl [clk rst_n start cmp_out mode1 mode0 votes1 votes0 otp5 otp4 otp3 otp2 otp1 otp0
+      otc5 otc4 otc3 otc2 otc1 otc0]
+     [trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+      cmp_en cmp_clk done trim_active tc_active decision valid] ctrl
.model ctrl d_cosim simulation="@SO@"

* behavioural VREF(k, s) = 0.6 (362.2 + k) / 393.7 + 0.1 mV (s - 32): R_base = 362.2 Ru and
* VREF(31.5) = 0.600 V (architecture, Trim sequence), and a TC step of 0.1 mV about s = 32
atrim [trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0]
+     [vt5 vt4 vt3 vt2 vt1 vt0 vs5 vs4 vs3 vs2 vs1 vs0] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
bvref vref 0 v = 0.6 * (362.2 + 32*v(vt5) + 16*v(vt4) + 8*v(vt3) + 4*v(vt2) + 2*v(vt1) + v(vt0))
+ / 393.7 + 1e-4 * (32*v(vs5) + 16*v(vs4) + 8*v(vs3) + 4*v(vs2) + 2*v(vs1) + v(vs0) - 32)
vtarget target 0 pwl(@TARGET_PWL@)
vtctarget tctarget 0 pwl(@TCTARGET_PWL@)
bvtst vtst 0 v = 0.6 * (362.2 + v(target) + 0.5) / 393.7 + 1e-4 * (v(tctarget) + 0.5 - 32)

* behavioural comparator: decides VREF > VTST (inverted while flip is high) when cmp_clk rises,
* holds the decision until the next strobe, reads 0 while cmp_en is low
acmp_decide [%vd(vref vtst)] [above] decide
.model decide adc_bridge in_low=0 in_high=0
acmp_flip [above flip] seen flipper
.model flipper d_xor
acmp_latch seen cmp_clk null null held nheld latch
.model latch d_dff
acmp_out [held cmp_en] cmp_out gate
.model gate d_and

.control
set num_threads=1
tran 100n @TSTOP@
eprvcd clk rst_n start mode1 mode0 votes1 votes0 cmp_out trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0 cmp_en cmp_clk done trim_active tc_active decision valid > @VCD@
quit 0
.endc
.end
