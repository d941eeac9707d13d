Peltrim startup: VREF 50 us after a 10 us supply ramp, against the started operating point, fused codes 0 and 63
* Hand-written deck. The whole circuit (cells/peltrim.spice), VREF with its 5 pF gate load, VTST
* on the tester-pin model. Run twice on the same mismatch draw (alterparam, reset), with the fused
* code at 0 and at 63 (all six otp bits low, then high). For each code:
* 1. Final value: an operating point of the same circuit and draw at VDD = {vdd}, started by
*    .nodeset on the running state (VA = VB ~ VBE, QE ~ VBE - 55 mV, VPG ~ VDD - 0.6 V, start-up
*    pull-down off). The deck checks that this point is the running state (VREF 0.5 to 0.7 V, PTAT
*    voltage across R1 above 30 mV, pull-down gate below 0.2 V) and prints no figure for the code
*    otherwise.
* 2. Start-up: VDD ramps from 0 V to {vdd} in 10 us (tran uic, from 0 V everywhere), with the trim
*    logic in d_cosim (logic_io): 50 kHz clock from 1 us, rst_n released 1 us after the ramp,
*    start low, so TRIM = otp_code through the combinational mux (R7) and the comparator stays off.
* Figures, once per code:
*   vref_final_v        VREF at the started operating point
*   settle_err_pct      100 |VREF(t_ramp + 50 us) - vref_final_v| / vref_final_v
*   startup_pd_gate_v   the start-up's pull-down gate v(xdut.xstart.s) at t_ramp + 50 us (~0 V:
*                       the pull-down is off in the final state)
* Figures (signoff sim signoff/peltrim.toml startup --corner tt / ss_cold / ff_hot --samples 0 (schematic)), code 0 / code 63:
*   vref_final_v 0.5494 / 0.6450 (tt), 0.5477 / 0.6438 (ss_cold), 0.5471 / 0.6413 (ff_hot);
*   settle_err_pct <= 0.0005 everywhere; startup_pd_gate_v 1.8 mV / 0.6 mV / 18.3 mV.
.param fused=0 ns=1 tramp=10u vtst=0.6008
.csparam t_meas={tramp + 50u}
.csparam t_stop={tramp + 51u}
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice

* The DUT's TRIM pins (ptrim5..0) reach either the trim logic's buffers (trim5..0, logic_io) or
* kit buffers held at the fused code (htrim5..0), through 1 ohm on the side in use and 1 Tohm on
* the other (alter before the operating point; reset restores them): the operating point uses the
* held buffers, the start-up the logic. The d_cosim outputs are not evaluated in an operating
* point (they read 0 there), so the held buffers give the operating point the fused code; with
* rst_n and start low the logic gives the same levels in the transient (trim_active cleared,
* TRIM = otp_code). CMP_EN and CMP_CLK come from the logic in both: 0 at the operating point, and
* 0 with start low.
xdut vdd 0 vref vtst ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 cmp_en cmp_clk cmp_out peltrim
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

* the running state, roughly, for the operating point (ns = 1); the amplifier's and the start-up's
* inner nodes too: without them one mismatch sample at ss_cold found the zero-current state,
* in which the amplifier holds VPG up against the start-up (design notes). ngspice takes .nodeset values as
* initial conditions in a uic transient: seen here, the ramp then began at the running state's
* voltages, so the transient runs with ns = 0 (every node from 0 V).
.nodeset v(xdut.va)={0.7*ns} v(xdut.vb)={0.7*ns} v(xdut.qe)={0.645*ns} v(xdut.vpg)={(vdd-0.6)*ns}
+ v(xdut.top)={0.65*ns} v(vref)={0.6*ns} v(xdut.xstart.s)=0
+ v(xdut.xamp.x)={(vdd-0.7)*ns} v(xdut.xamp.d)={(vdd-0.7)*ns} v(xdut.xamp.nb)={0.65*ns}
+ v(xdut.xamp.t)={0.62*ns} v(xdut.xcore.vcp)={(vdd-1.05)*ns} v(xdut.xstart.d)={(vdd-0.7)*ns}

.control
set num_threads=1
save v(vref) v(xdut.xstart.s) v(xdut.va) v(xdut.vb) v(xdut.qe) v(ptrim0) v(cmp_en)
foreach f 0 1
  if $f = 0
    echo "startup: fused code 0"
  else
    echo "startup: fused code 63"
  end
  * ---- 1. the started operating point, TRIM from the held buffers
  alterparam fused = $f
  alterparam ns = 1
  reset
  foreach b 0 1 2 3 4 5
    alter rl$b = 1e12
    alter rh$b = 1
  end
  op
  set pop = $curplot
  let vptat = v(xdut.vb) - v(xdut.qe)
  echo "startup_op: vref $&v(vref) va $&v(xdut.va) vptat $&vptat pd_gate $&v(xdut.xstart.s) trim0 $&v(ptrim0) cmp_en $&v(cmp_en)"
  let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
  if run_ok = 0
    echo "startup: ERROR the operating point is not the running state; no figure for this code"
  else
    * ---- 2. the supply ramp, same draw, TRIM from the logic (the reset restores rl, rh)
    alterparam ns = 0
    reset
    tran 50n $&t_stop uic
    let m_vend = 0
    let m_pd = 0
    meas tran m_vend find v(vref) at=$&t_meas
    meas tran m_pd find v(xdut.xstart.s) at=$&t_meas
    let vref_final_v = {$pop}.v(vref)
    let settle_err_pct = 100*abs(m_vend - vref_final_v)/vref_final_v
    let startup_pd_gate_v = m_pd
    echo "vref_final_v = $&vref_final_v"
    echo "settle_err_pct = $&settle_err_pct"
    echo "startup_pd_gate_v = $&startup_pd_gate_v"
  end
end
.endc
.end
