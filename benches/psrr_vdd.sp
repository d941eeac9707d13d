Peltrim psrr_vdd: supply rejection at VREF with cvdd_pf of the 5 pF gate load on VDD, code 32, comparator off
*   psrr_db   -20 log10 |v(vref)/v(vdd)| at 1 kHz
* The deck prints no figure unless the operating point is the running state and cvdd_pf lies in
* 0 to 5 pF. At 0 pF the unused pfets still put 12 fF on VDD.
.param vtst=0.6008
.param cvdd_pf=1

* CIRCUIT AT CODE 32
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load_vdd.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin
.include $ROOT/benches/include/tc_held.spice
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 tc5 tc4 tc3 tc2 tc1 tc0
+ cmp_en cmp_clk cmp_out peltrim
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

vsup vdd 0 dc {vdd} ac 1
* the share as a node voltage, so that the control block can read it
vshare share 0 dc {cvdd_pf}

* the running state, roughly (VA = VB ~ VBE, QE ~ VBE - 55 mV, VPG ~ VDD - 0.6 V, pull-down off)
.nodeset v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.qe)=0.645 v(xdut.vpg)={vdd-0.6}
+ v(xdut.xamp.x)={vdd-0.7} v(xdut.xamp.d)={vdd-0.7} v(xdut.xamp.nb)=0.65 v(xdut.xamp.t)=0.62
+ v(xdut.xcore.vcp)={vdd-1.05} v(xdut.xstart.d)={vdd-0.7}
+ v(xdut.top)=0.65 v(vref)=0.6 v(xdut.xstart.s)=0

.control
set num_threads=1
op
let vptat = v(xdut.vb) - v(xdut.qe)
let cvdd_drawn = floor(2 * v(share) + 0.5) / 2
echo "psrr_vdd_op: cvdd_pf $&v(share) drawn $&cvdd_drawn pF on vdd, vref $&v(vref) vptat $&vptat pd_gate $&v(xdut.xstart.s)"
let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
let share_ok = (v(share) ge 0) & (v(share) le 5)
if share_ok = 0
  echo "psrr_vdd: ERROR cvdd_pf must lie from 0 to 5 pF; no figure"
else
  if run_ok = 0
    echo "psrr_vdd: ERROR the operating point is not the running state; no figure"
  else
    save v(vref) v(vdd)
    ac dec 10 10 1meg
    let rej = -db(v(vref)/v(vdd))
    let m_psrr = 0
    meas ac m_psrr find rej at=1k
    let psrr_db = m_psrr
    let p10 = rej[0]
    let p100k = rej[40]
    echo "psrr_vdd: rejection at 10 Hz $&p10 dB, at 100 kHz $&p100k dB"
    echo "psrr_db = $&psrr_db"
  end
end
.endc
.end
