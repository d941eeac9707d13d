Peltrim tc_range: the TC code's slope range and step, and VREF(27 C) across the code with 1 mV at the amplifier's input
* Hand-written deck. The whole circuit at trim code 32 with the comparator off, as held_code32 holds
* it, the TC code held by kit buffers (tc_held) and stepped with alter. The top cell is a bench copy
* of peltrim's wiring with a DC source in series with the amplifier's INP, 0 V except for the 1 mV
* case at 27 C, so that one circuit serves both. Every point is
* an operating point at the corner's supply from a .nodeset on the running state, and the deck
* quits with an error unless each is that state (VREF 0.5 to 0.7 V, PTAT voltage across R1 above
* 30 mV, start-up pull-down gate below 0.2 V). slope(s) = (VREF(125 C) - VREF(-40 C)) /
* (VREF(27 C) 165 K) at TC code s, in ppm/C.
*   slope_tc0_ppm .. slope_tc63_ppm   slope at codes 0, 31, 32 and 63 (31 to 32 is a coarse carry)
*   range_up_ppm, range_down_ppm      slope(63) - slope(32), slope(32) - slope(0)
*   step_ppm                          (slope(63) - slope(0)) / 63
*   step_max_ppm, step_min_ppm        largest and smallest single step measured: every coarse carry
*                                     (7 to 8 .. 55 to 56) and every step of the bottom and top
*                                     groups (0 to 8, 55 to 63)
*   shift27_pct                       VREF(27 C, 63) / VREF(27 C, 0) - 1, in %
*   shift27_1mv_pct                   |the same| with 1 mV in series with the amplifier's INP
*                                     (INP = VB + 1 mV)
*   ron_pct                           the worst share of R3a that the on switches make, at codes 0,
*                                     32 and 63 and each temperature: R3a against R3a with the
*                                     switches' 1/gds taken out, in %
*   vref27_tc0_v .. vref27_tc63_v     VREF at 27 C at codes 0, 32 and 63
*   r3a_tc0_ohm .. r3a_tc63_ohm       R3a at 27 C at codes 0, 32 and 63, from each element on the
*                                     on path (p / i^2 of every resistor body and head, 1/gds of
*                                     the on switches), so that a leg current of a few nA is enough
* Figures (signoff sim signoff/peltrim.toml tc_range --corner tt / ss_cold / ff_hot --samples 0,
* comparator extracted, the rest schematic): range_up_ppm 61.09 / 60.83 / 61.42, range_down_ppm
* 62.95 / 62.67 / 63.32, step_ppm 1.969 / 1.960 / 1.980, step_max_ppm 2.005 / 2.005 / 2.016 (a carry),
* step_min_ppm 1.946 / 1.936 / 1.958, shift27_1mv_pct 0.087 / 0.090 / 0.086, ron_pct 0.33 / 0.34 / 0.34.
.param vtst=0.6008
.csparam vdd_v = {vdd}
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin
.include $ROOT/benches/include/tc_held.spice
vsup vdd 0 dc {vdd}

* ---- THE TOP WIRING WITH A SOURCE AT THE AMPLIFIER'S INP
.subckt tc_top VDD VSS VREF VTST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TC5 TC4 TC3 TC2 TC1 TC0
+ CMP_EN CMP_CLK CMP_OUT
xcore  VDD VSS VPG VA VB QE TOP TC5 TC4 TC3 TC2 TC1 TC0 pt_core
voffset INP VB dc 0
xamp   VDD VSS INP VA VPG pt_amp
xstart VDD VSS VPG VA VB QE pt_start
xtrim  VDD VSS TOP VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_trim
xcmp   VDD VSS VPG VREF VTST CMP_CLK CMP_EN CMP_OUT pt_cmp
.ends tc_top
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp_en cmp_clk cmp_out tc_top
vhi ahi 0 dc {vdd}
vlo alo 0 dc 0
xb5 ahi 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 alo 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 alo 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 alo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 alo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 alo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xben alo 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbclk alo 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
cout cmp_out 0 10f

