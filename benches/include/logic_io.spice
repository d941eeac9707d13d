* logic_io: the trim logic (pt_trim_ctrl in d_cosim) and its drivers, for the decks.
* Hand-written. Included by benches that run the logic with the transistors.
* The deck provides: nodes vdd, aclk (50 kHz clock, 0/1 V, real edges), arst (rst_n), astart
* (start), aotp5..aotp0 (fused code, 0/1 V), and instantiates peltrim with the nodes
*   trim5..trim0 cmp_en cmp_clk cmp_out.
* Logic inputs enter through adc_bridges; logic outputs leave through dac_bridges (1 ns edges)
* into sky130_fd_sc_hd__buf_2 cells on VDD, so every analog input sees a kit driver and its edge.
ain [aclk arst astart aotp5 aotp4 aotp3 aotp2 aotp1 aotp0]
+   [dclk drst_n dstart dotp5 dotp4 dotp3 dotp2 dotp1 dotp0] lio_tobits
.model lio_tobits adc_bridge in_low=0.5 in_high=0.5
* CMP_OUT is a full-swing CMOS output on VDD: threshold at 0.7 V (below 1.62/2)
acmpin [cmp_out] [dcmp_out] lio_cmpbits
.model lio_cmpbits adc_bridge in_low=0.7 in_high=0.7
actrl [dclk drst_n dstart dcmp_out dotp5 dotp4 dotp3 dotp2 dotp1 dotp0]
+     [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp_en dcmp_clk ddone dtrim_active] lio_ctrl
.model lio_ctrl d_cosim simulation="$ROOT/build/cosim/pt_trim_ctrl_cosim.so"
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcmp_en dcmp_clk ddone dtrim_active]
+    [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lcmp_en lcmp_clk done trim_active] lio_tovolts
.model lio_tovolts dac_bridge out_low=0 out_high=1.62 t_rise=1n t_fall=1n
* kit buffers on VDD: the logic's output drivers; the bridge's 1.62 V high level passes their
* threshold (~VDD/2) at every supply from 1.62 to 1.98 V
xb5 ltrim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 ltrim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 ltrim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 ltrim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 ltrim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 ltrim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xben lcmp_en 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbclk lcmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
