divshare stability bench, column amplifier: col_amp copy with one loop broken, every switch state and load

* =============================================================================
* stability_amp.sp: one broken loop of a col_amp copy
* =============================================================================

* benches/stability.tcl writes col_amp_cut, a copy of col_amp in which one
* gate is cut from the net that drives it (M2 on the summing node for the
* main loop, the booster's input device on the fold node for a booster), and
* reads the loop gain as -v(probe_STATE) / v(cut_STATE). Every other loop
* stays closed.

.param col = 2.3
.param vo  = 0.53

* -----------------------------------------------------------------------------
* Supplies and static controls
* -----------------------------------------------------------------------------

Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd 1
Vvddh  vddh_s 0 {vddh}
Rvddh  vddh_s vddh 1

Vhigh  high_s 0 {vdd}
Rhigh  high_s high 1k
Vlow   low_s 0 0
Rlow   low_s low 1k

* -----------------------------------------------------------------------------
* Amplifiers, each with its own bias tree: autozero, gain 16 and gain 64,
* with the share bus alone (0.2 pF) or a 1 pF holder and 0.3 pF of bus. In
* the amplify states a bench-only servo holds OUT at vo through 1 TOhm, its
* drive low-pass filtered so that it sets the DC point alone, and 100 MOhm
* holds the reference node, which the open hold switch leaves floating.
* -----------------------------------------------------------------------------

* az, light load
Iref_az_light  0 iref_az_light 10u
Rref_az_light  iref_az_light 0 10Meg
xbias_az_light iref_az_light vdd vddh 0 vbn_az_light vbnc_az_light vbp_az_light vbpc_az_light vbp_col_az_light vbpc_col_az_light vbp_buf_az_light vbpc_buf_az_light vref_az_light voref_az_light vcm_az_light bias_tree
Vcol_az_light cs_az_light 0 {col}
Rcol_az_light cs_az_light col_az_light 20k
Xline_az_light col_az_light 0 cparasitic c=2p
xaz_light vdd 0 col_az_light out_az_light vref_az_light voref_az_light vbp_az_light vbpc_az_light vbnc_az_light vbn_az_light high low inj_az_light cut_az_light probe_az_light col_amp_cut
Vinj_az_light inj_az_light 0 dc 0 ac 1
Xbus_az_light out_az_light 0 cparasitic c=0.2p

* az, heavy load
Iref_az_heavy  0 iref_az_heavy 10u
Rref_az_heavy  iref_az_heavy 0 10Meg
xbias_az_heavy iref_az_heavy vdd vddh 0 vbn_az_heavy vbnc_az_heavy vbp_az_heavy vbpc_az_heavy vbp_col_az_heavy vbpc_col_az_heavy vbp_buf_az_heavy vbpc_buf_az_heavy vref_az_heavy voref_az_heavy vcm_az_heavy bias_tree
Vcol_az_heavy cs_az_heavy 0 {col}
Rcol_az_heavy cs_az_heavy col_az_heavy 20k
Xline_az_heavy col_az_heavy 0 cparasitic c=2p
xaz_heavy vdd 0 col_az_heavy out_az_heavy vref_az_heavy voref_az_heavy vbp_az_heavy vbpc_az_heavy vbnc_az_heavy vbn_az_heavy high low inj_az_heavy cut_az_heavy probe_az_heavy col_amp_cut
Vinj_az_heavy inj_az_heavy 0 dc 0 ac 1
Xhold_az_heavy out_az_heavy 0 cap_cmim w=25.8u l=25.8u
Xbus_az_heavy out_az_heavy 0 cparasitic c=0.3p

* g16, light load
Iref_g16_light  0 iref_g16_light 10u
Rref_g16_light  iref_g16_light 0 10Meg
xbias_g16_light iref_g16_light vdd vddh 0 vbn_g16_light vbnc_g16_light vbp_g16_light vbpc_g16_light vbp_col_g16_light vbpc_col_g16_light vbp_buf_g16_light vbpc_buf_g16_light vref_g16_light voref_g16_light vcm_g16_light bias_tree
Vcol_g16_light cs_g16_light 0 {col}
Rcol_g16_light cs_g16_light col_g16_light 20k
Xline_g16_light col_g16_light 0 cparasitic c=2p
xg16_light vdd 0 col_g16_light out_g16_light vref_g16_light voref_g16_light vbp_g16_light vbpc_g16_light vbnc_g16_light vbn_g16_light low low inj_g16_light cut_g16_light probe_g16_light col_amp_cut
Vinj_g16_light inj_g16_light 0 dc 0 ac 1
Xbus_g16_light out_g16_light 0 cparasitic c=0.2p
Bservo_g16_light servo_g16_light_s 0 V=v(vref_g16_light)+1e5*(v(out_g16_light)-vo)
Rservo_filter_g16_light servo_g16_light_s servo_g16_light 1G
Cservo_filter_g16_light servo_g16_light 0 1
Rservo_g16_light servo_g16_light xg16_light.x 1T
Rheld_g16_light vref_g16_light xg16_light.vrh 100Meg

* g16, heavy load
Iref_g16_heavy  0 iref_g16_heavy 10u
Rref_g16_heavy  iref_g16_heavy 0 10Meg
xbias_g16_heavy iref_g16_heavy vdd vddh 0 vbn_g16_heavy vbnc_g16_heavy vbp_g16_heavy vbpc_g16_heavy vbp_col_g16_heavy vbpc_col_g16_heavy vbp_buf_g16_heavy vbpc_buf_g16_heavy vref_g16_heavy voref_g16_heavy vcm_g16_heavy bias_tree
Vcol_g16_heavy cs_g16_heavy 0 {col}
Rcol_g16_heavy cs_g16_heavy col_g16_heavy 20k
Xline_g16_heavy col_g16_heavy 0 cparasitic c=2p
xg16_heavy vdd 0 col_g16_heavy out_g16_heavy vref_g16_heavy voref_g16_heavy vbp_g16_heavy vbpc_g16_heavy vbnc_g16_heavy vbn_g16_heavy low low inj_g16_heavy cut_g16_heavy probe_g16_heavy col_amp_cut
Vinj_g16_heavy inj_g16_heavy 0 dc 0 ac 1
Xhold_g16_heavy out_g16_heavy 0 cap_cmim w=25.8u l=25.8u
Xbus_g16_heavy out_g16_heavy 0 cparasitic c=0.3p
Bservo_g16_heavy servo_g16_heavy_s 0 V=v(vref_g16_heavy)+1e5*(v(out_g16_heavy)-vo)
Rservo_filter_g16_heavy servo_g16_heavy_s servo_g16_heavy 1G
Cservo_filter_g16_heavy servo_g16_heavy 0 1
Rservo_g16_heavy servo_g16_heavy xg16_heavy.x 1T
Rheld_g16_heavy vref_g16_heavy xg16_heavy.vrh 100Meg

* g64, light load
Iref_g64_light  0 iref_g64_light 10u
Rref_g64_light  iref_g64_light 0 10Meg
xbias_g64_light iref_g64_light vdd vddh 0 vbn_g64_light vbnc_g64_light vbp_g64_light vbpc_g64_light vbp_col_g64_light vbpc_col_g64_light vbp_buf_g64_light vbpc_buf_g64_light vref_g64_light voref_g64_light vcm_g64_light bias_tree
Vcol_g64_light cs_g64_light 0 {col}
Rcol_g64_light cs_g64_light col_g64_light 20k
Xline_g64_light col_g64_light 0 cparasitic c=2p
xg64_light vdd 0 col_g64_light out_g64_light vref_g64_light voref_g64_light vbp_g64_light vbpc_g64_light vbnc_g64_light vbn_g64_light low high inj_g64_light cut_g64_light probe_g64_light col_amp_cut
Vinj_g64_light inj_g64_light 0 dc 0 ac 1
Xbus_g64_light out_g64_light 0 cparasitic c=0.2p
Bservo_g64_light servo_g64_light_s 0 V=v(vref_g64_light)+1e5*(v(out_g64_light)-vo)
Rservo_filter_g64_light servo_g64_light_s servo_g64_light 1G
Cservo_filter_g64_light servo_g64_light 0 1
Rservo_g64_light servo_g64_light xg64_light.x 1T
Rheld_g64_light vref_g64_light xg64_light.vrh 100Meg

* g64, heavy load
Iref_g64_heavy  0 iref_g64_heavy 10u
Rref_g64_heavy  iref_g64_heavy 0 10Meg
xbias_g64_heavy iref_g64_heavy vdd vddh 0 vbn_g64_heavy vbnc_g64_heavy vbp_g64_heavy vbpc_g64_heavy vbp_col_g64_heavy vbpc_col_g64_heavy vbp_buf_g64_heavy vbpc_buf_g64_heavy vref_g64_heavy voref_g64_heavy vcm_g64_heavy bias_tree
Vcol_g64_heavy cs_g64_heavy 0 {col}
Rcol_g64_heavy cs_g64_heavy col_g64_heavy 20k
Xline_g64_heavy col_g64_heavy 0 cparasitic c=2p
xg64_heavy vdd 0 col_g64_heavy out_g64_heavy vref_g64_heavy voref_g64_heavy vbp_g64_heavy vbpc_g64_heavy vbnc_g64_heavy vbn_g64_heavy low high inj_g64_heavy cut_g64_heavy probe_g64_heavy col_amp_cut
Vinj_g64_heavy inj_g64_heavy 0 dc 0 ac 1
Xhold_g64_heavy out_g64_heavy 0 cap_cmim w=25.8u l=25.8u
Xbus_g64_heavy out_g64_heavy 0 cparasitic c=0.3p
Bservo_g64_heavy servo_g64_heavy_s 0 V=v(vref_g64_heavy)+1e5*(v(out_g64_heavy)-vo)
Rservo_filter_g64_heavy servo_g64_heavy_s servo_g64_heavy 1G
Cservo_filter_g64_heavy servo_g64_heavy 0 1
Rservo_g64_heavy servo_g64_heavy xg64_heavy.x 1T
Rheld_g64_heavy vref_g64_heavy xg64_heavy.vrh 100Meg

* -----------------------------------------------------------------------------
* Starting point of the operating point
* -----------------------------------------------------------------------------

* With the 66/0.44 um input pair the servo's 1 TOhm path carries tens of pA
* of gate current, and at ff_cold the gain-64 heavy case found no operating
* point from scratch; it converges from the servo's target.
.nodeset v(out_az_light)=0.35 v(xaz_light.x)=0.35
.nodeset v(out_az_heavy)=0.35 v(xaz_heavy.x)=0.35
.nodeset v(out_g16_light)={vo} v(xg16_light.x)=0.35 v(xg16_light.vrh)=0.35
.nodeset v(out_g16_heavy)={vo} v(xg16_heavy.x)=0.35 v(xg16_heavy.vrh)=0.35
.nodeset v(out_g64_light)={vo} v(xg64_light.x)=0.35 v(xg64_light.vrh)=0.35
.nodeset v(out_g64_heavy)={vo} v(xg64_heavy.x)=0.35 v(xg64_heavy.vrh)=0.35
