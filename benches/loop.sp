Peltrim loop: loop gain of the core's loop broken at VPG (Middlebrook), comparator off and on
* Hand-written deck. The leaf cells wired as in the top cell, except that VPG is split in two:
*   vpga  the error amplifier's output (pt_amp);
*   vpgl  every gate on VPG: the core's mirror and cascode-bias leg (pt_core), the start-up's
*         pull-down drain (pt_start) and the comparator's preamplifier tail (pt_cmp).
* A 0 V series source VINJ (vpgl to vpga) and a 0 A shunt source IINJ (into vpgl) keep the DC
* operating point of the closed loop. Two AC runs, each at the same operating point:
*   voltage injection (VINJ ac 1):  Tv = -v(vpga)/v(vpgl)
*   current injection (IINJ ac 1):  Ti = i(VINJ)/(1 - i(VINJ)), the current into the amplifier's
*                                   output over the current into the loads
*   T = (Tv Ti - 1)/(Tv + Ti + 2)   (Middlebrook's general result; both sides keep their loading,
*                                   which a huge-L / huge-C break takes off the amplifier's output)
* Sign: the path vpgl -> VB, VA -> vpga inverts, so T is positive real at DC for negative feedback;
* the deck checks this from T's phase at the lowest frequency and prints no figure otherwise.
* Figures, printed once for the comparator off (EN low) and once on (EN high, CLK low), same draw
* (alterparam, reset):
*   dc_gain_db   |T| at 0.1 Hz, in dB
*   ugf_hz       frequency where |T| falls through 0 dB
*   pm_deg       180 + phase of T at that frequency, in degrees
*   gm_db        -|T| in dB where the phase of T falls through -180 deg; with no such crossing
*                inside the sweep (to 1 GHz), -|T| at 1 GHz is printed as a bound only when |T| is
*                below -10 dB there, and an echo says so
* TRIM is held at code 32 by kit buffers on VDD; VREF carries its 5 pF gate load, VTST the
* tester-pin model at 0.6008 V.
* Figures (signoff sim signoff/peltrim.toml loop --corner tt / ss_cold / ff_hot --samples 0 (schematic)):
*   comparator off: dc_gain_db 77.5 / 73.0 / 74.0, ugf_hz 435 k / 571 k / 309 k,
*                   pm_deg 71.2 / 78.4 / 67.3, gm_db 17.8 / 13.0 / 22.5
*   comparator on:  dc_gain_db 77.5 / 73.0 / 74.0, ugf_hz 434 k / 571 k / 309 k,
*                   pm_deg 70.8 / 78.0 / 66.9, gm_db 18.1 / 13.2 / 22.9
.param en_on=0 vtst=0.6008
.include $ROOT/benches/include/vref_load.spice
.include $ROOT/benches/include/tester_pin.spice

vsup vdd 0 dc {vdd}
xcore  vdd 0 vpgl va vb qe top pt_core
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
