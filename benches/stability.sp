divshare stability bench: loop gain of the column amplifier in every switch state, lightest and heaviest load

* =============================================================================
* stability.sp: column amplifier loop gain and phase margin
* =============================================================================

* The loop is broken at the OTA's differential input: a bench source in series
* with each amplifier's VREF pin drives the non-inverting gate, and the loop
* gain is v(X) / (v(VREF pin) - v(X)), the return at the summing node over the
* difference that the OTA amplifies. The summing node is inside the cell, so
* it is reached by its hierarchical name.

.param col = 2.3
.param vo  = 0.53

* -----------------------------------------------------------------------------
* Supplies, bias and static controls
* -----------------------------------------------------------------------------

Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd 1
Vvddh  vddh_s 0 {vddh}
Rvddh  vddh_s vddh 1

Iref   0 iref 10u
Rref   iref 0 10Meg
xbias  iref vdd vddh 0 vbn vbnc vbp vbpc vbp_col vbpc_col vbp_buf vbpc_buf vref voref vcm bias_tree

Vhigh  high_s 0 {vdd}
Rhigh  high_s high 1k
Vlow   low_s 0 0
Rlow   low_s low 1k

* -----------------------------------------------------------------------------
* Amplifiers: autozero at unity feedback, gain 16 and gain 64, each with the
* share bus alone (0.2 pF) and with a 1 pF holder and 0.3 pF of bus. In the
* amplify states a bench-only servo holds OUT at vo through 1 TOhm into the
* floating summing node; it is open above a few hertz.
* -----------------------------------------------------------------------------

* az, light load
Vcol_az_light cs_az_light 0 {col}
Rcol_az_light cs_az_light col_az_light 20k
Xline_az_light col_az_light 0 cparasitic c=2p
Vinj_az_light ref_az_light vref dc 0 ac 1
xaz_light vdd 0 col_az_light outaz_light ref_az_light voref vbp vbpc vbnc vbn high low col_amp
Xbusaz_light outaz_light 0 cparasitic c=0.2p

* az, heavy load
Vcol_az_heavy cs_az_heavy 0 {col}
Rcol_az_heavy cs_az_heavy col_az_heavy 20k
Xline_az_heavy col_az_heavy 0 cparasitic c=2p
Vinj_az_heavy ref_az_heavy vref dc 0 ac 1
xaz_heavy vdd 0 col_az_heavy outaz_heavy ref_az_heavy voref vbp vbpc vbnc vbn high low col_amp
Xholdaz_heavy outaz_heavy 0 cap_cmim w=25.8u l=25.8u
Xbusaz_heavy outaz_heavy 0 cparasitic c=0.3p

* g16, light load
Vcol_g16_light cs_g16_light 0 {col}
Rcol_g16_light cs_g16_light col_g16_light 20k
Xline_g16_light col_g16_light 0 cparasitic c=2p
Vinj_g16_light ref_g16_light vref dc 0 ac 1
xg16_light vdd 0 col_g16_light outg16_light ref_g16_light voref vbp vbpc vbnc vbn low low col_amp
Xbusg16_light outg16_light 0 cparasitic c=0.2p
Bservo_g16_light servo_g16_light 0 V=v(vref)+1e5*(v(outg16_light)-vo)
Rservo_g16_light servo_g16_light xg16_light.x 1T

* g16, heavy load
Vcol_g16_heavy cs_g16_heavy 0 {col}
Rcol_g16_heavy cs_g16_heavy col_g16_heavy 20k
Xline_g16_heavy col_g16_heavy 0 cparasitic c=2p
Vinj_g16_heavy ref_g16_heavy vref dc 0 ac 1
xg16_heavy vdd 0 col_g16_heavy outg16_heavy ref_g16_heavy voref vbp vbpc vbnc vbn low low col_amp
Xholdg16_heavy outg16_heavy 0 cap_cmim w=25.8u l=25.8u
Xbusg16_heavy outg16_heavy 0 cparasitic c=0.3p
Bservo_g16_heavy servo_g16_heavy 0 V=v(vref)+1e5*(v(outg16_heavy)-vo)
Rservo_g16_heavy servo_g16_heavy xg16_heavy.x 1T

* g64, light load
Vcol_g64_light cs_g64_light 0 {col}
Rcol_g64_light cs_g64_light col_g64_light 20k
Xline_g64_light col_g64_light 0 cparasitic c=2p
Vinj_g64_light ref_g64_light vref dc 0 ac 1
xg64_light vdd 0 col_g64_light outg64_light ref_g64_light voref vbp vbpc vbnc vbn low high col_amp
Xbusg64_light outg64_light 0 cparasitic c=0.2p
Bservo_g64_light servo_g64_light 0 V=v(vref)+1e5*(v(outg64_light)-vo)
Rservo_g64_light servo_g64_light xg64_light.x 1T

