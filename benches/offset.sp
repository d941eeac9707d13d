Peltrim offset: the trim comparator's input offset, found by the successive-approximation search instrument
* Hand-written deck. pt_cmp biased by the schematic core (pt_core, pt_amp, pt_start, with pt_trim at
* code 32 as the core's load), never by an ideal source (R2). The search instrument pt_search
* (N = 10) runs in d_cosim and drives the comparator's CLK and EN through kit buffers; its code
* drives the bench's DAC (outside the IP: an ideal summing source), whose level
*   v(c) = l_ideal - span/2 + c span/2^N,   l_ideal = 0.600 V, span = 64 mV (LSB 62.5 uV)
* reaches INP as VREF reaches it in the product: through the trim string's output resistance at
* mid-code (R_base + 31.5 Ru ~ 146 kohm at tt: eight res_high_po_1p41 units of R_base's width,
* so that it follows the resistor corner as the string does) with VREF's 5 pF gate load
* (benches/include/vref_load.spice), so that kickback at each strobe and its settling belong in the
* offset (R15; a first cut drove INP through 1 kohm). INN is 0.600 V through the tester-pin model. The search starts at
* c = 2^(N-1), exactly l_ideal, and ends on the largest c the comparator calls below threshold; the
* result is the final bin's centre v(c) + span/2^(N+1), the comparator's threshold to +- LSB/2
* (architecture, Budgets: Search instrument; "Closed-loop Simulation Method for Evaluation of
* Static Offset in Discrete-Time Comparators", section III). A code at either end is a failed
* search: the deck then prints no figure and exits with an error.
* Clock 50 kHz, the trim logic's: half a period (10 us) is ~12 time constants of the source
* (146 kohm, 5.4 pF), so a 16 mV step of the search settles to < 0.1 uV, and ~30 of the
* preamplifier's output filter (340 kohm, 1 pF). The core starts by 40 us at every corner; rst_n
* releases at 45 us, start at 55 us, seen at the 70 us edge; two bias clocks, ten decisions, done
* at 310 us.
*   offset_mv   threshold - INN, in mV (the input offset referred to INP)
*   code        the final code
.param tclk = 20u
.param n_bits = 10 span = 0.064 l_ideal = 0.6 vtst = 0.6
.param lsb = {span / 2**n_bits}
.csparam lsb = {lsb}
.csparam span = {span}
.csparam l_ideal = {l_ideal}
.include $ROOT/benches/include/tester_pin.spice
.include $ROOT/benches/include/vref_load.spice

vsup vdd 0 pwl(0 0 10u {vdd})
* the core that biases the comparator (schematic), its trim network at code 32 as its load
xcore  vdd 0 vpg va vb qe top pt_core
xamp   vdd 0 vb va vpg pt_amp
xstart vdd 0 vpg vb qe pt_start
vt5 lt5 0 dc 1.62
vt0 lt0 0 dc 0
xbt5 lt5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt0 lt0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xtrim  vdd 0 top vrefc t5 t0 t0 t0 t0 t0 pt_trim
* the comparator under test
xcmp   vdd 0 vpg vref vtst cmp_clk cmp_en cmp_out pt_cmp

* the search instrument: clock, reset and start as 0/1 V levels with 100 ns edges
vclk aclk 0 pulse(0 1 {tclk/2} 100n 100n {tclk/2 - 100n} {tclk})
vrst arst 0 pwl(0 0 45u 0 45.1u 1)
vstart astart 0 pwl(0 0 55u 0 55.1u 1)
ain [aclk arst astart] [dclk drst_n dstart] os_tobits
.model os_tobits adc_bridge in_low=0.5 in_high=0.5
acmpin [cmp_out] [dcmp] os_cmpbits
.model os_cmpbits adc_bridge in_low=0.7 in_high=0.7
asearch [dclk drst_n dstart dcmp]
+       [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dcmp_clk dcmp_en ddone dfail] os_search
.model os_search d_cosim simulation="$ROOT/build/cosim/pt_search_n10/pt_search_cosim.so"
aout [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dcmp_clk dcmp_en ddone dfail]
+    [v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 lcmp_clk lcmp_en vdone vfail] os_tovolts
.model os_tovolts dac_bridge out_low=0 out_high=1.62 t_rise=1n t_fall=1n
* the instrument's strobe and enable reach the comparator through kit buffers on VDD
xbclk lcmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xben lcmp_en 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
* the bench's DAC (outside the IP), then VREF's own source into INP (node vref, with the 5 pF
* gate load): eight res_high_po_1p41 L=78.12 units, 18.28 kohm each at tt (body 231.1 ohm/um of
* R_base's units plus the 221 ohm head), 146.2 kohm in all = R_base + 31.5 Ru
bcode vcode 0 v = (512*v(v9) + 256*v(v8) + 128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4) + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0)) / 1.62
bdac vdac 0 v = l_ideal - span/2 + v(vcode) * lsb
xrs1 vdac rs1 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs2 rs1 rs2 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs3 rs2 rs3 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs4 rs3 rs4 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs5 rs4 rs5 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs6 rs5 rs6 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs7 rs6 rs7 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs8 rs7 vref 0 sky130_fd_pr__res_high_po_1p41 L=78.12

.control
set num_threads=1
save vref vrefc vcode vdone vfail cmp_clk
tran 20n 330u uic
meas tran m_code find v(vcode) at=328u
meas tran m_done find v(vdone) at=328u
meas tran m_fail find v(vfail) at=328u
meas tran m_vref find v(vrefc) at=50u
if m_done lt 0.81
  echo "offset: ERROR: no result: the search's done is low at the end of the run"
  quit 2
end
if m_fail gt 0.81
  echo "offset: ERROR: failed search: code $&m_code is at an end of the span"
  quit 2
end
if m_vref lt 0.5
  echo "offset: ERROR: the core is not running (VREF at code 32 = $&m_vref V)"
  quit 2
end
let code = m_code
let offset_mv = 1000 * (l_ideal - span/2 + m_code * lsb + lsb/2 - l_ideal)
echo "code = $&code"
echo "offset_mv = $&offset_mv"
.endc
.end
