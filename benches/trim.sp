Peltrim trim: power up, trim at 27 C through the comparator and trim logic, then hold the code over temperature
*   vref_err_pct        |VREF - 0.600| / 0.600 after the trim, in %
*   code                the trim code found
*   vref_untrimmed_v    VREF(31.5), VREF at code 32 (first strobe) scaled by (R_base + 31.5 Ru)/(R_base + 32 Ru)
*   vref_untrimmed_pct  (vref_untrimmed_v - 0.600) / 0.600, in %
*   vref_v              the trimmed VREF
*   preamp_cm_v         common mode of OA and OB at the first strobe (code 32)
*   preamp_gain         (OB - OA)/(VREF - VTST) at the first strobe, large-signal, own offset included
*   tc_ppm              box method, (max - min) / (VREF(27 C) * 165 K), code fused, -40 to 125 C, each
*                       temperature an operating point from .nodeset on the running state, checked
*   vref_tc, core_op    lines "vref_tc = V at T C" and "core_op = VA VPG at T C"
*   q3_op               lines "q3_op = I dV at T C", Q3's current (uA) and VBE1 - VBE3 (mV)
*   q3_ua, dvbe13_abs_mv   the same at 27 C, |VBE1 - VBE3| in mV
* VTST is 0.600 V plus half an LSB. VDD moves to {vdd} only after the search ends at 270 us,
* because a move during the last decision upset it (design notes).
.param otp5=0 otp4=0 otp3=0 otp2=0 otp1=0 otp0=0
.param start_on=1 t_sw=280u vtst=0.6008 ns=0
.include $ROOT/benches/include/trim_setup.spice

.control
set num_threads=1
save vref vtst xdut.xcmp.oa xdut.xcmp.ob cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 done cmp_en
* steps up to 2 us between the edges: the decisions and VREF at each strobe (within 3 uV) are those
* of 50 ns steps (design notes)
tran 50n 340u 0 2u uic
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
echo "code = $&code"
echo "vref_v = $&vref_fin"
echo "vref_err_pct = $&vref_err_pct"
echo "vref_untrimmed_v = $&vref_untrimmed_v"
echo "vref_untrimmed_pct = $&vref_untrimmed_pct"
* ---- phase 2: the code fused, same draw, over temperature on operating points
set code_fused = $&code
alterparam otp5 = $&c5
alterparam otp4 = $&c4
alterparam otp3 = $&c3
alterparam otp2 = $&c2
alterparam otp1 = $&c1
alterparam otp0 = $&c0
alterparam start_on = 0
alterparam ns = 1
reset
foreach b 0 1 2 3 4 5
  alter rl$b = 1e12
  alter rh$b = 1
end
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
  * the running state, as the start-up bench checks it
  let vh = 0.5*v(vdd)
  let code_op = 32*(v(ptrim5) gt vh) + 16*(v(ptrim4) gt vh) + 8*(v(ptrim3) gt vh) + 4*(v(ptrim2) gt vh) + 2*(v(ptrim1) gt vh) + (v(ptrim0) gt vh)
  let run_ok = (vk gt 0.5) & (vk lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2) & (code_op eq $code_fused)
  if run_ok = 0
    echo "trim: ERROR the operating point at $tk C is not the running state at the fused code: VREF $&vk V, VB - QE $&vptat V, code $&code_op"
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
.endc
.end
