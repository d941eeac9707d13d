Peltrim trim: power up, trim at 27 C through the comparator and trim logic, hold the code over temperature, then the second insertion at T2
*   vref_err_pct        |VREF - 0.600| / 0.600 after the trim, in %
*   code                the trim code found
*   vref_untrimmed_v    VREF(31.5), VREF at code 32 (first strobe) scaled by (R_base + 31.5 Ru)/(R_base + 32 Ru)
*   vref_untrimmed_pct  (vref_untrimmed_v - 0.600) / 0.600, in %
*   vref_v              the trimmed VREF
*   preamp_cm_v         common mode of OA and OB at the first strobe (code 32)
*   preamp_gain         (OB - OA)/(VREF - VTST) at the first strobe, large-signal, own offset included
*   tc_ppm              box method, (max - min) / (VREF(27 C) * 165 K), code fused, TC code 32, -40 to
*                       125 C, each temperature an operating point from .nodeset on the running state,
*                       checked
*   vref_tc, core_op    lines "vref_tc = V at T C" and "core_op = VA VPG at T C"
*   q3_op               lines "q3_op = I dV at T C", Q3's current (uA) and VBE1 - VBE3 (mV)
*   q3_ua, dvbe13_abs_mv   the same at 27 C, |VBE1 - VBE3| in mV
*   v27_v, v27_code     the tester's search of VTST in compare mode at 27 C: V27 and its code
*   vtst_t2_v           VTST at T2, V27 (1 + b) plus half a TC step
*   tc_code             the TC code found at T2
*   tc_code_margin      its distance from the nearer end code, min(s, 63 - s)
*   tc2_ppm             box method over -40 to 125 C with both codes fused
*   vref2_tc            lines "vref2_tc = V at T C"
*   shift27_pct         VREF(27 C) after the TC trim against before it, in %
*   acc_temp_pct        worst |VREF - 0.600| / 0.600 over -40 to 125 C with both codes fused, in %
*   cmp_en_left         insertions whose done left CMP_EN high (0 expected), read in each transient
* VTST is 0.600 V plus half an LSB. VDD moves to {vdd} only after the search ends at 270 us,
* because a move during the last decision upset it (design notes). The later insertions run at
* 1.80 V and the temperature points at {vdd}. b (VREF(T2)/VREF(27 C) - 1) and step_t2 (VREF(T2) a
* TC code, over VREF(27 C)) are the nominal part's at tt, codes 32 and 31 to 33 (datasheet
* constants).
.param otp5=0 otp4=0 otp3=0 otp2=0 otp1=0 otp0=0
.param start_on=1 t_sw=280u vtst=0.6008 ns=1
.param t2 = 100 b_t2 = -260e-6 step_t2 = 149e-6 insertions = 2
.csparam vdd_cs = {vdd}
.csparam t2 = {t2}
.csparam b_t2 = {b_t2}
.csparam step_t2 = {step_t2}
.csparam insertions = {insertions}
.include $ROOT/benches/include/trim_setup.spice

