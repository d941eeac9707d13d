Peltrim start_trip: the start-up's release threshold on the PTAT voltage across R1 (second review, case 1)
*   trip_mv     dV where the pull-down's gate S falls through VDD/2 (the release)
*   trip_pct    trip_mv as a share of VT ln 8 at the corner's temperature
*   zero_s_v    S with VB = QE = 30 mV (the zero state: must be near VDD, pulling)
*   run_s_v     S with dV = VT ln 8 (the running state: must be near 0 V, released)
* QE is held at the core's running level for the corner, taken from the trim bench's operating
* points.
.param qe_run = {vdd > 1.9 ? 0.44 : (vdd < 1.7 ? 0.77 : 0.64)}
vsup vdd 0 dc {vdd}
vqe qe 0 dc {qe_run}
vdv vb qe dc 0
vvpg vpg 0 dc 1.0
vva va vb dc 0
xs vdd 0 vpg va vb qe pt_start
* VT ln 8 at the simulated temperature, as a node for the control section
bvt vtln8 0 v = 8.617e-5*(temper + 273.15)*ln(8)
.control
set num_threads=1
dc vdv 0 0.1 0.0005
let vtl = v(vtln8)[0]
let half = 0.5*v(vdd)[0]
meas dc trip_v when v(xs.s)=half fall=1
let trip_mv = 1000*trip_v
let trip_pct = 100*trip_v/vtl
meas dc run_s_v find v(xs.s) at=$&vtl
echo "trip_mv = $&trip_mv"
echo "trip_pct = $&trip_pct"
echo "run_s_v = $&run_s_v"
alter vqe dc = 0.03
alter vdv dc = 0
op
let zero_s_v = v(xs.s)
echo "zero_s_v = $&zero_s_v"
.endc
.end
