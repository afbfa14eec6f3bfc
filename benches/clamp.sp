divshare clamp bench: output clamp on the column amplifier, overflow ramp and normal output, lightest and heaviest load

* =============================================================================
* clamp.sp: output clamp level, ringing and release at gain 64
* =============================================================================

* An 8 mV fall of the column while the clamp is on would lift the output by
* 0.5 V, far past the clamp level. A 1 mV fall keeps it below the level, so
* that amplifier is compared with a twin whose clamp is never enabled.

.param drop_over   = 8m
.param drop_normal = 1m

* -----------------------------------------------------------------------------
* Supplies, bias and controls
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
Vaz    az_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Raz    az_s az 50
Vclamp clamp_s 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
Rclamp clamp_s clamp 50
Rnever never 0 50

* -----------------------------------------------------------------------------
* Columns through the 2 pF line
* -----------------------------------------------------------------------------

Vover   over_s 0 pwl(0 2.3 3u 2.3 4u {2.3 - drop_over})
Rover   over_s col_over 50
Xlover  col_over 0 cparasitic c=2p
Vnorm   norm_s 0 pwl(0 2.3 3u 2.3 4u {2.3 - drop_normal})
Rnorm   norm_s col_norm 50
Xlnorm  col_norm 0 cparasitic c=2p

* -----------------------------------------------------------------------------
* Amplifiers and clamps: share bus alone (0.05 pF) or a 1 pF holder and
* 0.3 pF of bus
* -----------------------------------------------------------------------------

xamp_light vdd 0 col_over out_light vref voref vbp vbpc vbnc vbn az high col_amp
xclamp_light out_light vcm vbn clamp vdd 0 out_clamp
Xbus_light out_light 0 cparasitic c=0.05p

xamp_heavy vdd 0 col_over out_heavy vref voref vbp vbpc vbnc vbn az high col_amp
xclamp_heavy out_heavy vcm vbn clamp vdd 0 out_clamp
Xhold_heavy out_heavy 0 cap_cmim w=25.8u l=25.8u
Xbus_heavy out_heavy 0 cparasitic c=0.3p

xamp_on vdd 0 col_norm out_on vref voref vbp vbpc vbnc vbn az high col_amp
xclamp_on out_on vcm vbn clamp vdd 0 out_clamp
Xhold_on out_on 0 cap_cmim w=25.8u l=25.8u

xamp_off vdd 0 col_norm out_off vref voref vbp vbpc vbnc vbn az high col_amp
xclamp_off out_off vcm vbn never vdd 0 out_clamp
Xhold_off out_off 0 cap_cmim w=25.8u l=25.8u

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------

.save v(out_light) v(out_heavy) v(out_on) v(out_off) v(voref)

.control
set num_threads=1
tran 0.5n 6.5u

* clamp level over VOREF, and the ringing left in the last 0.6 us of the
* clamp, which a steady loop keeps to the simulator's noise
meas tran voref_level find v(voref) at=4.9u
foreach load light heavy
  meas tran level_$load find v(out_$load) at=4.9u
  meas tran high_$load max v(out_$load) from=4.3u to=4.95u
  meas tran low_$load min v(out_$load) from=4.3u to=4.95u
end
let clamp_over_voref_mv = (level_light - voref_level) * 1000
let clamp_ringing_light_mv = (high_light - low_light) * 1000
let clamp_ringing_heavy_mv = (high_heavy - low_heavy) * 1000
echo "clamp_over_voref_mv = $&clamp_over_voref_mv"
echo "clamp_ringing_mv = $&clamp_ringing_light_mv"
echo "clamp_ringing_mv = $&clamp_ringing_heavy_mv"

* an output below the clamp level is the same with the clamp enabled or not,
* while enabled and after release
meas tran on_during find v(out_on) at=4.9u
meas tran off_during find v(out_off) at=4.9u
meas tran on_after find v(out_on) at=6.4u
meas tran off_after find v(out_off) at=6.4u
let enabled_shift_mv = (on_during - off_during) * 1000
let release_shift_mv = (on_after - off_after) * 1000
echo "enabled_shift_mv = $&enabled_shift_mv"
echo "release_shift_mv = $&release_shift_mv"
.endc

.end