* the running state at temperature tnode (VA = VB ~ VBE, QE ~ VBE - V_T ln 8, VPG ~ VDD - 0.7 V,
* pull-down off), straight lines through the nominal operating points at -40, 27 and 125 C (tt):
* with 27 C values at -40 C the operating point needed gmin stepping and 900 iterations, with these
* ~45. tnode follows the sweep's temperature (alterparam, reset).
.param tnode=27
.nodeset v(xdut.va)={0.6727-0.00189*(tnode-27)} v(xdut.vb)={0.6727-0.00189*(tnode-27)}
+ v(xdut.qe)={0.6183-0.00207*(tnode-27)} v(xdut.vpg)={vdd-0.720+0.00165*(tnode-27)}
+ v(xdut.xamp.x)={vdd-0.482+0.00196*(tnode-27)} v(xdut.xamp.d)={vdd-0.489+0.00194*(tnode-27)}
+ v(xdut.xamp.nb)={0.598-0.00070*(tnode-27)} v(xdut.xamp.t)={0.594-0.00070*(tnode-27)}
+ v(xdut.xcore.vcp)={vdd-0.971+0.00116*(tnode-27)} v(xdut.xstart.d)={vdd-0.901-0.00300*(tnode-27)}
+ v(xdut.top)=0.647 v(vref)=0.600 v(xdut.xstart.s)=0 v(xdut.xcore.e3)={0.6727-0.00195*(tnode-27)}

.control
set num_threads=1
setplot const
let vcold = vector(64)*0
let vroom = vector(64)*0
let vhot = vector(64)*0
let vroom_1mv = vector(64)*0
let measured = vector(64)*0
let r3a_room = vector(64)*0
let ron_pct = 0

