divshare line bench, order 8 at gain 64, from power-up

* =============================================================================
* line_o8g64.sp: one order-8 gain-64 line of the whole chain
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: start, first cycle, and staircase steps three cycles into each slot.
* The line starts 3.5 us after power-up: the 5 uA column source needs about
* 2.5 us to charge the line and Cin to their level.
* -----------------------------------------------------------------------------

.param start  = 4.005u
.param zero   = {start + 35n}
.param reset  = {zero + 133*cycle}
.param signal = {zero + 757*cycle}

* staircase volts per 17 mV at the amplifier output, transfer current
.param unit = -12m
.param itx  = 38p

vstart start_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+20n} {vdd} {start+20.2n} 0)
rstart start_source start 50
vord1  ord1_source 0 pwl(0 0 0.5u {vdd})
rord1  ord1_source ord1 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
vgain  gain_source 0 pwl(0 0 0.5u {vdd})
rgain  gain_source g64 50
vtx    tx_amplitude 0 {itx}

* unequal steps, the signal pattern no shifted copy of the reset one
vstair stair 0 pwl(0 0
+ {reset+1*68*cycle} {0*unit} {reset+1*68*cycle+2n} {3*unit}
+ {reset+2*68*cycle} {3*unit} {reset+2*68*cycle+2n} {1*unit}
+ {reset+3*68*cycle} {1*unit} {reset+3*68*cycle+2n} {5*unit}
+ {reset+4*68*cycle} {5*unit} {reset+4*68*cycle+2n} {2*unit}
+ {reset+5*68*cycle} {2*unit} {reset+5*68*cycle+2n} {7*unit}
+ {reset+6*68*cycle} {7*unit} {reset+6*68*cycle+2n} {4*unit}
+ {reset+7*68*cycle} {4*unit} {reset+7*68*cycle+2n} {6*unit}
+ {signal+1*68*cycle} {6*unit} {signal+1*68*cycle+2n} {1*unit}
+ {signal+2*68*cycle} {1*unit} {signal+2*68*cycle+2n} {4*unit}
+ {signal+3*68*cycle} {4*unit} {signal+3*68*cycle+2n} {0*unit}
+ {signal+4*68*cycle} {0*unit} {signal+4*68*cycle+2n} {7*unit}
+ {signal+5*68*cycle} {7*unit} {signal+5*68*cycle+2n} {2*unit}
+ {signal+6*68*cycle} {2*unit} {signal+6*68*cycle+2n} {5*unit}
+ {signal+7*68*cycle} {5*unit} {signal+7*68*cycle+2n} {3*unit})

.control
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
echo "power_mw = $&power"

linearize
wrdata line_o8g64.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
