Peltrim startup: VREF 50 us after a 10 us supply ramp, against the started operating point, fused codes 0 and 63
* Hand-written deck. The whole circuit (cells/peltrim.spice), VREF with its 5 pF gate load, VTST
* on the tester-pin model. Run twice on the same mismatch draw (alterparam, reset), with the fused
* code at 0 and at 63 (all six otp bits low, then high). For each code:
* 1. Final value: an operating point of the same circuit and draw at VDD = {vdd}, started by
*    .nodeset on the running state (VA = VB ~ VBE, QE ~ VBE - 55 mV, VPG ~ VDD - 0.6 V, start-up
*    pull-down off). The deck checks that this point is the running state (VREF 0.5 to 0.7 V, PTAT
*    voltage across R1 above 30 mV, pull-down gate below 0.2 V) and prints no figure for the code
*    otherwise.
* 2. Start-up: VDD ramps from 0 V to {vdd} in 10 us (tran uic, from 0 V everywhere, steps up to
*    500 ns), with the trim logic in d_cosim (logic_io): 50 kHz clock from 1 us, rst_n released
*    1 us after the ramp, start low, so TRIM = otp_code through the combinational mux (R7) and the
*    comparator stays off.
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
.include $ROOT/benches/include/startup_setup.spice

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.xstart.s) v(xdut.va) v(xdut.vb) v(xdut.qe) v(trim0) v(cmp_en)
foreach f 0 1
  if $f = 0
    echo "startup: fused code 0"
  else
    echo "startup: fused code 63"
  end
  * ---- 1. the started operating point, TRIM and TC from the held levels
  alterparam fused = $f
  alterparam ns = 1
  reset
  let fcode = 1.62*$f
  alter vlhold dc = 1
  foreach b 0 1 2 3 4 5
    alter vlht$b dc = $&fcode
  end
  op
  set pop = $curplot
  let vptat = v(xdut.vb) - v(xdut.qe)
  echo "startup_op: vref $&v(vref) va $&v(xdut.va) vptat $&vptat pd_gate $&v(xdut.xstart.s) trim0 $&v(trim0) cmp_en $&v(cmp_en)"
  let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
  if run_ok = 0
    echo "startup: ERROR the operating point is not the running state; no figure for this code"
  else
    * ---- 2. the supply ramp, same draw, TRIM from the logic (the reset restores the bridge at the buffers)
    alterparam ns = 0
    reset
    tran 50n $&t_stop 0 500n uic
    let m_vend = 0
    let m_pd = 0
    * the curve for the datasheet's plot (docs/plots.py), in this run's folder
    if $f = 0
      wrdata startup_curve_0.txt v(vref) v(vdd)
    else
      wrdata startup_curve_63.txt v(vref) v(vdd)
    end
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
