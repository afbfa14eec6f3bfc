seq_smoke: sequencer in d_cosim with level shifters, two lines
* =============================================================================
* seq_smoke.sp: sequencer line lengths and level-shifter delays
* =============================================================================

.include ../spice/sequencer.sp

.param vddh_top=3.6
.option xtrtol=7

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd_src  vdd_s  0 {vdd}
rdd      vdd_s  vdd 1
vddh_src vddh_s 0 {vddh}
rddh     vddh_s vddh 1

* The second shifter sits on the top of the VDDH range. At ss_cold this is the
* contention case, 1.08 V against 3.6 V.
vtop_src vtop_s 0 {vddh_top}
rtop     vtop_s vtop 1

* -----------------------------------------------------------------------------
* Clock, reset and line controls
* -----------------------------------------------------------------------------

vclk   clk_s   0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk   clk_s   clk 100
vrst   rst_s   0 pwl(0 0 50n 0 51n {vdd})
rrst   rst_s   rst_n 1k
vstart start_s 0 pwl(0 0 101n 0 102n {vdd} 141n {vdd} 142n 0
+                    7.001u 0 7.002u {vdd} 7.041u {vdd} 7.042u 0)
rstart start_s start 1k

* order 2 at gain 16 first, then order 8 at gain 64
vord1  ord1_s  0 pwl(0 0 6.5u 0 6.501u {vdd})
rord1  ord1_s  ord1 1k
vord0  ord0_s  0 {vdd}
rord0  ord0_s  ord0 1k
vgain  gain_s  0 pwl(0 0 6.5u 0 6.501u {vdd})
rgain  gain_s  gain64 1k
vtrans trans_s 0 0
rtrans trans_s transparent 1k

* -----------------------------------------------------------------------------
* Sequencer and shifters
* -----------------------------------------------------------------------------

xseq clk rst_n start ord1 ord0 gain64 pix_rst pix_tx az
+ cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 sample busy transparent vdd 0 clamp sequencer

xls0 cms0 gate0 vdd vddh 0 level_shifter
xls1 cms1 gate1 vdd vddh 0 level_shifter
xls7 cms7 gate7 vdd vddh 0 level_shifter
xlst cms0 gatet vdd vtop 0 level_shifter

* switch gate and wire on each shifter
xsw0 0 gate0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw1 0 gate1 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xsw7 0 gate7 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xswt 0 gatet 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xcw0 gate0 0 cparasitic C=10f
xcw1 gate1 0 cparasitic C=10f
xcw7 gate7 0 cparasitic C=10f
xcwt gatet 0 cparasitic C=10f

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------

.save v(busy) v(cms0) v(gate0) v(gatet) v(vdd) v(vddh) v(vtop)

* One transient only, started from the control block: the Icarus run inside
* d_cosim cannot be restarted, and a second run finds no ports.
.control
set num_threads=1
tran 5n 34.6u

meas tran core_level find v(vdd) at=1u
meas tran high_level find v(vddh) at=1u
meas tran top_level find v(vtop) at=1u
let core_half = core_level / 2
let high_half = high_level / 2
let top_half = top_level / 2

* line lengths from busy
meas tran busy_o2g16 trig v(busy) val=$&core_half rise=1 targ v(busy) val=$&core_half fall=1
meas tran busy_o8g64 trig v(busy) val=$&core_half rise=2 targ v(busy) val=$&core_half fall=2
let line_o2g16_cycles = busy_o2g16 / 20n
let line_o8g64_cycles = busy_o8g64 / 20n

* shifter delays on the first track pulse
meas tran ls_rise trig v(cms0) val=$&core_half rise=1 targ v(gate0) val=$&high_half rise=1
meas tran ls_fall trig v(cms0) val=$&core_half fall=1 targ v(gate0) val=$&high_half fall=1
meas tran high_rise trig v(cms0) val=$&core_half rise=1 targ v(gatet) val=$&top_half rise=1
meas tran high_fall trig v(cms0) val=$&core_half fall=1 targ v(gatet) val=$&top_half fall=1
let ls_rise_ns = ls_rise * 1e9
let ls_fall_ns = ls_fall * 1e9
let ls_high_rise_ns = high_rise * 1e9
let ls_high_fall_ns = high_fall * 1e9

* the top-rail shifter must have flipped 100 ns after each edge of CMS0
meas tran cms0_up when v(cms0)=$&core_half rise=1
meas tran cms0_down when v(cms0)=$&core_half fall=1
let on_time = cms0_up + 100n
let off_time = cms0_down + 100n
meas tran high_on find v(gatet) at=$&on_time
meas tran high_off find v(gatet) at=$&off_time
let ls_cold_flips = (high_on gt 0.9 * top_level) * (high_off lt 0.1 * top_level)

print line_o2g16_cycles line_o8g64_cycles ls_rise_ns ls_fall_ns
print ls_high_rise_ns ls_high_fall_ns ls_cold_flips
.endc

.end
