* offset_setup: the trim comparator under the search instrument, as the offset-family decks run it.
* Hand-written. Included by benches/offset.sp and benches/offset_ramp.sp, so that both build the
* same circuit in the same instance order, and a run of either draws the same mismatch for the same
* sample. The deck sets the parameters tclk (clock period), n_bits, span, l_ideal, vtst, lsb and
* start_on (the instrument's start level), and adds, in this order: the kit buffers xbclk and xben
* that drive the comparator's cmp_clk and cmp_en, the code source bcode (node vcode) and the DAC
* bdac (node vdac, l_ideal - span/2 + v(vcode) lsb).
* pt_cmp is biased by the core (pt_core, pt_amp, pt_start, with pt_trim at code 32 as the core's
* load), never by an ideal source (R2); INP is node vref, driven from vdac through VREF's own
* source: the trim string's output resistance at mid-code (eight res_high_po_1p41 L=78.12 units,
* 18.28 kohm each at tt: body 231.1 ohm/um of R_base's units plus the 221 ohm head, 146.2 kohm in
* all = R_base + 31.5 Ru, so that it follows the resistor corner as the string does) with VREF's
* 5 pF gate load (R15). INN is vtst through the tester-pin model. The core starts by 40 us at every
* corner; rst_n releases at 45 us, start rises at 55 us.
.include $ROOT/benches/include/tester_pin.spice
.include $ROOT/benches/include/vref_load.spice

vsup vdd 0 pwl(0 0 10u {vdd})
* the core that biases the comparator, its trim network at code 32 as its load
xcore  vdd 0 vpg va vb qe top pt_core
xamp   vdd 0 vb va vpg pt_amp
xstart vdd 0 vpg va vb qe pt_start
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
vstart astart 0 pwl(0 0 55u 0 55.1u {start_on})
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

* VREF's own source from the bench's DAC into INP (node vref, with the 5 pF gate load)
xrs1 vdac rs1 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs2 rs1 rs2 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs3 rs2 rs3 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs4 rs3 rs4 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs5 rs4 rs5 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs6 rs5 rs6 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs7 rs6 rs7 0 sky130_fd_pr__res_high_po_1p41 L=78.12
xrs8 rs7 vref 0 sky130_fd_pr__res_high_po_1p41 L=78.12
