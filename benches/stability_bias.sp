divshare stability bench, bias tree loops: bias_tree copy with one loop broken, lightest and heaviest loads

* =============================================================================
* stability_bias.sp: one broken loop of a bias_tree copy
* =============================================================================

* benches/stability.tcl writes bias_tree_cut, a copy of bias_tree in which
* the gate driven by one loop is cut, and reads the loop gain as
* -v(probe_CASE) / v(cut_CASE). Each tree biases one column amplifier, one
* column source and one output buffer. The light case holds the amplifier at
* gain 64, so VOREF sees only its decoupling; the heavy case holds it at
* gain 16 and puts the 4 Cu that autozero hangs on VOREF there as a bench
* capacitor, and adds a 1 pF holder on VCM. The amplifier itself is not put
* in autozero here: with the cut bias tree its operating point did not
* converge. A bench-only servo holds OUT at vo through 1 TOhm, its drive
* low-pass filtered so that it sets the DC point alone, and 100 MOhm holds
* the amplifier's reference node. The column source holds its gate in the
* light case, on a bench-only 100 MOhm path to VBP_COL, and samples VBP_COL
* onto its 1 pF hold capacitor in the heavy one.

.param col = 2.3
.param vo  = 0.53
.param vin = 0.7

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
* Light loads
* -----------------------------------------------------------------------------

Iref_light  0 iref_light 10u
Rref_light  iref_light 0 10Meg
xlight iref_light vdd vddh 0 vbn_light vbnc_light vbp_light vbpc_light vbp_col_light vbpc_col_light vbp_buf_light vbpc_buf_light vref_light voref_light vcm_light inj_light cut_light probe_light bias_tree_cut
Vinj_light inj_light 0 dc 0 ac 1

Vcol_light cs_light 0 {col}
Rcol_light cs_light col_light 20k
Xline_light col_light 0 cparasitic c=2p
xsource_light vddh col_light vbpc_col_light vbp_col_light vddh 0 col_source
Rgate_light vbp_col_light xsource_light.vbh 100Meg
xamp_light vdd 0 col_light out_light vref_light voref_light vbp_light vbpc_light vbnc_light vbn_light low high col_amp
Xbus_light out_light 0 cparasitic c=0.2p
Bservo_light servo_light_s 0 V=v(vref_light)+1e5*(v(out_light)-vo)
Rservo_filter_light servo_light_s servo_light 1G
Cservo_filter_light servo_light 0 1
Rservo_light servo_light xamp_light.x 1T
Rheld_light vref_light xamp_light.vrh 100Meg

Vin_light in_s_light 0 {vin}
Rin_light in_s_light in_light 1k
xbuffer_light in_light bout_light vddh 0 vbp_buf_light vbpc_buf_light out_buffer
Xadc_light bout_light 0 cap_cmim w=25.8u l=25.8u

* -----------------------------------------------------------------------------
* Heavy loads
* -----------------------------------------------------------------------------

Iref_heavy  0 iref_heavy 10u
Rref_heavy  iref_heavy 0 10Meg
xheavy iref_heavy vdd vddh 0 vbn_heavy vbnc_heavy vbp_heavy vbpc_heavy vbp_col_heavy vbpc_col_heavy vbp_buf_heavy vbpc_buf_heavy vref_heavy voref_heavy vcm_heavy inj_heavy cut_heavy probe_heavy bias_tree_cut
Vinj_heavy inj_heavy 0 dc 0 ac 1

Vcol_heavy cs_heavy 0 {col}
Rcol_heavy cs_heavy col_heavy 20k
Xline_heavy col_heavy 0 cparasitic c=2p
xsource_heavy vddh col_heavy vbpc_col_heavy vbp_col_heavy 0 vddh col_source
xamp_heavy vdd 0 col_heavy out_heavy vref_heavy voref_heavy vbp_heavy vbpc_heavy vbnc_heavy vbn_heavy low low col_amp
Xbus_heavy out_heavy 0 cparasitic c=0.2p
Bservo_heavy servo_heavy_s 0 V=v(vref_heavy)+1e5*(v(out_heavy)-vo)
Rservo_filter_heavy servo_heavy_s servo_heavy 1G
Cservo_filter_heavy servo_heavy 0 1
Rservo_heavy servo_heavy xamp_heavy.x 1T
Rheld_heavy vref_heavy xamp_heavy.vrh 100Meg
Xvoref_heavy voref_heavy 0 cap_cmim w=10.32u l=10.32u

Vin_heavy in_s_heavy 0 {vin}
Rin_heavy in_s_heavy in_heavy 1k
xbuffer_heavy in_heavy bout_heavy vddh 0 vbp_buf_heavy vbpc_buf_heavy out_buffer
Xadc_heavy bout_heavy 0 cap_cmim w=25.8u l=25.8u
Xhold_heavy vcm_heavy 0 cap_cmim w=25.8u l=25.8u
