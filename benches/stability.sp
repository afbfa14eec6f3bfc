divshare stability bench, main loop: column amplifier in every switch state, lightest and heaviest load

* =============================================================================
* stability.sp: column amplifier main loop, broken at VREF
* =============================================================================

* A bench source in series with each amplifier's VREF pin (Vinj_STATE) drives
* the non-inverting gate. benches/stability.tcl reads the loop gain as the
* return at the summing node over the difference that the OTA amplifies, and
* writes the analysis.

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
* floating summing node. Its drive passes a 1 GOhm, 1 F low-pass so that it
* sets the DC point alone: unfiltered, its 0.1 uS outweighed the gain-64 Cf
* up to about 400 kHz and took 13 deg off the heavy gain-64 margin.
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
Bservo_g16_light servo_g16_light_s 0 V=v(vref)+1e5*(v(outg16_light)-vo)
Rservo_filter_g16_light servo_g16_light_s servo_g16_light 1G
Cservo_filter_g16_light servo_g16_light 0 1
Rservo_g16_light servo_g16_light xg16_light.x 1T

* g16, heavy load
Vcol_g16_heavy cs_g16_heavy 0 {col}
Rcol_g16_heavy cs_g16_heavy col_g16_heavy 20k
Xline_g16_heavy col_g16_heavy 0 cparasitic c=2p
Vinj_g16_heavy ref_g16_heavy vref dc 0 ac 1
xg16_heavy vdd 0 col_g16_heavy outg16_heavy ref_g16_heavy voref vbp vbpc vbnc vbn low low col_amp
Xholdg16_heavy outg16_heavy 0 cap_cmim w=25.8u l=25.8u
Xbusg16_heavy outg16_heavy 0 cparasitic c=0.3p
Bservo_g16_heavy servo_g16_heavy_s 0 V=v(vref)+1e5*(v(outg16_heavy)-vo)
Rservo_filter_g16_heavy servo_g16_heavy_s servo_g16_heavy 1G
Cservo_filter_g16_heavy servo_g16_heavy 0 1
Rservo_g16_heavy servo_g16_heavy xg16_heavy.x 1T

* g64, light load
Vcol_g64_light cs_g64_light 0 {col}
Rcol_g64_light cs_g64_light col_g64_light 20k
Xline_g64_light col_g64_light 0 cparasitic c=2p
Vinj_g64_light ref_g64_light vref dc 0 ac 1
xg64_light vdd 0 col_g64_light outg64_light ref_g64_light voref vbp vbpc vbnc vbn low high col_amp
Xbusg64_light outg64_light 0 cparasitic c=0.2p
Bservo_g64_light servo_g64_light_s 0 V=v(vref)+1e5*(v(outg64_light)-vo)
Rservo_filter_g64_light servo_g64_light_s servo_g64_light 1G
Cservo_filter_g64_light servo_g64_light 0 1
Rservo_g64_light servo_g64_light xg64_light.x 1T

* g64, heavy load
Vcol_g64_heavy cs_g64_heavy 0 {col}
Rcol_g64_heavy cs_g64_heavy col_g64_heavy 20k
Xline_g64_heavy col_g64_heavy 0 cparasitic c=2p
Vinj_g64_heavy ref_g64_heavy vref dc 0 ac 1
xg64_heavy vdd 0 col_g64_heavy outg64_heavy ref_g64_heavy voref vbp vbpc vbnc vbn low high col_amp
Xholdg64_heavy outg64_heavy 0 cap_cmim w=25.8u l=25.8u
Xbusg64_heavy outg64_heavy 0 cparasitic c=0.3p
Bservo_g64_heavy servo_g64_heavy_s 0 V=v(vref)+1e5*(v(outg64_heavy)-vo)
Rservo_filter_g64_heavy servo_g64_heavy_s servo_g64_heavy 1G
Cservo_filter_g64_heavy servo_g64_heavy 0 1
Rservo_g64_heavy servo_g64_heavy xg64_heavy.x 1T
