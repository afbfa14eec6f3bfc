divshare line bench, two order-2 lines and an order-4 line at gain 16, from power-up

* =============================================================================
* line_g16.sp: order-2 and order-4 gain-16 lines of the whole chain
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: starts, first cycles, and the slots the staircase steps from. The
* first line starts 3.5 us after power-up, when the column line has
* charged. It charges the holders from 0 V and is printed apart.
* -----------------------------------------------------------------------------

.param start1  = 4.005u
.param start2  = 11.505u
.param start4  = 19.005u
.param zero1   = {start1 + 35n}
.param zero2   = {start2 + 35n}
.param zero4   = {start4 + 35n}
.param reset1  = {zero1 + 93*cycle}
.param signal1 = {zero1 + 203*cycle}
.param reset2  = {zero2 + 93*cycle}
.param signal2 = {zero2 + 203*cycle}
.param reset4  = {zero4 + 93*cycle}
.param signal4 = {zero4 + 253*cycle}

* Staircase in mV at the amplifier output, about the levels each line takes
* with no staircase at tt (reset 0.415, 0.53 and 0.526 V, signal 0.614,
* 0.716 and 0.708 V), so that every sample lies from 0.41 to 0.66 V at tt.
* The first line's reset samples are not moved down, because at ss_cold they
* sit near the amplifier's 0.30 V floor. unit is the staircase volts per mV
* at the amplifier output.
.param unit = -4.68m
.param itx  = 155p
.param stair1_r0 = {0*unit}
.param stair1_r1 = {30*unit}
.param stair1_s0 = {41*unit}
.param stair1_s1 = {17*unit}
.param stair2_r0 = {-115*unit}
.param stair2_r1 = {-85*unit}
.param stair2_s0 = {-61*unit}
.param stair2_s1 = {-85*unit}
.param stair4_r0 = {-111*unit}
.param stair4_r1 = {-51*unit}
.param stair4_r2 = {-107*unit}
.param stair4_r3 = {-83*unit}
.param stair4_s0 = {-55*unit}
.param stair4_s1 = {-109*unit}
.param stair4_s2 = {-53*unit}
.param stair4_s3 = {-83*unit}

vstart start_source 0 pwl(0 0
+ {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0
+ {start4} 0 {start4+0.2n} {vdd} {start4+20n} {vdd} {start4+20.2n} 0)
rstart start_source start 50
vord1  ord1_source 0 pwl(0 0 18.5u 0 18.502u {vdd})
rord1  ord1_source ord1 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd} 18.5u {vdd} 18.502u 0)
rord0  ord0_source ord0 50
rgain  g64 0 50
vtx    tx_amplitude 0 {itx}

* The first reset step waits for autozero to end, the first signal step for
* the transfer; the others come two cycles after the hold of the slot before,
* ahead of its shares, to leave the amplifier most of a slot to settle.
vstair stair 0 pwl(0 0
+ {reset1-16*cycle} 0 {reset1-16*cycle+2n} {stair1_r0}
+ {reset1+11*cycle} {stair1_r0} {reset1+11*cycle+2n} {stair1_r1}
+ {signal1-34*cycle} {stair1_r1} {signal1-34*cycle+2n} {stair1_s0}
+ {signal1+11*cycle} {stair1_s0} {signal1+11*cycle+2n} {stair1_s1}
+ {start2-100n} {stair1_s1} {start2-98n} 0
+ {reset2-16*cycle} 0 {reset2-16*cycle+2n} {stair2_r0}
+ {reset2+11*cycle} {stair2_r0} {reset2+11*cycle+2n} {stair2_r1}
+ {signal2-34*cycle} {stair2_r1} {signal2-34*cycle+2n} {stair2_s0}
+ {signal2+11*cycle} {stair2_s0} {signal2+11*cycle+2n} {stair2_s1}
+ {start4-100n} {stair2_s1} {start4-98n} 0
+ {reset4-16*cycle} 0 {reset4-16*cycle+2n} {stair4_r0}
+ {reset4+11*cycle} {stair4_r0} {reset4+11*cycle+2n} {stair4_r1}
+ {reset4+36*cycle} {stair4_r1} {reset4+36*cycle+2n} {stair4_r2}
+ {reset4+61*cycle} {stair4_r2} {reset4+61*cycle+2n} {stair4_r3}
+ {signal4-34*cycle} {stair4_r3} {signal4-34*cycle+2n} {stair4_s0}
+ {signal4+11*cycle} {stair4_s0} {signal4+11*cycle+2n} {stair4_s1}
+ {signal4+36*cycle} {stair4_s1} {signal4+36*cycle+2n} {stair4_s2}
+ {signal4+61*cycle} {stair4_s2} {signal4+61*cycle+2n} {stair4_s3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 28.3u
linearize
wrdata line_g16.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
