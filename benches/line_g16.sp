divshare line bench, two order-2 lines and an order-4 line at gain 16, from power-up

* =============================================================================
* line_g16.sp: order-2 and order-4 gain-16 lines of the whole chain
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: starts, first cycles, and staircase steps three cycles into each
* slot. The first line starts 3.5 us after power-up, when the column line has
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

* staircase volts per 17 mV at the amplifier output, transfer current
.param unit = -48m
.param itx  = 155p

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

* unequal steps, the signal pattern no shifted copy of the reset one
vstair stair 0 pwl(0 0
+ {reset1+1*25*cycle} {0*unit} {reset1+1*25*cycle+2n} {3*unit}
+ {signal1+0*25*cycle} {3*unit} {signal1+0*25*cycle+2n} {2*unit}
+ {signal1+1*25*cycle} {2*unit} {signal1+1*25*cycle+2n} {0*unit}
+ {start2-100n} {0*unit} {start2-98n} 0
+ {reset2+1*25*cycle} {0*unit} {reset2+1*25*cycle+2n} {3*unit}
+ {signal2+0*25*cycle} {3*unit} {signal2+0*25*cycle+2n} {2*unit}
+ {signal2+1*25*cycle} {2*unit} {signal2+1*25*cycle+2n} {0*unit}
+ {start4-100n} {0*unit} {start4-98n} 0
+ {reset4+1*25*cycle} {0*unit} {reset4+1*25*cycle+2n} {3*unit}
+ {reset4+2*25*cycle} {3*unit} {reset4+2*25*cycle+2n} {1*unit}
+ {reset4+3*25*cycle} {1*unit} {reset4+3*25*cycle+2n} {2*unit}
+ {signal4+1*25*cycle} {2*unit} {signal4+1*25*cycle+2n} {0*unit}
+ {signal4+2*25*cycle} {0*unit} {signal4+2*25*cycle+2n} {3*unit}
+ {signal4+3*25*cycle} {3*unit} {signal4+3*25*cycle+2n} {1*unit})

.control
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 28.3u
linearize
wrdata line_g16.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
