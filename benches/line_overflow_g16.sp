divshare line bench, overflow case at gain 16: a first line, a normal order-2 line, then an overflowing one

* =============================================================================
* line_overflow_g16.sp: normal and overflowing order-2 lines at gain 16
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: starts, first cycles, and staircase steps three cycles into each
* slot. The first line only charges the holders from 0 V.
* -----------------------------------------------------------------------------

.param start1  = 4.005u
.param start2  = 11.505u
.param start3  = 19.005u
.param zero2   = {start2 + 35n}
.param zero3   = {start3 + 35n}
.param reset2  = {zero2 + 93*cycle}
.param signal2 = {zero2 + 203*cycle}
.param reset3  = {zero3 + 93*cycle}

* staircase volts per 17 mV at the amplifier output, transfer current
.param unit = -48m
.param itx  = 155p

* The overflow sets in with the third line's first reset slot and lasts to
* the end of the run. At gain 16 the output rises four times slower than at
* gain 64 and the first reset sample is held 13 cycles into its slot. With
* 4 nA that sample comes within 0.13 V of the ceiling and the second clips,
* so without the clamp the pixel reads 67 mV at tt; 1 nA leaves the first
* sample 0.54 V short and the pixel reads 272 mV.
.param overflow = 4n
.param overflow_on = {reset3 - 3*cycle}

vstart start_source 0 pwl(0 0
+ {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0
+ {start3} 0 {start3+0.2n} {vdd} {start3+20n} {vdd} {start3+20.2n} 0)
rstart start_source start 50
rord1  ord1 0 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
rgain  g64 0 50
vtx    tx_amplitude 0 {itx}

* unequal steps, the signal pattern no shifted copy of the reset one
vstair stair 0 pwl(0 0
+ {reset2+1*25*cycle} {0*unit} {reset2+1*25*cycle+2n} {2*unit}
+ {signal2+0*25*cycle} {2*unit} {signal2+0*25*cycle+2n} {1*unit}
+ {signal2+1*25*cycle} {1*unit} {signal2+1*25*cycle+2n} {3*unit}
+ {start3-100n} {3*unit} {start3-98n} 0)

iover fd 0 pwl(0 0 {overflow_on} 0 {overflow_on+10n} {overflow})

.control
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 26u
linearize
wrdata line_overflow_g16.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
