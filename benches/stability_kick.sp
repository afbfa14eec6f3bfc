divshare stability bench, reference kicks: VOREF and VCM after a 1 pF kick in each direction

* =============================================================================
* stability_kick.sp: VOREF and VCM followers against a 1 pF kick
* =============================================================================

* The bottom plate of a 1 pF holder on the reference steps by kick with a
* 1 ns edge through 50 Ohm, up at tkick_rise and back down at tkick_fall,
* which moves 0.3 pC in each direction. benches/stability.tcl sets the times
* and reads each reference 200 ns after each edge.

.param col  = 2.3
.param kick = 0.3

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

Vkick  kick_s 0 PWL(0 0 {tkick_rise} 0 {tkick_rise+1n} {kick} {tkick_fall} {kick} {tkick_fall+1n} 0)
Rkick  kick_s kick 50

* -----------------------------------------------------------------------------
* VOREF: its tree biases an amplifier in autozero, when VOREF sets the Cf plate
* -----------------------------------------------------------------------------

Iref_o  0 iref_o 10u
Rref_o  iref_o 0 10Meg
xbias_o iref_o vdd vddh 0 vbn_o vbnc_o vbp_o vbpc_o vbp_col_o vbpc_col_o vbp_buf_o vbpc_buf_o vref_o voref vcm_o bias_tree
Vcol_o  cs_o 0 {col}
Rcol_o  cs_o col_o 20k
Xline_o col_o 0 cparasitic c=2p
xamp_o  vdd 0 col_o out_o vref_o voref vbp_o vbpc_o vbnc_o vbn_o high low col_amp
Xbus_o  out_o 0 cparasitic c=0.2p
Xkick_o voref kick cap_cmim w=25.8u l=25.8u

* -----------------------------------------------------------------------------
* VCM: the kick stands in for a holder of the CMS network
* -----------------------------------------------------------------------------

Iref_c  0 iref_c 10u
Rref_c  iref_c 0 10Meg
xbias_c iref_c vdd vddh 0 vbn_c vbnc_c vbp_c vbpc_c vbp_col_c vbpc_col_c vbp_buf_c vbpc_buf_c vref_c voref_c vcm bias_tree
Xkick_c vcm kick cap_cmim w=25.8u l=25.8u