.control
set num_threads=1
* XSPICE devices make ngspice tighten trtol from 7 to 1 for the whole circuit; xtrtol keeps 7.
* Decisions and figures are those of trtol 1 (design notes).
set xtrtol=7
save vref vtst xdut.xcmp.oa xdut.xcmp.ob cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 done cmp_en
+ tc5 tc4 tc3 tc2 tc1 tc0 tcode tdone tfail vdd xdut.va xdut.vb xdut.qe xdut.vpg xdut.xstart.s
+ xdut.xcore.e3
* ---- INSERTION 1 AT 27 C: POWER-UP AND THE MAGNITUDE SEARCH
* Steps up to 2 us between the edges: the decisions and VREF at each strobe (within 3 uV) are those
* of 50 ns steps (design notes). The operating point at t = 0 takes VDD's DC value, here 0 V: the
* zero state.
alter vsup dc = 0
tran 50n 340u 0 2u
meas tran vref_32 find v(vref) when v(cmp_clk)=0.9 rise=1 td=60u
meas tran oa_1 find v(xdut.xcmp.oa) when v(cmp_clk)=0.9 rise=1 td=60u
meas tran ob_1 find v(xdut.xcmp.ob) when v(cmp_clk)=0.9 rise=1 td=60u
meas tran vtst_1 find v(vtst) when v(cmp_clk)=0.9 rise=1 td=60u
meas tran vref_fin find v(vref) at=339u
meas tran b5 find v(trim5) at=339u
meas tran b4 find v(trim4) at=339u
meas tran b3 find v(trim3) at=339u
meas tran b2 find v(trim2) at=339u
meas tran b1 find v(trim1) at=339u
meas tran b0 find v(trim0) at=339u
meas tran dn find v(done) at=339u
meas tran en find v(cmp_en) at=339u
let c5 = b5 gt 0.8
let c4 = b4 gt 0.8
let c3 = b3 gt 0.8
let c2 = b2 gt 0.8
let c1 = b1 gt 0.8
let c0 = b0 gt 0.8
let code = 32*c5 + 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
let vref_err_pct = 100*abs(vref_fin - 0.6)/0.6
let vref_untrimmed_v = vref_32*393.7/394.2
let vref_untrimmed_pct = 100*(vref_untrimmed_v - 0.6)/0.6
let trim_done = dn gt 0.8
let cmp_en_after = en gt 0.8
let preamp_cm_v = (oa_1 + ob_1)/2
let preamp_gain = (ob_1 - oa_1)/(vref_32 - vtst_1)
echo "preamp_cm_v = $&preamp_cm_v"
echo "preamp_gain = $&preamp_gain"
echo "trim_done = $&trim_done"
echo "cmp_en_after = $&cmp_en_after"
set en1 = $&cmp_en_after
echo "code = $&code"
echo "vref_v = $&vref_fin"
echo "vref_err_pct = $&vref_err_pct"
echo "vref_untrimmed_v = $&vref_untrimmed_v"
echo "vref_untrimmed_pct = $&vref_untrimmed_pct"
set m5 = $&c5
set m4 = $&c4
set m3 = $&c3
set m2 = $&c2
set m1 = $&c1
set m0 = $&c0
set code_fused = $&code

* ---- THE CODE FUSED, TC CODE 32, OVER TEMPERATURE ON OPERATING POINTS
* reltol 1e-5: at 1e-4 an operating point can stop 50 uV short at VREF, its last Newton step inside
* the tolerance (0.5 ppm/C of box TC, design notes).
option reltol=1e-5
alter vsup dc = $&vdd_cs
alter vlhold dc = 1
alter vlht5 dc = 1.62*$m5
alter vlht4 dc = 1.62*$m4
alter vlht3 dc = 1.62*$m3
alter vlht2 dc = 1.62*$m2
alter vlht1 dc = 1.62*$m1
alter vlht0 dc = 1.62*$m0
setplot const
let vmx = -10
let vmn = 10
let v27 = 0
let q3_ua_27 = 0
let dvbe13_mv_27 = 0
foreach tk -40 -15 10 27 50 75 100 125
  option temp = $tk
  op
  let vk = v(vref)
  let vak = v(xdut.va)
  let vpgk = v(xdut.vpg)
  let vptat = v(xdut.vb) - v(xdut.qe)
  * the running state at the held codes, as the start-up bench checks it
  let vh = 0.5*v(vdd)
  let code_op = 32*(v(trim5) gt vh) + 16*(v(trim4) gt vh) + 8*(v(trim3) gt vh) + 4*(v(trim2) gt vh) + 2*(v(trim1) gt vh) + (v(trim0) gt vh)
  let tc_op = 32*(v(tc5) gt vh) + 16*(v(tc4) gt vh) + 8*(v(tc3) gt vh) + 4*(v(tc2) gt vh) + 2*(v(tc1) gt vh) + (v(tc0) gt vh)
  let run_ok = (vk gt 0.5) & (vk lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2) & (code_op eq $code_fused) & (tc_op eq 32)
  if run_ok = 0
    echo "trim: ERROR the operating point at $tk C is not the running state at the fused codes: VREF $&vk V, VB - QE $&vptat V, codes $&code_op $&tc_op"
    quit 2
  end
  let const.vmx = 0.5*(const.vmx + vk + abs(const.vmx - vk))
  let const.vmn = 0.5*(const.vmn + vk - abs(const.vmn - vk))
  if $tk = 27
    let const.v27 = vk
  end
  echo "vref_tc = $&vk at $tk C"
  echo "core_op = $&vak $&vpgk at $tk C"
  if ($tk = -40) | ($tk = 27) | ($tk = 125)
    let q3_ua = 1e6*(@q.xdut.xcore.xq3a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3c.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3d.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3e.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3f.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq3g.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie])
    let dvbe13_mv = 1000*(vak - v(xdut.xcore.e3))
    echo "q3_op = $&q3_ua $&dvbe13_mv at $tk C"
    if $tk = 27
      let const.q3_ua_27 = q3_ua
      let const.dvbe13_mv_27 = dvbe13_mv
    end
  end
