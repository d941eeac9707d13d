* held_code32: the whole circuit at trim code 32 and TC code 32 with the comparator off, no logic.
* Hand-written. Included by benches/psrr.sp, noise.sp, start_dc.sp and tc_range.sp, which provide
* the supply source on node vdd and .param vtst. TRIM5 high and TRIM4..0, EN and CLK low come from
* kit buffers on VDD (sky130_fd_sc_hd__buf_2, as the trim logic's drivers), so their levels follow
* VDD as on the chip; the TC code comes from tc_held (.param tc_code). VREF carries its gate load,
* VTST the tester-pin model, CMP_OUT its wire to the logic.
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load.spice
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
