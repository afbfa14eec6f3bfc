divshare noise bench: amplify phase at gain 64, .noise weighted by the CMS transfer function

* =============================================================================
* noise.sp: column noise at the amplify-phase operating point
* =============================================================================

* -----------------------------------------------------------------------------
* Column under test
* -----------------------------------------------------------------------------

.subckt column COL AOUT IREF VDD VDDH VSS AZ G64 CLAMP
xbias   IREF VDD VDDH VSS vbn vbnc vbp vbpc vbp_col vbpc_col vbp_buf vbpc_buf vref voref vcm bias_tree
xinv    az_n AZ VDD VSS sg13g2_inv_1
xls     az_n hold VDD VDDH VSS level_shifter
xlsn    AZ hold_n VDD VDDH VSS level_shifter
xsource VDDH COL vbpc_col vbp_col hold hold_n col_source
xamp    VDD VSS COL AOUT vref voref vbp vbpc vbnc vbn AZ G64 col_amp
xclamp  AOUT vcm vbn CLAMP VDD VSS out_clamp
.ends column

* -----------------------------------------------------------------------------
* Supplies, bias current through 10 MOhm
* -----------------------------------------------------------------------------

vdd  vdd_source  0 dc {vdd} pwl(0 0 0.5u {vdd})
rdd  vdd_source  vdd 1
vddh vddh_source 0 dc {vddh} pwl(0 0 0.5u {vddh})
rddh vddh_source vddh 1
iref vddh iref dc 10u pwl(0 0 0.5u 10u)
rref iref 0 10meg

* -----------------------------------------------------------------------------
* Controls: gain 64. Autozero is released at 4 us in the transient, once the
* column line has charged. The DC value of its source is the amplify phase
* for the operating point. The output clamp stays off throughout.
* -----------------------------------------------------------------------------

vg64    g64_source 0 dc {vdd} pwl(0 0 0.5u {vdd})
rg64    g64_source g64 50
vaz     az_source 0 dc 0 pwl(0 0 0.5u {vdd} 4u {vdd} 4.0002u 0)
raz     az_source az 50
vclamp  clamp_source 0 dc 0
rclamp  clamp_source clamp 50

* -----------------------------------------------------------------------------
* Sense node held at its reset level by a noiseless 1 TOhm, AC input through 1 pF
* -----------------------------------------------------------------------------

vfdr fd_reset 0 0.85
rfdr fd_reset fd 1T noisy=0
vin  fd_ac 0 dc 0 ac 1
xcin fd_ac fd cap_cmim w=25.8u l=25.8u

* The amplifier drives the tracking holder and the share bus, as in a sample
* slot. The kT/C noise of the network is added by the post script.
vsel   sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p
xdut   col aout iref vdd vddh 0 az g64 clamp column
xhold  aout 0 cap_cmim w=25.8u l=25.8u
xbus   aout 0 cparasitic c=0.3p

* -----------------------------------------------------------------------------
* Bench-only DC paths, noiseless
* -----------------------------------------------------------------------------

* In the amplify phase the summing node has no DC path, and the operating
* point would put the amplifier at a rail. These two paths hold the summing
* node and OUT at their transient levels. The gate current of the input pair
* flows through them as well, so vhold sits up to volts away from the
* summing node. With the 40 fF feedback unit, 100 GOhm puts the DC loop's
* corner near 40 Hz, where the CMS weighting is near 1e-5.
vhold sum_level 0 0
rsum  sum_level xdut.xamp.x 100G noisy=0
rfb   aout xdut.xamp.x 100G noisy=0

* The held reference floats as well. Its path is set so that the node sits at
* its transient level with the gate current flowing.
vheld held_level 0 0
rheld held_level xdut.xamp.vrh 100G noisy=0
vgate gate_level 0 0
rgate gate_level xdut.xsource.vbh 10G noisy=0

* -----------------------------------------------------------------------------
* Operating point, gain and noise densities
* -----------------------------------------------------------------------------

