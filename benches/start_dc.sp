Peltrim start_dc: the whole circuit's DC solution from a zero start, for the false states (R6)
* Hand-written deck. peltrim with TRIM held at code 32 and the comparator off by kit buffers on VDD
* (as the psrr bench), VREF loaded, VTST on its tester-pin model; an operating point with no
* .nodeset, so the solver starts from the zero-current state. A circuit whose DC solution there is
* a false state (the start-up engaged but overpowered, or the PNPs off at half current) prints it.
*   dc_vref_v      VREF of that solution (~0.6 V running; ~0 or ~0.38 V in a false state)
*   dc_vptat_mv    VB - QE, mV (~54 mV at 27 C running, ~0 in a false state)
*   dc_pd_gate_v   the start-up's pull-down gate (~0 released, ~VDD engaged)
* Run by `make start-dc` at each corner with 30 mismatch samples (recorded in the project's review
* table; no row of the limits file uses it).
.param vtst=0.6008
.include $ROOT/cells/peltrim.spice
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vsup vdd 0 dc {vdd}
xdut vdd 0 vref vtst trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk cmp_out peltrim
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
.control
set num_threads=1
op
let dc_vref_v = v(vref)
let dc_vptat_mv = 1000*(v(xdut.vb) - v(xdut.qe))
let dc_pd_gate_v = v(xdut.xstart.s)
echo "dc_vref_v = $&dc_vref_v"
echo "dc_vptat_mv = $&dc_vptat_mv"
echo "dc_pd_gate_v = $&dc_pd_gate_v"
.endc
.end
