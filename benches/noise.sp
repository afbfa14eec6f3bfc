divshare noise bench: amplify phase at gain 64, .noise weighted by the CMS transfer function

.include ../spice/divshare.sp
.include ../spice/cms_path.sp

* -----------------------------------------------------------------------------
* Supplies, bias current through 10 MOhm
* -----------------------------------------------------------------------------

vdd  vdd_source  0 {vdd}
rdd  vdd_source  vdd 1
vddh vddh_source 0 {vddh}
rddh vddh_source vddh 1
iref vddh iref 10u
rref iref 0 10meg

* -----------------------------------------------------------------------------
* Controls: gain 64, network tracking on C1. Autozero is released at 2 us in
* the transient; the DC value of its source is the amplify phase for .noise.
* -----------------------------------------------------------------------------

vg64   g64_source 0 {vdd}
rg64   g64_source g64 50
vaz    az_source 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
raz    az_source az 50
vtrack track_source 0 {vdd}
rtrack track_source cms0 50
rbus   track_source cms1 50
rhold  track_source cms7 50
rcms2 cms2 0 50
rcms3 cms3 0 50
rcms4 cms4 0 50
rcms5 cms5 0 50
rcms6 cms6 0 50
rcms8 cms8 0 50

* -----------------------------------------------------------------------------
* Sense node held at its reset level by a noiseless 1 TOhm, AC input through 1 pF
* -----------------------------------------------------------------------------

vfdr fd_reset 0 0.95
rfdr fd_reset fd 1T noisy=0
vin  fd_ac 0 dc 0 ac 1
xcin fd_ac fd cap_cmim w=25.8u l=25.8u

vsel sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p
xdut col out iref vdd vddh 0 g64 az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 divshare
xcadc out 0 cap_cmim w=25.8u l=25.8u

* Bench-only DC paths, noiseless: the summing node to OUT and to a level that
* puts OUT where the transient leaves it. Without them the summing node has no
* DC path in the amplify phase and .noise finds the amplifier at a rail.
vhold sum_level 0 0.30
rsum  sum_level xdut.xamp.sum 1T noisy=0
rfb   xdut.aout xdut.xamp.sum 1T noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transient levels after autozero release, then the DC path set to hold them
save v(xdut.aout) v(xdut.xamp.sum)
tran 1n 3u
let out_transient = v(xdut.aout)[length(v(xdut.aout)) - 1]
let sum_transient = v(xdut.xamp.sum)[length(v(xdut.xamp.sum)) - 1]
let hold_level = 2 * sum_transient - out_transient
alter vhold dc = $&hold_level
op
* leakage through the 1 TOhm paths moves OUT: one correction step
let hold_level = hold_level + v(xdut.aout) - out_transient
alter vhold dc = $&hold_level
op
let op_error = (v(xdut.aout) - out_transient) * 1000
echo "op_error_mv = $&op_error"
echo "out_level_v = $&out_transient"

* column gain at mid band
ac dec 10 1k 100k
let gain = abs(v(xdut.aout) / v(col))
meas ac column_gain find gain at=10k

* output density: by decades to 10 kHz, on a 1 kHz grid to 2 MHz where the
* CMS transfer function swings, by decades above
noise v(xdut.aout) vin dec 20 1 10k 1
wrdata noise_low.txt all
noise v(xdut.aout) vin lin 1991 10k 2meg 1
wrdata noise_middle.txt all
noise v(xdut.aout) vin dec 20 2meg 2g 1
wrdata noise_high.txt all
.endc
.end
