divshare stability bench, output clamp: out_clamp copy with its loop broken, holding the amplifier output at gain 64

* =============================================================================
* stability_clamp.sp: broken loop of an out_clamp copy
* =============================================================================

* benches/stability.tcl writes out_clamp_cut, a copy of out_clamp in which
* the follower's gate is cut from OUT, and reads the loop gain as
* -v(probe_LOAD) / v(cut_LOAD). The amplifier's own loop through Cf stays
* closed.
*
* In the clamp bench an 8 mV fall of the column leaves the summing node
* about 3.8 mV under the held reference at tt while the clamp holds OUT. A
* bench-only source sets that offset through 1 TOhm, low-pass filtered so
* that it fixes the DC point alone, and 100 MOhm holds the reference node.

.param col       = 2.3
.param overdrive = 3.8m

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
* Amplifier at gain 64 and clamp, each with its own bias tree: share bus
* alone (0.05 pF) or a 1 pF holder and 0.3 pF of bus
* -----------------------------------------------------------------------------

* light load
Iref_light  0 iref_light 10u
Rref_light  iref_light 0 10Meg
xbias_light iref_light vdd vddh 0 vbn_light vbnc_light vbp_light vbpc_light vbp_col_light vbpc_col_light vbp_buf_light vbpc_buf_light vref_light voref_light vcm_light bias_tree
Vcol_light  cs_light 0 {col}
Rcol_light  cs_light col_light 20k
Xline_light col_light 0 cparasitic c=2p
xamp_light  vdd 0 col_light out_light vref_light voref_light vbp_light vbpc_light vbnc_light vbn_light low high col_amp
xclamp_light out_light vcm_light vbn_light high vdd 0 inj_light cut_light probe_light out_clamp_cut
Vinj_light  inj_light 0 dc 0 ac 1
Xbus_light  out_light 0 cparasitic c=0.05p
Bover_light over_light_s 0 V=v(xamp_light.vrh)-overdrive+1e5*(v(xamp_light.vrh)-overdrive-v(xamp_light.x))
Rover_filter_light over_light_s over_light 1G
Cover_filter_light over_light 0 1
Rover_light over_light xamp_light.x 1T
Rheld_light vref_light xamp_light.vrh 100Meg

* heavy load
Iref_heavy  0 iref_heavy 10u
Rref_heavy  iref_heavy 0 10Meg
xbias_heavy iref_heavy vdd vddh 0 vbn_heavy vbnc_heavy vbp_heavy vbpc_heavy vbp_col_heavy vbpc_col_heavy vbp_buf_heavy vbpc_buf_heavy vref_heavy voref_heavy vcm_heavy bias_tree
Vcol_heavy  cs_heavy 0 {col}
Rcol_heavy  cs_heavy col_heavy 20k
Xline_heavy col_heavy 0 cparasitic c=2p
xamp_heavy  vdd 0 col_heavy out_heavy vref_heavy voref_heavy vbp_heavy vbpc_heavy vbnc_heavy vbn_heavy low high col_amp
xclamp_heavy out_heavy vcm_heavy vbn_heavy high vdd 0 inj_heavy cut_heavy probe_heavy out_clamp_cut
Vinj_heavy  inj_heavy 0 dc 0 ac 1
Xhold_heavy out_heavy 0 cap_cmim w=25.8u l=25.8u
Xbus_heavy  out_heavy 0 cparasitic c=0.3p
Bover_heavy over_heavy_s 0 V=v(xamp_heavy.vrh)-overdrive+1e5*(v(xamp_heavy.vrh)-overdrive-v(xamp_heavy.x))
Rover_filter_heavy over_heavy_s over_heavy 1G
Cover_filter_heavy over_heavy 0 1
Rover_heavy over_heavy xamp_heavy.x 1T
Rheld_heavy vref_heavy xamp_heavy.vrh 100Meg
