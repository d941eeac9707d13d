* Shared by the offset decks so that both build the same instances in the same order and draw the
* same mismatch for the same sample. The deck must add xbclk, xben, bcode and bdac in that order,
* and sets tclk (the instrument's clock period), t_clk0 (its first rising edge), t_rst and t_start
* (rst_n and start rise) and ns (1: VDD stands at {vdd} from t = 0 and the nodesets below start
* the transient's operating point; 0: VDD ramps from 0 V in 10 us in a uic transient, which takes
* nodesets as initial conditions).
* The core biases the comparator, never an ideal source. VREF's own source is eight
* res_high_po_1p41 L=78.12 units (146.2 kohm at tt, R_base + 31.5 Ru) of R_base's width, so that
* it follows the resistor corner as the trim string does.
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tc_held.spice

vsup vdd 0 pwl(0 {ns*vdd} 10u {vdd})
* the core that biases the comparator
xcore  vdd 0 vpg va vb qe top tc5 tc4 tc3 tc2 tc1 tc0 pt_core
xamp   vdd 0 vb va vpg pt_amp
xstart vdd 0 vpg va vb qe pt_start
* The core's load is the trim string's resistance at code 32: R_base's eight units, then the 32 and
* the 31 Ru above them as two res_high_po_5p73 units, each with its missing heads added as body
* (1.00 um a head pair). The string's switches and decoders carry no DC current and are left out,
* because they were a quarter of the search's devices.
xrl1 0 rl1 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl2 rl1 rl2 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl3 rl2 rl3 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl4 rl3 rl4 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl5 rl4 rl5 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl6 rl5 rl6 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl7 rl6 rl7 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl8 rl7 rl8 0 sky130_fd_pr__res_high_po_1p41 L=71.78
xrl9 rl8 vrefc 0 sky130_fd_pr__res_high_po_5p73 L=199.7
xrl10 vrefc top 0 sky130_fd_pr__res_high_po_5p73 L=193.5
* the comparator under test
xcmp   vdd 0 vpg vref vtst cmp_clk cmp_en cmp_out pt_cmp

* the search instrument: clock, reset and start as 0/1 V levels with 100 ns edges
vclk aclk 0 pulse(0 1 {t_clk0} 100n 100n {tclk/2 - 100n} {tclk})
vrst arst 0 pwl(0 0 {t_rst} 0 {t_rst + 0.1u} 1)
vstart astart 0 pwl(0 0 {t_start} 0 {t_start + 0.1u} {start_on})
* valid tied high: every compare period decides
vvalid avalid 0 dc 1
ain [aclk arst astart avalid] [dclk drst_n dstart dvalid] os_tobits
.model os_tobits adc_bridge in_low=0.5 in_high=0.5
acmpin [cmp_out] [dcmp] os_cmpbits
.model os_cmpbits adc_bridge in_low=0.7 in_high=0.7
asearch [dclk drst_n dstart dcmp dvalid]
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

* the running state, for the operating point (ns = 1)
.nodeset v(va)={0.7*ns} v(vb)={0.7*ns} v(qe)={0.645*ns} v(vpg)={(vdd-0.6)*ns} v(top)={0.65*ns}
+ v(vrefc)={0.6*ns} v(xstart.s)=0 v(xamp.x)={(vdd-0.7)*ns} v(xamp.d)={(vdd-0.7)*ns}
+ v(xamp.nb)={0.65*ns} v(xamp.t)={0.62*ns} v(xcore.vcp)={(vdd-1.05)*ns} v(xstart.d)={(vdd-0.7)*ns}