* g64, heavy load
Vcol_g64_heavy cs_g64_heavy 0 {col}
Rcol_g64_heavy cs_g64_heavy col_g64_heavy 20k
Xline_g64_heavy col_g64_heavy 0 cparasitic c=2p
Vinj_g64_heavy ref_g64_heavy vref dc 0 ac 1
xg64_heavy vdd 0 col_g64_heavy outg64_heavy ref_g64_heavy voref vbp vbpc vbnc vbn low high col_amp
Xholdg64_heavy outg64_heavy 0 cap_cmim w=25.8u l=25.8u
Xbusg64_heavy outg64_heavy 0 cparasitic c=0.3p
Bservo_g64_heavy servo_g64_heavy 0 V=v(vref)+1e5*(v(outg64_heavy)-vo)
Rservo_g64_heavy servo_g64_heavy xg64_heavy.x 1T

.save v(xaz_light.x) v(ref_az_light) v(xaz_heavy.x) v(ref_az_heavy) v(xg16_light.x) v(ref_g16_light) v(xg16_heavy.x) v(ref_g16_heavy) v(xg64_light.x) v(ref_g64_light) v(xg64_heavy.x) v(ref_g64_heavy)

.control
set num_threads=1
ac dec 40 100 2g

let t_az_light = v(xaz_light.x) / (v(ref_az_light) - v(xaz_light.x))
let mag_az_light = db(t_az_light)
let ph_az_light = 180 / pi * cph(t_az_light)
meas ac fc_az_light when mag_az_light = 0
meas ac phc_az_light find ph_az_light when mag_az_light = 0
let pm_az_light = 180 + phc_az_light
let t_az_heavy = v(xaz_heavy.x) / (v(ref_az_heavy) - v(xaz_heavy.x))
let mag_az_heavy = db(t_az_heavy)
let ph_az_heavy = 180 / pi * cph(t_az_heavy)
meas ac fc_az_heavy when mag_az_heavy = 0
meas ac phc_az_heavy find ph_az_heavy when mag_az_heavy = 0
let pm_az_heavy = 180 + phc_az_heavy
let t_g16_light = v(xg16_light.x) / (v(ref_g16_light) - v(xg16_light.x))
let mag_g16_light = db(t_g16_light)
let ph_g16_light = 180 / pi * cph(t_g16_light)
meas ac fc_g16_light when mag_g16_light = 0
meas ac phc_g16_light find ph_g16_light when mag_g16_light = 0
let pm_g16_light = 180 + phc_g16_light
let t_g16_heavy = v(xg16_heavy.x) / (v(ref_g16_heavy) - v(xg16_heavy.x))
let mag_g16_heavy = db(t_g16_heavy)
let ph_g16_heavy = 180 / pi * cph(t_g16_heavy)
meas ac fc_g16_heavy when mag_g16_heavy = 0
meas ac phc_g16_heavy find ph_g16_heavy when mag_g16_heavy = 0
let pm_g16_heavy = 180 + phc_g16_heavy
let t_g64_light = v(xg64_light.x) / (v(ref_g64_light) - v(xg64_light.x))
let mag_g64_light = db(t_g64_light)
let ph_g64_light = 180 / pi * cph(t_g64_light)
meas ac fc_g64_light when mag_g64_light = 0
meas ac phc_g64_light find ph_g64_light when mag_g64_light = 0
let pm_g64_light = 180 + phc_g64_light
let t_g64_heavy = v(xg64_heavy.x) / (v(ref_g64_heavy) - v(xg64_heavy.x))
let mag_g64_heavy = db(t_g64_heavy)
let ph_g64_heavy = 180 / pi * cph(t_g64_heavy)
meas ac fc_g64_heavy when mag_g64_heavy = 0
meas ac phc_g64_heavy find ph_g64_heavy when mag_g64_heavy = 0
let pm_g64_heavy = 180 + phc_g64_heavy

let worst = pm_az_light
if pm_az_heavy < worst
  let worst = pm_az_heavy
end
if pm_g16_light < worst
  let worst = pm_g16_light
end
if pm_g16_heavy < worst
  let worst = pm_g16_heavy
end
if pm_g64_light < worst
  let worst = pm_g64_light
end
if pm_g64_heavy < worst
  let worst = pm_g64_heavy
end
echo "pm_az_light_deg = $&pm_az_light"
echo "pm_az_heavy_deg = $&pm_az_heavy"
echo "pm_g16_light_deg = $&pm_g16_light"
echo "pm_g16_heavy_deg = $&pm_g16_heavy"
echo "pm_g64_light_deg = $&pm_g64_light"
echo "pm_g64_heavy_deg = $&pm_g64_heavy"
let fcm_az_light = fc_az_light / 1e6
echo "crossover_az_light_mhz = $&fcm_az_light"
let fcm_az_heavy = fc_az_heavy / 1e6
echo "crossover_az_heavy_mhz = $&fcm_az_heavy"
let fcm_g16_light = fc_g16_light / 1e6
echo "crossover_g16_light_mhz = $&fcm_g16_light"
let fcm_g16_heavy = fc_g16_heavy / 1e6
echo "crossover_g16_heavy_mhz = $&fcm_g16_heavy"
let fcm_g64_light = fc_g64_light / 1e6
echo "crossover_g64_light_mhz = $&fcm_g64_light"
let fcm_g64_heavy = fc_g64_heavy / 1e6
echo "crossover_g64_heavy_mhz = $&fcm_g64_heavy"
echo "phase_margin_deg = $&worst"
.endc

.end