foreach tk 27 -40 125
  if $tk ne 27
    alterparam tnode = $tk
    reset
  end
  option temp = $tk
  foreach code 0 1 2 3 4 5 6 7 8 15 16 23 24 31 32 39 40 47 48 55 56 57 58 59 60 61 62 63
    * ---- the code onto the held buffers' inputs
    let b5 = floor($code/32)
    let b4 = floor($code/16) - 2*floor($code/32)
    let b3 = floor($code/8) - 2*floor($code/16)
    let b2 = floor($code/4) - 2*floor($code/8)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b0 = $code - 2*floor($code/2)
    foreach b 5 4 3 2 1 0
      let lvl = b{$b}*vdd_v
      alter vtc{$b} dc = $&lvl
    end
    op
    set pop = $curplot

    * ---- the running state
    let vptat = v(xdut.vb) - v(xdut.qe)
    let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
    if run_ok = 0
      echo "tc_range: ERROR code $code at $tk C is not the running state: vref $&v(vref) vptat $&vptat pd_gate $&v(xdut.xstart.s)"
      quit 2
    end

    * ---- the on path: exactly one coarse switch, and the fine tree's gates in complementary pairs
    let n_on_c = 0
    let cc = 0
    let ron_c = 0
    let ron_g = 0
    foreach j 0 1 2 3 4 5 6 7
      let on_c = v(xdut.xcore.dtc{$j}) gt vdd_v/2
      let n_on_c = n_on_c + on_c
      let cc = cc + $j*on_c
      if on_c
        let ron_c = 1/@m.xdut.xcore.xmtm{$j}.msky130_fd_pr__nfet_03v3_nvt[gds]
        let ron_g = 1/@m.xdut.xcore.xmtg{$j}.msky130_fd_pr__nfet_03v3_nvt[gds]
      end
    end
    let ff = 0
    let pairs_ok = 1
    foreach i 0 1 2
      let hi = v(tc{$i}) gt vdd_v/2
      let ff = ff + hi*2^$i
      let pairs_ok = pairs_ok & ((v(xdut.xcore.ntf{$i}) gt vdd_v/2) ne hi)
    end
    let code_read = 8*cc + ff
    if (n_on_c ne 1) | (pairs_ok eq 0) | (code_read ne $code)
      echo "tc_range: ERROR at code $code: $&n_on_c coarse switches on, fine tree's gate pairs ok $&pairs_ok, code read $&code_read"
      quit 2
    end
    let ron_f = ron_g
    foreach j 0 1 2 3 4 5 6 7
      if ff eq $j
        let ron_f = ron_f + 1/@m.xdut.xcore.xmtf1{$j}.msky130_fd_pr__nfet_03v3_nvt[gds]
      end
    end
    foreach j 0 1 2 3
      if floor(ff/2) eq $j
        let ron_f = ron_f + 1/@m.xdut.xcore.xmtf2{$j}.msky130_fd_pr__nfet_03v3_nvt[gds]
      end
    end
    foreach j 0 1
      if floor(ff/4) eq $j
        let ron_f = ron_f + 1/@m.xdut.xcore.xmtf3{$j}.msky130_fd_pr__nfet_03v3_nvt[gds]
      end
    end

    * ---- R3a and the switches' share at codes 0, 32 and 63, element by element along the on path
    if ($code = 0) | ($code = 32) | ($code = 63)
      let r_main = 0
      foreach u m1 m2
        let r_main = r_main + (@r.xdut.xcore.xr3{$u}.x0.rhead[p] + @r.xdut.xcore.xr3{$u}.x0.rbody[p])/@r.xdut.xcore.xr3{$u}.x0.rbody[i]^2
      end
      foreach k 1 2 3 4 5 6 7
        let on_path = $k le cc
        if on_path
          let r_main = r_main + (@r.xdut.xcore.xr3s{$k}.x0.rhead[p] + @r.xdut.xcore.xr3s{$k}.x0.rbody[p])/@r.xdut.xcore.xr3s{$k}.x0.rbody[i]^2
        end
      end
      let r_fine = 0
      foreach u f1 f2 f3 f4
        let r_fine = r_fine + (@r.xdut.xcore.xr3{$u}.x0.rhead[p] + @r.xdut.xcore.xr3{$u}.x0.rbody[p])/@r.xdut.xcore.xr3{$u}.x0.rbody[i]^2
      end
      foreach k 1 2 3 4 5 6 7
        let on_path = $k le cc
        if on_path
          let r_fine = r_fine + (@r.xdut.xcore.xr3g{$k}.x0.rhead[p] + @r.xdut.xcore.xr3g{$k}.x0.rbody[p])/@r.xdut.xcore.xr3g{$k}.x0.rbody[i]^2
        end
      end
      foreach k 1 2 3 4 5 6 7
        let on_path = $k le ff
        if on_path
          let r_fine = r_fine + (@r.xdut.xcore.xr3p{$k}.x0.rhead[p] + @r.xdut.xcore.xr3p{$k}.x0.rbody[p])/@r.xdut.xcore.xr3p{$k}.x0.rbody[i]^2
        end
      end
      let r3a = 1/(1/(r_main + ron_c) + 1/(r_fine + ron_f))
      let r3a_ideal = 1/(1/r_main + 1/r_fine)
      let share = 100*(r3a - r3a_ideal)/r3a
      echo "tc_range_r3a: code $code at $tk C: R3a $&r3a ohm, main $&r_main + $&ron_c, fine $&r_fine + $&ron_f, switches $&share %"
      let const.ron_pct = 0.5*(const.ron_pct + share + abs(const.ron_pct - share))
      if $tk = 27
        let const.r3a_room[$code] = r3a
      end
    end

    * ---- VREF of the circuit at each temperature, and of the copy at 27 C
    if $tk = -40
      let const.vcold[$code] = v(vref)
    end
    if $tk = 27
      let const.vroom[$code] = v(vref)
    end
    if $tk = 125
      let const.vhot[$code] = v(vref)
    end
    let const.measured[$code] = 1
    echo "tc_range_op: code $code at $tk C: vref $&v(vref) va $&v(xdut.va) e3 $&v(xdut.xcore.e3)"
    setplot const
    destroy $pop
  end

  * ---- 1 mV at the amplifier's INP, codes 0 and 63 at 27 C
  if $tk = 27
    alter v.xdut.voffset dc = 1m
    foreach code 0 63
      foreach b 5 4 3 2 1 0
        let lvl = vdd_v*(floor($code/2^$b) - 2*floor($code/2^($b + 1)))
        alter vtc{$b} dc = $&lvl
      end
      op
      set pop = $curplot
      let vptat = v(xdut.vb) - v(xdut.qe)
      let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
      if run_ok = 0
        echo "tc_range: ERROR code $code at 27 C with 1 mV at INP is not the running state: vref $&v(vref) vptat $&vptat"
        quit 2
      end
      let const.vroom_1mv[$code] = v(vref)
      echo "tc_range_op: code $code at 27 C, 1 mV at INP: vref $&v(vref)"
      setplot const
      destroy $pop
    end
    alter v.xdut.voffset dc = 0
  end
