Peltrim tc_ends: trimmed TC with the code fused at 0, 31 and 63 (R3, R8)
* Hand-written deck. The whole circuit with the trim logic (d_cosim), no search: the fused code
* (otp) is set to 0, 31 and 63 in turn (alterparam, reset: same draw), VDD ramps to {vdd}, and VREF
* is read after 80 us at eight temperatures, -40 to 125 C. At codes 0 and 63 every off trim switch
* leaks one way, the case R8 budgets at 0.3 mV; the TC across codes shows R3's head-share drift.
*   tc0_ppm, tc31_ppm, tc63_ppm       box-method TC at each code, ppm/C
*   vref0_125_v, vref63_125_v          VREF at 125 C at codes 0 and 63
* Run by `make tc-ends` at ff_hot and at ff, 1.62 V (ff_hot with --at vdd=1.62), and at tt;
* results recorded in the project's review runs; no row of the limits file uses it.
.param otp5=0 otp4=0 otp3=0 otp2=0 otp1=0 otp0=0
.param start_on=0 t_sw=12u vtst=0.6008 ns=0
.include $ROOT/benches/include/trim_setup.spice
.control
set num_threads=1
save vref
setplot const
foreach code 0 31 63
  let c5 = floor($code/32)
  let c4 = floor($code/16) - 2*floor($code/32)
  let c3 = floor($code/8) - 2*floor($code/16)
  let c2 = floor($code/4) - 2*floor($code/8)
  let c1 = floor($code/2) - 2*floor($code/4)
  let c0 = $code - 2*floor($code/2)
  alterparam otp5 = $&c5
  alterparam otp4 = $&c4
  alterparam otp3 = $&c3
  alterparam otp2 = $&c2
  alterparam otp1 = $&c1
  alterparam otp0 = $&c0
  reset
  let vmx = -10
  let vmn = 10
  let v27 = 0
  let v125 = 0
  foreach tk -40 -15 10 27 50 75 100 125
    option temp = $tk
    tran 50n 80u uic
    meas tran vk find v(vref) at=79u
    let const.vmx = 0.5*(const.vmx + vk + abs(const.vmx - vk))
    let const.vmn = 0.5*(const.vmn + vk - abs(const.vmn - vk))
    if $tk = 27
      let const.v27 = vk
    end
    if $tk = 125
      let const.v125 = vk
    end
    echo "vref_tc = $&vk at $tk C, code $code"
  end
  setplot const
  let tc = 1e6*(vmx - vmn)/(v27*165)
  if $code = 0
    echo "tc0_ppm = $&tc"
    echo "vref0_125_v = $&v125"
  end
  if $code = 31
    echo "tc31_ppm = $&tc"
  end
  if $code = 63
    echo "tc63_ppm = $&tc"
    echo "vref63_125_v = $&v125"
  end
end
.endc
.end
