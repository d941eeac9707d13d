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
.include $ROOT/benches/include/held_code32.spice
vsup vdd 0 dc {vdd}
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
