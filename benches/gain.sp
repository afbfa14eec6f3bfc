divshare gain bench: column gain at 16 and 64 after autozero, autozero level, hold drift

* =============================================================================
* gain.sp: column amplifier gain at both settings
* =============================================================================

* -----------------------------------------------------------------------------
* Plan (the .control times follow it: release 2 us, step 3 us, end 12 us)
* -----------------------------------------------------------------------------

.param taz    = 2u
.param tstep  = 3u
.param col    = 2.3
.param dvin16 = 15.625m
.param dvin64 = 3.906m
.param vo     = 0.53

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd 1
Vvddh  vddh_s 0 {vddh}
Rvddh  vddh_s vddh 1

* one bias tree for each amplifier, as on the chip, so that no kick passes between them
Iref16  0 iref16 10u
Rref16  iref16 0 10Meg
xbias16 iref16 vdd vddh 0 vbn16 vbnc16 vbp16 vbpc16 vbp_col16 vbpc_col16 vbp_buf16 vbpc_buf16 vref16 voref16 vcm16 bias_tree

Iref64  0 iref64 10u
Rref64  iref64 0 10Meg
xbias64 iref64 vdd vddh 0 vbn64 vbnc64 vbp64 vbpc64 vbp_col64 vbpc_col64 vbp_buf64 vbpc_buf64 vref64 voref64 vcm64 bias_tree

* -----------------------------------------------------------------------------
* Controls, 1 ns edges through 1 kOhm
* -----------------------------------------------------------------------------

Vaz    az_s  0 PWL(0 {vdd} {taz} {vdd} {taz+1n} 0)
Raz    az_s  az 1k
Vhigh  high_s 0 {vdd}
Rhigh  high_s high 1k
Vlow   low_s 0 0
Rlow   low_s low 1k

* -----------------------------------------------------------------------------
* Column lines: pixel follower output resistance and 2 pF line
* -----------------------------------------------------------------------------

Vcol16 c16_s 0 PWL(0 {col} {tstep} {col} {tstep+1n} {col-dvin16})
Rcol16 c16_s col16 20k
Xline16 col16 0 cparasitic c=2p

Vcol64 c64_s 0 PWL(0 {col} {tstep} {col} {tstep+1n} {col-dvin64})
Rcol64 c64_s col64 20k
Xline64 col64 0 cparasitic c=2p

Vcolol col_s 0 {col} ac 1
Rcolol col_s colol 20k
Xlineol colol 0 cparasitic c=2p

* -----------------------------------------------------------------------------
* Amplifiers, each loaded by a 1 pF holder and the share bus
* -----------------------------------------------------------------------------

xamp16 vdd 0 col16 out16 vref16 voref16 vbp16 vbpc16 vbnc16 vbn16 az low col_amp
Xhold16 out16 0 cap_cmim w=25.8u l=25.8u
Xbus16 out16 0 cparasitic c=0.3p

xamp64 vdd 0 col64 out64 vref64 voref64 vbp64 vbpc64 vbnc64 vbn64 az high col_amp
Xhold64 out64 0 cap_cmim w=25.8u l=25.8u
Xbus64 out64 0 cparasitic c=0.3p

.save v(out16) v(out64) v(col16) v(col64)

.control
set num_threads=1
tran 5n 12u

* gain from settled levels before and after the step
meas tran in16a  find v(col16) at=2.99u
meas tran in16b  find v(col16) at=5u
meas tran out16a find v(out16) at=2.99u
meas tran out16b find v(out16) at=5u
meas tran in64a  find v(col64) at=2.99u
meas tran in64b  find v(col64) at=6u
meas tran out64a find v(out64) at=2.99u
meas tran out64b find v(out64) at=6u
let gain16 = abs((out16b - out16a) / (in16b - in16a))
let gain64 = abs((out64b - out64a) / (in64b - in64a))
let error16 = 100 * abs(gain16 / 16 - 1)
let error64 = 100 * abs(gain64 / 64 - 1)

* autozero level and hold drift at gain 64; the net summing-node current is
* the drift times the 41 fF feedback unit
meas tran azlevel find v(out64) at=1.99u
meas tran drifta find v(out64) at=7u
meas tran driftb find v(out64) at=12u
let drift = 1e6 * (driftb - drifta) / 5
let leak = 41e-15 * drift * 1e12
print gain16 gain64 out16a out16b out64a out64b
set error16 = "$&error16"
set error64 = "$&error64"
set azlevel = "$&azlevel"
set drift = "$&drift"
set leak = "$&leak"


echo "error16_pct = $error16"
echo "error64_pct = $error64"
echo "az_level_v = $azlevel"
echo "drift_uv_per_us = $drift"
echo "summing_node_current_pa = $leak"
.endc

.end