end
setplot const
let tc_ppm = 1e6*(vmx - vmn)/(v27*165)
echo "tc_ppm = $&tc_ppm"
let dvbe13_abs_mv = abs(dvbe13_mv_27)
echo "q3_ua = $&q3_ua_27"
echo "dvbe13_abs_mv = $&dvbe13_abs_mv"
set v27_single = $&v27

* the model bench (insertions = 1) stops after the single trim
if insertions < 2
  quit
end

* ---- INSERTION 1, CONTINUED: RESET WITH M FUSED, COMPARE MODE AND THE TESTER'S SEARCH OF VTST
* From the running state at 1.80 V: rst_n at 1 us, the clock's edges at 2 us + k 20 us. Compare
* mode starts at E0 = 62 us; a decision every two periods from 142 us, the tenth at 502 us. The
* tester's search starts at 42 us (VTST 0.600 V), steps on each valid and is done at 522 us; start
* falls at 470 us, so compare mode ends (done, CMP_EN low) at 522 us.
option temp = 27
option reltol=1e-4
alter vlhold dc = 0
alter votp5 dc = $m5
alter votp4 dc = $m4
alter votp3 dc = $m3
alter votp2 dc = $m2
alter votp1 dc = $m1
alter votp0 dc = $m0
alter vmode0 dc = 1
alter vsup dc = 1.8
alter @vsup[pwl] = [ 0 1.8 1 1.8 ]
alter @vclk[pulse] = [ 0 1 2u 100n 100n 9.9u 20u ]
alter @vrst[pwl] = [ 0 0 1u 0 1.1u 1 ]
alter @vstart[pwl] = [ 0 0 3u 0 3.1u 1 470u 1 470.1u 0 ]
alter @vtstart[pwl] = [ 0 0 30u 0 30.1u 1 ]
alter vtsel dc = 1
tran 50n 530u 0 2u
meas tran tc_27 find v(tcode) at=528u
meas tran td_27 find v(tdone) at=528u
meas tran tf_27 find v(tfail) at=528u
meas tran dn2 find v(done) at=528u
meas tran en2 find v(cmp_en) at=528u
if (td_27 lt 0.5) | (tf_27 gt 0.5) | (dn2 lt 0.8)
  * the single trim's figures stand; the two-temperature ones are missing, so their rows fail
  echo "trim: ERROR the tester's search of VTST did not end inside its span (done $&td_27, fail $&tf_27, compare done $&dn2); no two-temperature figure"
  quit
end
let v27_code = tc_27
let v27_v = 0.592 + (v27_code + 0.5)*0.016/1024
echo "v27_code = $&v27_code"
echo "v27_v = $&v27_v"
set en2 = $&en2

* ---- INSERTION 2 AT T2: THE TC SEARCH AGAINST V27 (1 + b) PLUS HALF A TC STEP
* The TC search starts at E0 = 62 us, one decision every two periods, done at 342 us.
let vtst_t2_v = v27_v*(1 + b_t2 + 0.5*step_t2)
echo "vtst_t2_v = $&vtst_t2_v"
alter vmode1 dc = 1
alter vmode0 dc = 0
alter vtsel dc = 0
alter vtlevel dc = $&vtst_t2_v
alter @vstart[pwl] = [ 0 0 3u 0 3.1u 1 ]
alter @vtstart[pwl] = [ 0 0 1 0 ]
option temp = $&t2
tran 50n 350u 0 2u
meas tran s5 find v(tc5) at=348u
meas tran s4 find v(tc4) at=348u
meas tran s3 find v(tc3) at=348u
meas tran s2 find v(tc2) at=348u
meas tran s1 find v(tc1) at=348u
meas tran s0 find v(tc0) at=348u
meas tran dn3 find v(done) at=348u
meas tran en3 find v(cmp_en) at=348u
if dn3 lt 0.8
  echo "trim: ERROR the TC search is not done at 348 us; no two-temperature figure"
  quit