* benches/noise.tcl runs the transient first, sets out_transient and
* sum_transient below and starts every node from its transient voltage.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold level. The operating point converges from the transient voltages with
* 1 GOhm paths and is followed from there up to 100 GOhm. At each step KCL at
* the summing node, with the current of the last op, gives the first hold
* level, and secant steps then bring OUT to its transient level. A leaking
* autozero switch makes OUT follow the hold level far less than one to one at
* hot corners. Each step ends on the op closest to the transient level,
* because ops for nearly equal hold levels land a few mV apart at 100 GOhm.
* The paths stop at 100 GOhm because at 1 TOhm that spread reaches 60 mV at
* ff_hot and ops fall to a branch with OUT at a rail.
option itl1=500
set current = 0
* The held node's source is moved by the same rule: its offset from the node
* is the gate current times the path, so it scales with each step. The column
* source's held gate takes a fixed 10 GOhm path: with 1 pF its pole lies near
* 16 Hz, far below the CMS band, and its junction leakage moves it little.
set held = $held_transient
set gate = $gate_transient
set last_resistance = 1e9
foreach resistance 1e9 1e10 3e10 1e11
  alter rsum resistance = $resistance
  alter rfb resistance = $resistance
  alter rheld resistance = $resistance
  if $resistance > $last_resistance
    let nextheld = ($held_transient) + (($held) - v(xdut.xamp.vrh)) * ($resistance) / ($last_resistance)
    set held = "$&nextheld"
  end
  set last_resistance = $resistance
  let next = 2 * ($sum_transient) - ($out_transient) - ($current) * ($resistance)
  set hold = "$&next"
  set previous = 0
  set best_error = 1e9
  set fresh = 0
  repeat 10
    alter vhold dc = $hold
    alter vheld dc = $held
    alter vgate dc = $gate
    op
    let error = v(aout) - ($out_transient)
    set fresh = 0
    if abs(error) < $best_error
      let best = abs(error)
      set best_error = "$&best"
      set best_hold = "$hold"
      set best_held = "$held"
      set best_gate = "$gate"
      set fresh = 1
    end
    if abs(error) < 20e-6
      break
    end
    if abs(error) > 0.1
      * Off the branch: back halfway to the best hold level, the held
      * sources kept from the best op. An op that falls back to its transient
      * can settle with the amplifier at a rail, and its node voltages would
      * throw the held sources off by volts.
      let next = (($hold) + ($best_hold)) / 2
      set held = "$best_held"
      set gate = "$best_gate"
      set previous = 0
    else
      let nextheld = ($held_transient) + ($held) - v(xdut.xamp.vrh)
      set held = "$&nextheld"
      let nextgate = ($gate_transient) + ($gate) - v(xdut.xsource.vbh)
      set gate = "$&nextgate"
      let next = ($hold) + error - 2 * (v(xdut.xamp.x) - ($sum_transient))
      if $previous > 0
        if abs(($hold) - ($last_hold)) > 1e-9
          let slope = (error - ($last_error)) / (($hold) - ($last_hold))
          if slope < 0
            let next = ($hold) - error / slope
          end
        end
      end
      set last_hold = "$hold"
      set last_error = "$&error"
      set previous = 1
    end
    set hold = "$&next"
  end

  * back to the best op of the step
  if $fresh eq 0
    alter vhold dc = $best_hold
    alter vheld dc = $best_held
    alter vgate dc = $best_gate
    op
  end
  set hold = "$best_hold"
  set held = "$best_held"
  set gate = "$best_gate"
  let current = -(($hold) + v(aout) - 2 * v(xdut.xamp.x)) / ($resistance)
  set current = "$&current"
end
let op_error = 1000 * (v(aout) - $out_transient)
let sum_error = 1000 * (v(xdut.xamp.x) - $sum_transient)
let held_error = 1000 * (v(xdut.xamp.vrh) - $held_transient)
let gate_error = 1000 * (v(xdut.xsource.vbh) - $gate_transient)
* current into the summing node, in pA
let sum_current = -1e12 * (($hold) + v(aout) - 2 * v(xdut.xamp.x)) / ($last_resistance)
echo "op_error_mv = $&op_error"
echo "sum_error_mv = $&sum_error"
echo "held_error_mv = $&held_error"
echo "gate_error_mv = $&gate_error"
echo "sum_current_pa = $&sum_current"
echo "out_level_v = $out_transient"
echo "hold_level_v = $hold"

* Column operating point: current, Vds - Vdsat margin and gm of the pixel
* follower, its row select and the two column source devices
set worst = 1e9
foreach device xpixel.xm1 xpixel.xm2 xdut.xsource.xm1 xdut.xsource.xm2
  let id = 1e6 * abs(@n.{$device}.nsg13_hv_pmos[ids])
  let margin = 1000 * (abs(@n.{$device}.nsg13_hv_pmos[vds]) - abs(@n.{$device}.nsg13_hv_pmos[vdss]))
  let gm = 1e6 * abs(@n.{$device}.nsg13_hv_pmos[gm])
  echo "op $device: id_ua $&id margin_mv $&margin gm_us $&gm"
end
let source_margin = 1000 * min(abs(@n.xdut.xsource.xm1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource.xm1.nsg13_hv_pmos[vdss]), abs(@n.xdut.xsource.xm2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource.xm2.nsg13_hv_pmos[vdss]))
let follower_gm = 1e6 * abs(@n.xpixel.xm1.nsg13_hv_pmos[gm])
let col_level = v(col)
echo "source_margin_mv = $&source_margin"
echo "follower_gm_us = $&follower_gm"
echo "col_level_v = $&col_level"

* column gain at mid band
ac lin 1 10k 10k
let gain = abs(v(aout) / v(col))
echo "column_gain = $&gain"

* Output density by decades to 10 kHz, on a 1 kHz grid to 2 MHz where the
* CMS transfer function swings, by decades above. Each noise run leaves its
* totals plot current, so the spectra are one plot back.
noise v(aout) vin dec 20 1 10k 1
setplot previous
wrdata noise_low.txt all
noise v(aout) vin lin 1991 10k 2meg 1
setplot previous
wrdata noise_middle.txt all
noise v(aout) vin dec 20 2meg 2g 1
setplot previous
wrdata noise_high.txt all
.endc
.end
