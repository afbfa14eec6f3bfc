divshare line bench, overflow case: an overflowing order-2 line at gain 64, then one at gain 16

* =============================================================================
* line_overflow.sp: overflowing order-2 lines at gain 64 and gain 16
* =============================================================================

.include line_chain.sp

* -----------------------------------------------------------------------------
* Schedule: starts and first cycles. The first line starts 3.5 us after
* power-up, when the column line has charged; the gain pin falls between the
* lines, and the sequencer takes it at the second start.
* -----------------------------------------------------------------------------

.param start1 = 4.005u
.param start2 = 15.505u
.param zero1  = {start1 + 35n}
.param zero2  = {start2 + 35n}
.param reset1 = {zero1 + 133*cycle}
.param reset2 = {zero2 + 93*cycle}

* transfer current, as in the other gain-64 lines; the gain-16 line takes the
* same charge, which only adds to an output already at its ceiling
.param itx = 38p

* The overflow sets in with each line's first reset slot and lasts to that
* line's end. 1 nA takes the gain-64 output to its ceiling well before the
* first reset sample is held, 56 cycles into the slot. At gain 16 the output
* rises four times slower and the first sample is held 13 cycles into its
* slot, so that line takes 4 nA: its first sample comes within 0.13 V of the
* ceiling and the second clips. Scaled from the transfer's response, the
* 0.7 pA of a pixel that only just overflows would move the gain-64 output by
* about 18 mV over two reset samples and show nothing of the clipping,
* because the follower's gate loads the sense node.
.param overflow64 = 1n
.param overflow16 = 4n
.param on1  = {reset1 - 3*cycle}
.param off1 = {start2 - 100n}
.param on2  = {reset2 - 3*cycle}

vstart start_source 0 pwl(0 0
+ {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0)
rstart start_source start 50
rord1  ord1 0 50
vord0  ord0_source 0 pwl(0 0 0.5u {vdd})
rord0  ord0_source ord0 50
vgain  gain_source 0 pwl(0 0 0.5u {vdd} {off1} {vdd} {off1+1n} 0)
rgain  gain_source g64 50
vtx    tx_amplitude 0 {itx}
vstair stair 0 0

iover fd 0 pwl(0 0 {on1} 0 {on1+10n} {overflow64} {off1} {overflow64} {off1+10n} 0
+ {on2} 0 {on2+10n} {overflow16})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
tran 4n 23u
linearize
wrdata line_overflow.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
