divshare line bench, two dark order-2 lines at gain 16, from power-up

* =============================================================================
* line_dark_o2g16.sp: order-2 gain-16 lines with no charge transferred
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule of the first two lines of line_g16.sp. The first line charges the
* holders from 0 V; the second is the dark line of a dark frame.
* -----------------------------------------------------------------------------

.param start1 = 4.005u
.param start2 = 11.505u
.param zero1  = {start1 + 35n}
.param zero2  = {start2 + 35n}

vstart start_source 0 pwl(0 0
+ {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0)
rstart start_source start 50
rord1  ord1 0 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
rgain  g64 0 50

* no transfer and no staircase: the sense node keeps its reset level
vtx    tx_amplitude 0 0
vstair stair 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 18.8u
linearize
wrdata line_dark_o2g16.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
