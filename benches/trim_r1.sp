Peltrim trim_r1: the trim search with VTST moved so that it must end below code 16 and above code 48 (R1)
* Hand-written deck. As the trim deck's phase 1 (whole circuit, logic in d_cosim, 27 C, VDD 1.80 V),
* twice in one run (alterparam, reset: same draw), with VTST forced to VREF(k + 1/2) of the nominal
* design for k = 8 and k = 56: VTST = 0.600 (362.2 + k + 0.5) / 393.7 (architecture, Trim sequence).
* A comparator strobe racing the logic (R1) would never end below 32; a correct search ends within
* about one code of k, as far as the untrimmed VREF lies off centre.
*   code_low, code_high   the codes found (the goals: code_low <= 15, code_high >= 49)
*   err_low_mv, err_high_mv   VREF at the found code minus VTST, in mV (within 1 LSB, ~1.5 mV, below 0)
.param otp5=0 otp4=0 otp3=0 otp2=0 otp1=0 otp0=0
.param start_on=1 t_sw=400u vtst=0.5650 ns=0
.include $ROOT/benches/include/trim_setup.spice
.control
set num_threads=1
save vref trim5 trim4 trim3 trim2 trim1 trim0
setplot const
foreach kt 8 56
  let vt = 0.6*(362.2 + $kt + 0.5)/393.7
  alterparam vtst = $&vt
  reset
  tran 50n 300u uic
  meas tran vf find v(vref) at=299u
  meas tran b5 find v(trim5) at=299u
  meas tran b4 find v(trim4) at=299u
  meas tran b3 find v(trim3) at=299u
  meas tran b2 find v(trim2) at=299u
  meas tran b1 find v(trim1) at=299u
  meas tran b0 find v(trim0) at=299u
  let cd = 32*(b5 gt 0.8) + 16*(b4 gt 0.8) + 8*(b3 gt 0.8) + 4*(b2 gt 0.8) + 2*(b1 gt 0.8) + (b0 gt 0.8)
  let er = 1000*(vf - const.vt)
  if $kt = 8
    echo "code_low = $&cd"
    echo "err_low_mv = $&er"
  else
    echo "code_high = $&cd"
    echo "err_high_mv = $&er"
  end
end
.endc
.end
