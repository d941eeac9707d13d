pt_trim_ctrl: trim search against a behavioural VREF(k) and comparator
* Deck template of the pt_trim_ctrl tests (tests/test_trim_ctrl.py), which replaces each field
* written between at-signs and runs ngspice -b:
*   SO            library build/cosim/pt_trim_ctrl_cosim.so
*   RST_PWL       rst_n as a 0/1 V PWL list
*   START_PWL     start as a 0/1 V PWL list
*   TARGET_PWL    the code VTST is set to, as a PWL list (VTST = VREF(target + 1/2))
*   OTP5..OTP0    fused code bits, 0 or 1
*   TSTOP         end of the run, s
*   VCD           file the logic's nodes are written to (eprvcd)
* Trim clock 50 kHz, rising edges at (k + 1/2) 20 us.

.param tclk = 20u

vclk aclk 0 pulse(0 1 {tclk/2} 100n 100n {tclk/2 - 100n} {tclk})
vrst arst 0 pwl(@RST_PWL@)
vstart astart 0 pwl(@START_PWL@)
votp5 aotp5 0 dc @OTP5@
votp4 aotp4 0 dc @OTP4@
votp3 aotp3 0 dc @OTP3@
votp2 aotp2 0 dc @OTP2@
votp1 aotp1 0 dc @OTP1@
votp0 aotp0 0 dc @OTP0@
ain [aclk arst astart aotp5 aotp4 aotp3 aotp2 aotp1 aotp0]
+   [clk rst_n start otp5 otp4 otp3 otp2 otp1 otp0] tobits
.model tobits adc_bridge in_low=0.5 in_high=0.5

* the trim logic: one input vector, one output vector, top bit first
actrl [clk rst_n start cmp_out otp5 otp4 otp3 otp2 otp1 otp0]
+     [trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk done trim_active] ctrl
.model ctrl d_cosim simulation="@SO@"

* behavioural VREF(k) = I_out (R_base + k Ru), R_base = 362.2 Ru, VREF(31.5) = 0.600 V
* (architecture, Trim sequence); VTST = VREF(target + 1/2), so the search must end on target
atrim [trim5 trim4 trim3 trim2 trim1 trim0] [vt5 vt4 vt3 vt2 vt1 vt0] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 t_rise=100n t_fall=100n
bvref vref 0 v = 0.6 * (362.2 + 32*v(vt5) + 16*v(vt4) + 8*v(vt3) + 4*v(vt2) + 2*v(vt1) + v(vt0)) / 393.7
vtarget target 0 pwl(@TARGET_PWL@)
bvtst vtst 0 v = 0.6 * (362.2 + v(target) + 0.5) / 393.7

* behavioural comparator: decides VREF > VTST when cmp_clk rises, holds the decision until the
* next strobe, reads 0 while cmp_en is low
acmp_decide [%vd(vref vtst)] [above] decide
.model decide adc_bridge in_low=0 in_high=0
acmp_latch above cmp_clk null null held nheld latch
.model latch d_dff
acmp_out [held cmp_en] cmp_out gate
.model gate d_and

.control
set num_threads=1
tran 100n @TSTOP@
eprvcd clk rst_n start cmp_out trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk done trim_active > @VCD@
quit 0
.endc
.end