end

* ---- slopes and steps
setplot const
let slope = 1e6*(vhot - vcold)/((vroom + 1 - measured)*165)
let step_max_ppm = -1e9
let step_min_ppm = 1e9
foreach code 0 1 2 3 4 5 6 7 15 23 31 39 47 55 56 57 58 59 60 61 62
  let st = slope[$code+1] - slope[$code]
  echo "tc_range_step: from code $code: $&st ppm/C"
  let step_max_ppm = 0.5*(step_max_ppm + st + abs(step_max_ppm - st))
  let step_min_ppm = 0.5*(step_min_ppm + st - abs(step_min_ppm - st))
end
foreach code 0 1 2 3 4 5 6 7 8 15 16 23 24 31 32 39 40 47 48 55 56 57 58 59 60 61 62 63
  let sc = slope[$code]
  echo "tc_range_slope: code $code: $&sc ppm/C"
end
let slope_tc0_ppm = slope[0]
let slope_tc31_ppm = slope[31]
let slope_tc32_ppm = slope[32]
let slope_tc63_ppm = slope[63]
let range_up_ppm = slope_tc63_ppm - slope_tc32_ppm
let range_down_ppm = slope_tc32_ppm - slope_tc0_ppm
let step_ppm = (slope_tc63_ppm - slope_tc0_ppm)/63
let shift27_pct = 100*(vroom[63]/vroom[0] - 1)
let shift27_1mv_signed = 100*(vroom_1mv[63]/vroom_1mv[0] - 1)
let shift27_1mv_pct = abs(shift27_1mv_signed)
let vref27_tc0_v = vroom[0]
let vref27_tc32_v = vroom[32]
let vref27_tc63_v = vroom[63]
let r3a_tc0_ohm = r3a_room[0]
let r3a_tc32_ohm = r3a_room[32]
let r3a_tc63_ohm = r3a_room[63]
echo "tc_range: with 1 mV at INP, VREF(27 C) at code 63 against code 0: $&shift27_1mv_signed %"
echo "slope_tc0_ppm = $&slope_tc0_ppm"
echo "slope_tc31_ppm = $&slope_tc31_ppm"
echo "slope_tc32_ppm = $&slope_tc32_ppm"
echo "slope_tc63_ppm = $&slope_tc63_ppm"
echo "range_up_ppm = $&range_up_ppm"
echo "range_down_ppm = $&range_down_ppm"
echo "step_ppm = $&step_ppm"
echo "step_max_ppm = $&step_max_ppm"
echo "step_min_ppm = $&step_min_ppm"
echo "shift27_pct = $&shift27_pct"
echo "shift27_1mv_pct = $&shift27_1mv_pct"
echo "ron_pct = $&ron_pct"
echo "vref27_tc0_v = $&vref27_tc0_v"
echo "vref27_tc32_v = $&vref27_tc32_v"
echo "vref27_tc63_v = $&vref27_tc63_v"
echo "r3a_tc0_ohm = $&r3a_tc0_ohm"
echo "r3a_tc32_ohm = $&r3a_tc32_ohm"
echo "r3a_tc63_ohm = $&r3a_tc63_ohm"
.endc
.end
