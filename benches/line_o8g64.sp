divshare line bench, order 8 at gain 64, from power-up

* =============================================================================
* line_o8g64.sp: one order-8 gain-64 line of the whole chain
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: start, first cycle, and the slots the staircase steps from.
* The line starts 3.5 us after power-up: the 5 uA column source needs about
* 2.5 us to charge the line and Cin to their level.
* -----------------------------------------------------------------------------

.param start  = 4.005u
.param zero   = {start + 35n}
.param reset  = {zero + 133*cycle}
.param signal = {zero + 757*cycle}

* Staircase in mV at the amplifier output, about the levels it takes with no
* staircase (0.44 V in reset, 0.621 V in signal at tt). Every sample lies
* from 0.41 to 0.66 V at tt; the lowest stays 10 mV above 0.40 V because the
* reset samples sit about 90 mV lower at ss_cold. unit is the staircase volts
* per mV at the amplifier output. The steps are 1.1 times those of the cms
* bench, because the output has not quite settled at the holds.
.param unit = -1.17m
.param itx  = 38p
.param stair_r0 = {-19.5*unit}
.param stair_r1 = {27.8*unit}
.param stair_r2 = {-18.4*unit}
.param stair_r3 = {76.2*unit}
.param stair_r4 = {-5.2*unit}
.param stair_r5 = {38.8*unit}
.param stair_r6 = {-25*unit}
.param stair_r7 = {13.5*unit}
.param stair_s0 = {29.6*unit}
.param stair_s1 = {-25.4*unit}
.param stair_s2 = {18.6*unit}
.param stair_s3 = {-56.2*unit}
.param stair_s4 = {34*unit}
.param stair_s5 = {-48.5*unit}
.param stair_s6 = {32.9*unit}
.param stair_s7 = {-5.6*unit}

vstart start_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+20n} {vdd} {start+20.2n} 0)
rstart start_source start 50
vord1  ord1_source 0 pwl(0 0 0.5u {vdd})
rord1  ord1_source ord1 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
vgain  gain_source 0 pwl(0 0 0.5u {vdd})
rgain  gain_source g64 50
vtx    tx_amplitude 0 {itx}

* The first reset step waits for autozero to end, the first signal step for
* the transfer; the others come three cycles after the hold of the slot
* before, once its track switch is open.
vstair stair 0 pwl(0 0
+ {reset-31*cycle} 0 {reset-31*cycle+2n} {stair_r0}
+ {reset+55*cycle} {stair_r0} {reset+55*cycle+2n} {stair_r1}
+ {reset+123*cycle} {stair_r1} {reset+123*cycle+2n} {stair_r2}
+ {reset+191*cycle} {stair_r2} {reset+191*cycle+2n} {stair_r3}
+ {reset+259*cycle} {stair_r3} {reset+259*cycle+2n} {stair_r4}
+ {reset+327*cycle} {stair_r4} {reset+327*cycle+2n} {stair_r5}
+ {reset+395*cycle} {stair_r5} {reset+395*cycle+2n} {stair_r6}
+ {reset+463*cycle} {stair_r6} {reset+463*cycle+2n} {stair_r7}
+ {signal-54*cycle} {stair_r7} {signal-54*cycle+2n} {stair_s0}
+ {signal+55*cycle} {stair_s0} {signal+55*cycle+2n} {stair_s1}
+ {signal+123*cycle} {stair_s1} {signal+123*cycle+2n} {stair_s2}
+ {signal+191*cycle} {stair_s2} {signal+191*cycle+2n} {stair_s3}
+ {signal+259*cycle} {stair_s3} {signal+259*cycle+2n} {stair_s4}
+ {signal+327*cycle} {stair_s4} {signal+327*cycle+2n} {stair_s5}
+ {signal+395*cycle} {stair_s5} {signal+395*cycle+2n} {stair_s6}
+ {signal+463*cycle} {stair_s6} {signal+463*cycle+2n} {stair_s7})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
+ v(vdd_source) v(vddh_source) i(vdd) i(vddh)
tran 4n 32.3u

* power over the line (zero to zero + 1358 cycles), both supplies, bias current included
let pcore = -v(vdd_source) * i(vdd)
let ppixel = -v(vddh_source) * i(vddh)
meas tran pvdd  avg pcore  from=4.04u to=31.2u
meas tran pvddh avg ppixel from=4.04u to=31.2u
let power = (pvdd + pvddh) * 1000
let power_vdd = pvdd * 1000
let power_vddh = pvddh * 1000
echo "power_mw = $&power"
echo "power_vdd_mw = $&power_vdd"
echo "power_vddh_mw = $&power_vddh"

linearize
wrdata line_o8g64.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
