divshare line bench, overflow case at gain 64: a normal order-2 line, then an overflowing one

* =============================================================================
* line_overflow_g64.sp: normal and overflowing order-2 lines at gain 64
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: starts, first cycles, and staircase steps three cycles into each
* slot. The first line starts 3.5 us after power-up, when the column line has
* charged.
* -----------------------------------------------------------------------------

.param start1  = 4.005u
.param start2  = 15.505u
.param zero1   = {start1 + 35n}
.param zero2   = {start2 + 35n}
.param reset1  = {zero1 + 133*cycle}
.param signal1 = {zero1 + 349*cycle}
.param reset2  = {zero2 + 133*cycle}

* staircase volts per 17 mV at the amplifier output, transfer current
.param unit = -12m
.param itx  = 38p

* The overflow sets in with the second line's first reset slot and lasts to
* the end of the run. 1 nA takes the amplifier output to its ceiling well
* before the first reset sample is held, 56 cycles into the slot. Scaled from
* the transfer's response, the 0.7 pA of a pixel that only just overflows
* would move it by about 18 mV over these two reset samples (2 mV at gain 16)
* and show nothing of the clipping, because the follower's gate loads the
* sense node.
.param overflow = 1n
.param overflow_on = {reset2 - 3*cycle}

vstart start_source 0 pwl(0 0
+ {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0)
rstart start_source start 50
rord1  ord1 0 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
vgain  gain_source 0 pwl(0 0 0.5u {vdd})
rgain  gain_source g64 50
vtx    tx_amplitude 0 {itx}

* unequal steps, the signal pattern no shifted copy of the reset one
vstair stair 0 pwl(0 0
+ {reset1+1*68*cycle} {0*unit} {reset1+1*68*cycle+2n} {3*unit}
+ {signal1+0*68*cycle} {3*unit} {signal1+0*68*cycle+2n} {1*unit}
+ {signal1+1*68*cycle} {1*unit} {signal1+1*68*cycle+2n} {4*unit}
+ {start2-100n} {4*unit} {start2-98n} 0)

iover fd 0 pwl(0 0 {overflow_on} 0 {overflow_on+10n} {overflow})

.control
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 27.3u
linearize
wrdata line_overflow_g64.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