end
let t5 = s5 gt 0.5*v(vdd)[0]
let t4 = s4 gt 0.5*v(vdd)[0]
let t3 = s3 gt 0.5*v(vdd)[0]
let t2b = s2 gt 0.5*v(vdd)[0]
let t1 = s1 gt 0.5*v(vdd)[0]
let t0 = s0 gt 0.5*v(vdd)[0]
let tc_code = 32*t5 + 16*t4 + 8*t3 + 4*t2b + 2*t1 + t0
let tc_code_margin = 0.5*(63 - abs(2*tc_code - 63))
echo "tc_code = $&tc_code"
echo "tc_code_margin = $&tc_code_margin"
let cmp_en_left = ($en1 gt 0.8) + ($en2 gt 0.8) + (en3 gt 0.8)
echo "cmp_en_left = $&cmp_en_left"
set s5 = $&t5
set s4 = $&t4
set s3 = $&t3
set s2 = $&t2b
set s1 = $&t1
set s0 = $&t0
set tc_fused = $&tc_code

* ---- BOTH CODES FUSED, OVER TEMPERATURE AT {vdd}
option reltol=1e-5
alter vsup dc = $&vdd_cs
* The tester fuses s ^ 100000, which the logic reads back as s (logic bench); the held levels
* give the TC pins s.
alter vlhold dc = 1
alter vlhc5 dc = 1.62*$s5
alter vlhc4 dc = 1.62*$s4
alter vlhc3 dc = 1.62*$s3
alter vlhc2 dc = 1.62*$s2
alter vlhc1 dc = 1.62*$s1
alter vlhc0 dc = 1.62*$s0
setplot const
let vmx2 = -10
let vmn2 = 10
let v27b = 0
let accmx = 0
foreach tk -40 -15 10 27 50 75 100 125
  option temp = $tk
  op
  let vk = v(vref)
  let vptat = v(xdut.vb) - v(xdut.qe)
  let vh = 0.5*v(vdd)
  let code_op = 32*(v(trim5) gt vh) + 16*(v(trim4) gt vh) + 8*(v(trim3) gt vh) + 4*(v(trim2) gt vh) + 2*(v(trim1) gt vh) + (v(trim0) gt vh)
  let tc_op = 32*(v(tc5) gt vh) + 16*(v(tc4) gt vh) + 8*(v(tc3) gt vh) + 4*(v(tc2) gt vh) + 2*(v(tc1) gt vh) + (v(tc0) gt vh)
  let run_ok = (vk gt 0.5) & (vk lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2) & (code_op eq $code_fused) & (tc_op eq $tc_fused)
  if run_ok = 0
    echo "trim: ERROR the operating point at $tk C is not the running state at both fused codes: VREF $&vk V, VB - QE $&vptat V, codes $&code_op $&tc_op"
    quit 2
  end
  let const.vmx2 = 0.5*(const.vmx2 + vk + abs(const.vmx2 - vk))
  let const.vmn2 = 0.5*(const.vmn2 + vk - abs(const.vmn2 - vk))
  let errk = abs(vk - 0.6)
  let const.accmx = 0.5*(const.accmx + errk + abs(const.accmx - errk))
  if $tk = 27
    let const.v27b = vk
  end
  echo "vref2_tc = $&vk at $tk C"
end
setplot const
let tc2_ppm = 1e6*(vmx2 - vmn2)/(v27b*165)
let shift27_pct = 100*(v27b - $v27_single)/$v27_single
let acc_temp_pct = 100*accmx/0.6
echo "tc2_ppm = $&tc2_ppm"
echo "shift27_pct = $&shift27_pct"
echo "acc_temp_pct = $&acc_temp_pct"
.endc
.end
