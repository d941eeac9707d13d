* tc_held: the TC code held at .param tc_code (0 to 63, default 32) on nodes tc5..tc0.
* Hand-written. Included by the decks that instantiate pt_core or peltrim without the trim logic's
* TC outputs; they provide node vdd. Kit buffers on VDD (sky130_fd_sc_hd__buf_2, as the trim
* logic's drivers) give each bit 0 or VDD; the sources vtc5..vtc0 carry the bits, so a deck can
* also step the code with alter.
.param tc_code=32
vtc5 atc5 0 dc {vdd*(floor(tc_code/32) - 2*floor(tc_code/64))}
vtc4 atc4 0 dc {vdd*(floor(tc_code/16) - 2*floor(tc_code/32))}
vtc3 atc3 0 dc {vdd*(floor(tc_code/8) - 2*floor(tc_code/16))}
vtc2 atc2 0 dc {vdd*(floor(tc_code/4) - 2*floor(tc_code/8))}
vtc1 atc1 0 dc {vdd*(floor(tc_code/2) - 2*floor(tc_code/4))}
vtc0 atc0 0 dc {vdd*(tc_code - 2*floor(tc_code/2))}
xbtc5 atc5 0 0 vdd vdd tc5 sky130_fd_sc_hd__buf_2
xbtc4 atc4 0 0 vdd vdd tc4 sky130_fd_sc_hd__buf_2
xbtc3 atc3 0 0 vdd vdd tc3 sky130_fd_sc_hd__buf_2
xbtc2 atc2 0 0 vdd vdd tc2 sky130_fd_sc_hd__buf_2
xbtc1 atc1 0 0 vdd vdd tc1 sky130_fd_sc_hd__buf_2
xbtc0 atc0 0 0 vdd vdd tc0 sky130_fd_sc_hd__buf_2
