divshare line bench, dark line at order 8 and gain 64, from power-up

* =============================================================================
* line_dark_o8g64.sp: one order-8 gain-64 line with no charge transferred
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule as in line_o8g64.sp, so that the dark line pairs with the lit one
* -----------------------------------------------------------------------------

.param start = 4.005u
.param zero  = {start + 35n}

vstart start_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+20n} {vdd} {start+20.2n} 0)
rstart start_source start 50
vord1  ord1_source 0 pwl(0 0 0.5u {vdd})
rord1  ord1_source ord1 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
vgain  gain_source 0 pwl(0 0 0.5u {vdd})
rgain  gain_source g64 50

* no transfer and no staircase: the sense node keeps its reset level
vtx    tx_amplitude 0 0
vstair stair 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 32.3u
linearize
wrdata line_dark_o8g64.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
