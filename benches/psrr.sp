Peltrim psrr: supply rejection at VREF, whole circuit at code 32, 5 pF gate load, comparator off
* Hand-written deck. The whole circuit (cells/peltrim.spice) with TRIM held at code 32 and the
* comparator's EN and CLK low by kit buffers on VDD (sky130_fd_sc_hd__buf_2, as the trim logic's
* drivers; the logic itself has no DC state here: its d_cosim outputs are not evaluated in an
* operating point). VREF carries its 5 pF gate load, VTST the tester-pin model. AC of 1 V on VDD;
* the buffers follow VDD as on the chip.
* The operating point must be the running state (VREF 0.5 to 0.7 V, PTAT voltage across R1 above
* 30 mV, start-up pull-down gate below 0.2 V), or the deck prints no figure. The .nodeset values
* only start the operating-point search near the running state.
*   psrr_db   -20 log10 |v(vref)/v(vdd)| at 1 kHz
* Figures (signoff sim signoff/peltrim.toml psrr --corner tt / ss_cold / ff_hot --samples 0 (schematic)):
*   psrr_db 70.5 / 65.1 / 72.7 (rejection at 10 Hz 93.6 / 80.6 / 75.5 dB, at 100 kHz 30.7 / 27.3 /
*   28.4 dB), with the error amplifier's self-cascoded pair and the extracted comparator.
* Mismatch: `make psrr-mc` (ss_cold, 30 samples): the row judges the nominal run; the samples'
* range and sigma are printed beside it: 63.3 to 65.6 dB, mean 64.7 dB, sigma 0.66 dB.
.param vtst=0.6008
.include $ROOT/benches/include/held_code32.spice

vsup vdd 0 dc {vdd} ac 1

* the running state, roughly (VA = VB ~ VBE, QE ~ VBE - 55 mV, VPG ~ VDD - 0.6 V, pull-down off)
.nodeset v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.qe)=0.645 v(xdut.vpg)={vdd-0.6}
+ v(xdut.xamp.x)={vdd-0.7} v(xdut.xamp.d)={vdd-0.7} v(xdut.xamp.nb)=0.65 v(xdut.xamp.t)=0.62
+ v(xdut.xcore.vcp)={vdd-1.05} v(xdut.xstart.d)={vdd-0.7}
+ v(xdut.top)=0.65 v(vref)=0.6 v(xdut.xstart.s)=0

.control
set num_threads=1
op
let vptat = v(xdut.vb) - v(xdut.qe)
echo "psrr_op: vref $&v(vref) va $&v(xdut.va) vptat $&vptat pd_gate $&v(xdut.xstart.s) trim5 $&v(trim5) cmp_en $&v(cmp_en)"
let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
if run_ok = 0
  echo "psrr: ERROR the operating point is not the running state; no figure"
else
  save v(vref) v(vdd)
  ac dec 10 10 1meg
  let rej = -db(v(vref)/v(vdd))
  let m_psrr = 0
  meas ac m_psrr find rej at=1k
  let psrr_db = m_psrr
  let p10 = rej[0]
  let p100k = rej[40]
  echo "psrr: rejection at 10 Hz $&p10 dB, at 100 kHz $&p100k dB"
  echo "psrr_db = $&psrr_db"
  * the curve for the datasheet's plot (docs/plots.py), in this run's folder
  wrdata psrr_curve.txt rej
end
.endc
.end
