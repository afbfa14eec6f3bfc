divshare gain bench, open loop: open-loop gain, output floor and operating point of the column amplifier

* =============================================================================
* gain_open.sp: column amplifier open loop in the amplify state at gain 64
* =============================================================================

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
* Amplifier in the amplify state, loaded by a 1 pF holder and the share bus
* -----------------------------------------------------------------------------

Vcol   col_s 0 {col} ac 1
Rcol   col_s col 20k
Xline  col 0 cparasitic c=2p

xamp   vdd 0 col out vref voref vbp vbpc vbnc vbn low high col_amp
Xhold  out 0 cap_cmim w=25.8u l=25.8u
Xbus   out 0 cparasitic c=0.3p

* Bench-only DC paths. A servo reaches the floating summing node through
* 1 TOhm and holds OUT at the level of vtarget; it is open above a few hertz.
* 100 MOhm holds the reference node at VREF, and its gate current moves it by
* about 1 mV.
Vtarget target 0 {vo}
Bservo  servo 0 V=v(vref)+1e5*(v(out)-v(target))
Rservo  servo xamp.x 1T
Rheld   vref xamp.vrh 100Meg

.save v(out) v(xamp.x) v(xamp.vrh)

.control
set num_threads=1

* open-loop gain at the middle of the output range
ac lin 1 100 100
let aol = mean(db(v(out) / (v(xamp.vrh) - v(xamp.x))))
set olgain = "$&aol"

* Operating point at 0.53 V: current and Vds - Vdsat margin of every device
* in the signal path, the fold and the boosters
set worst = 1e9
foreach device mn1 mn2 mc1 mc2 s1t s2t rt r1 r2 qn1 qn2
  let id = 1e6 * abs(@n.xamp.x{$device}.nsg13_lv_nmos[ids])
  let margin = 1000 * (abs(@n.xamp.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xamp.x{$device}.nsg13_lv_nmos[vdss]))
  echo "op $device: id_ua $&id margin_mv $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end
foreach device mt m1 m2 mp1 mp2 mpc1 mpc2 qt q1 q2 rp1 rp2
  let id = 1e6 * abs(@n.xamp.x{$device}.nsg13_lv_pmos[ids])
  let margin = 1000 * (abs(@n.xamp.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xamp.x{$device}.nsg13_lv_pmos[vdss]))
  echo "op $device: id_ua $&id margin_mv $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end
let gm_pair = 1e6 * @n.xamp.xm2.nsg13_lv_pmos[gm]
set gmpair = "$&gm_pair"

* top of the output range
alter vtarget dc = 0.66
ac lin 1 100 100
let aol_high = mean(db(v(out) / (v(xamp.vrh) - v(xamp.x))))
set olhigh = "$&aol_high"

* Output floor: the lowest level at which the open-loop gain is still within
* 6 dB of its value at 0.53 V. The search steps down from 0.53 V so that each
* operating point starts next to the one before; finding none fails the run.
set floor = none
set ollow = none
foreach level 0.53 0.52 0.51 0.50 0.49 0.48 0.47 0.46 0.45 0.44 0.43 0.42 0.41 0.40 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.30 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.20
  alter vtarget dc = $level
  ac lin 1 100 100
  let aolx = mean(db(v(out) / (v(xamp.vrh) - v(xamp.x))))
  if $level = 0.40
    set ollow = "$&aolx"
  end
  if aolx < ($olgain - 6)
    break
  end
  set floor = $level
end
if $floor = none
  echo "error: no output level keeps the open-loop gain within 6 dB"
end

echo "floor_v = $floor"
echo "open_loop_gain_db = $olgain"
echo "open_loop_gain_040_db = $ollow"
echo "open_loop_gain_066_db = $olhigh"
echo "pair_gm_us = $gmpair"
echo "worst_margin_mv = $worst"
.endc

.end
