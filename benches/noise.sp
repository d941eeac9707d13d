Peltrim noise: output noise at VREF from .noise, whole circuit at code 32, comparator off
* Hand-written deck. The whole circuit (cells/peltrim.spice) with TRIM held at code 32 and the
* comparator's EN and CLK low by kit buffers on VDD (sky130_fd_sc_hd__buf_2, as the trim logic's
* drivers; the logic has no noise and no DC state here). VREF carries its 5 pF gate load, VTST
* the tester-pin model. Default sparse solver: KLU gives wrong .noise results in ngspice 45.
* The operating point must be the running state (VREF 0.5 to 0.7 V, PTAT voltage across R1 above
* 30 mV, start-up pull-down gate below 0.2 V), or the deck prints no figure. The .nodeset values
* only start the operating-point search near the running state.
* An estimate from .noise (small-signal noise at the operating point; flicker and thermal noise of
* the kit's models, poly resistors included):
*   vref_uvrms    output noise integrated from 10 Hz to 100 kHz, in uVrms
*   nv_rthz_1k    output noise density at 1 kHz, in nV/rtHz
* Figures (signoff sim signoff/peltrim.toml noise --corner tt / ss_cold / ff_hot --samples 0 (schematic)):
*   vref_uvrms 172 / 151 / 216, nv_rthz_1k 923 / 905 / 990. At 1 kHz, tt, the PNPs' flicker
*   noise dominated (Q1 552 nV/rtHz, each Q2 unit 136 nV/rtHz at VREF), then R1's thermal noise
*   (113 nV/rtHz): hand run with per-device noise output, on the first amplifier and load.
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
* the default sparse solver: KLU breaks .noise (the sign-off tool's start-up keeps SPARSE 1.3; this
* line makes sure of it)
option sparse
op
let vptat = v(xdut.vb) - v(xdut.qe)
echo "noise_op: vref $&v(vref) va $&v(xdut.va) vptat $&vptat pd_gate $&v(xdut.xstart.s) trim5 $&v(trim5) cmp_en $&v(cmp_en)"
let run_ok = (v(vref) gt 0.5) & (v(vref) lt 0.7) & (vptat gt 0.03) & (v(xdut.xstart.s) lt 0.2)
if run_ok = 0
  echo "noise: ERROR the operating point is not the running state; no figure"
else
  echo "noise: an estimate from .noise (small-signal, at the operating point), 10 Hz to 100 kHz"
  noise v(vref) vsup dec 20 10 100k
  * noise1: spectra (point 40 of 20 a decade from 10 Hz is 1 kHz); noise2: integrated values
  setplot noise1
  let f_40 = frequency[40]
  let nv_rthz_1k = 1e9*onoise_spectrum[40]
  setplot noise2
  let vref_uvrms = 1e6*onoise_total
  echo "noise: density read at $&noise1.f_40 Hz"
  echo "vref_uvrms = $&vref_uvrms"
  echo "nv_rthz_1k = $&noise1.nv_rthz_1k"
end
.endc
.end
