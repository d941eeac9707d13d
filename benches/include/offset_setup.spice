* Shared by the offset decks so that both build the same instances in the same order and draw the
* same mismatch for the same sample. The deck must add xbclk, xben, bcode and bdac in that order.
* The core biases the comparator, never an ideal source. VREF's own source is eight
* res_high_po_1p41 L=78.12 units (146.2 kohm at tt, R_base + 31.5 Ru) of R_base's width, so that
* it follows the resistor corner as the trim string does.
.include $ROOT/benches/include/tester_pin.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tc_held.spice

vsup vdd 0 pwl(0 0 10u {vdd})
* the core that biases the comparator, its trim network at code 32 as its load
xcore  vdd 0 vpg va vb qe top tc5 tc4 tc3 tc2 tc1 tc0 pt_core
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
