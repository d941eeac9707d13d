Peltrim loop: loop gain of the core's loop broken at VPG (Middlebrook), comparator off and on
* Printed once with the comparator off (EN low) and once on (EN high, CLK low), same draw:
*   dc_gain_db   |T| at 0.1 Hz, in dB
*   ugf_hz       frequency where |T| falls through 0 dB
*   pm_deg       180 + phase of T at that frequency, in degrees
*   gm_db        -|T| in dB where the phase of T falls through -180 deg; with no such crossing
*                up to 1 GHz, -|T| at 1 GHz as a bound, only when |T| is below -10 dB there
* VPG is split into vpga (the amplifier's output) and vpgl (every gate on VPG). Voltage and current
* injection at the break combine as T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook), so both sides
* keep their loading, which a huge-L, huge-C break would take off the amplifier's output.
* T is positive real at DC for negative feedback. The deck checks its phase at the lowest
* frequency and prints no figure otherwise.
.param en_on=0 vtst=0.6008
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice
vforce tp_f 0 dc {vtst}
xpin tp_f vtst tester_pin
.include $ROOT/benches/include/tc_held.spice

vsup vdd 0 dc {vdd}
xcore  vdd 0 vpgl va vb qe top tc5 tc4 tc3 tc2 tc1 tc0 pt_core
xamp   vdd 0 vb va vpga pt_amp
xstart vdd 0 vpgl va vb qe pt_start
xtrim  vdd 0 top vref trim5 trim4 trim3 trim2 trim1 trim0 pt_trim
xcmp   vdd 0 vpgl vref vtst cmp_clk cmp_en cmp_out pt_cmp
* the break: series voltage probe and shunt current probe at VPG
vinj vpgl vpga dc 0 ac 1
iinj 0 vpgl dc 0 ac 0

* trim code 32 and the comparator's EN and CLK through kit buffers on VDD, as from the logic
vt5 at5 0 dc {vdd}
vt0 at0 0 dc 0
xb5 at5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xb4 at0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 at0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 at0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 at0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 at0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
ven aen 0 dc {en_on*vdd}
xben aen 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbclk at0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
* the logic input on CMP_OUT and its wire
cout cmp_out 0 10f

* the running state, roughly (VA = VB ~ VBE, QE ~ VBE - 55 mV, VPG ~ VDD - 0.6 V, pull-down off):
* only a start for the operating-point search, which the deck then checks
.nodeset v(va)=0.7 v(vb)=0.7 v(qe)=0.645 v(vpgl)={vdd-0.6} v(vpga)={vdd-0.6}
+ v(top)=0.65 v(vref)=0.6 v(xstart.s)=0

.control
set num_threads=1
foreach en 0 1
  alterparam en_on = $en
  reset
  if $en = 0
    echo "loop: comparator off (EN low)"
  else
    echo "loop: comparator on (EN high, CLK low)"
  end
  * ---- operating point: the running state, or no figure
  op
  let vptat = v(vb) - v(qe)
  let vgate = v(vdd) - v(vpgl)
  echo "loop_op: va $&v(va) vb $&v(vb) vptat $&vptat vsg_mirror $&vgate vref $&v(vref) pd_gate $&v(xstart.s) en $&v(cmp_en)"
  let run_ok = (v(va) gt 0.4) & (v(va) lt 0.95) & (vptat gt 0.03) & (v(vref) gt 0.5) & (v(vref) lt 0.7) & (v(xstart.s) lt 0.2)
  if run_ok = 0
    echo "loop: ERROR the operating point is not the running state; no figure"
  else
    * ---- voltage injection
    alter vinj acmag = 1
    alter iinj acmag = 0
    save v(vpga) v(vpgl) i(vinj)
    ac dec 20 0.1 1g
    let tv = -v(vpga)/v(vpgl)
    set pv = $curplot
    * ---- current injection
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 0.1 1g
    let ti = i(vinj)/(1 - i(vinj))
    let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let npt = length(tdb)
    let dc_gain_db = tdb[0]
    let ph_dc = tph[0]
    let db_end = tdb[npt - 1]
    echo "loop: T at 0.1 Hz: $&dc_gain_db dB, $&ph_dc deg"
    * a measure runs only where its crossing exists (T starts above 0 dB at ~0 deg, so a minimum
    * below 0 dB or -180 deg means a falling crossing); -1 marks no crossing. The m_ names are
    * the measures' own printouts, not figures.
    let db_min = vecmin(tdb)
    let ph_min = vecmin(tph)
    let m_ugf = -1
    let m_phu = 0
    let m_f180 = -1
    let m_g180 = 0
    if (dc_gain_db gt 0) & (db_min lt 0)
      meas ac m_ugf when tdb=0 fall=1
      meas ac m_phu find tph when tdb=0 fall=1
    end
    if (abs(ph_dc) lt 20) & (ph_min lt -180)
      meas ac m_f180 when tph=-180 fall=1
      meas ac m_g180 find tdb when tph=-180 fall=1
    end
    if abs(ph_dc) gt 20
      echo "loop: ERROR the phase of T at 0.1 Hz is not ~0 deg (sign convention or break wrong); no figure"
    else
      if dc_gain_db lt 0
        echo "loop: ERROR the loop gain is below 0 dB at 0.1 Hz; no figure"
      else
        if m_ugf lt 0
          echo "loop: ERROR the loop gain never crosses 0 dB inside the sweep; no figure"
        else
          let ugf_hz = m_ugf
          let pm_deg = 180 + m_phu
          echo "dc_gain_db = $&dc_gain_db"
          echo "ugf_hz = $&ugf_hz"
          echo "pm_deg = $&pm_deg"
          if m_f180 gt 0
            let gm_db = -m_g180
            echo "loop: phase crosses -180 deg at $&m_f180 Hz"
            echo "gm_db = $&gm_db"
          else
            echo "loop: the phase of T does not reach -180 deg up to 1 GHz; |T| there is $&db_end dB"
            if db_end lt -10
              * a bound only: the gain margin is at least this
              let gm_db = -db_end
              echo "loop: gm_db below is a bound (-|T| at 1 GHz), the true margin is larger"
              echo "gm_db = $&gm_db"
            else
              echo "loop: ERROR no -180 deg crossing and |T| at 1 GHz is not below -10 dB; no gm_db"
            end
          end
        end
      end
    end
  end
end
.endc
.end
