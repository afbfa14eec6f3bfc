divshare cms bench: one order-8 line of the CMS path, signal levels from .param level
* =============================================================================
* cms.sp: one order-8 line through the CMS path, out_buffer and the ADC load
* =============================================================================

.include ../spice/cms_path.sp
.include ../spice/sequencer.sp

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------

.param cycle = 20n
.param start = 1.505u

* first cycle of the line: the clock edge after the one that takes start
.param zero  = {start + 35n}

* Each level is applied 10 ns before its slot starts, which is after the
* last share of the slot before.
.param reset  = {zero + 130*cycle - 10n}
.param signal = {zero + 754*cycle - 10n}
.param slot   = {68*cycle}

* Staircase levels in mV above the reset base and below the signal base. The
* bench command sets the signal base level and swing (1 for the staircase, 0
* for the flat dark case). The signal pattern mirrors the shape of the reset
* one with other steps, so a slip common to both phases adds rather than
* cancels. Every one-sample slip moves the result by at least 4.375 mV, with
* the two means 194 mV apart.
.param unit     = 1m
.param base     = 0.4
.param stair_r0 = {base + swing*5*unit}
.param stair_r1 = {base + swing*48*unit}
.param stair_r2 = {base + swing*6*unit}
.param stair_r3 = {base + swing*92*unit}
.param stair_r4 = {base + swing*18*unit}
.param stair_r5 = {base + swing*58*unit}
.param stair_r6 = {base + swing*0*unit}
.param stair_r7 = {base + swing*35*unit}
.param stair_s0 = {level - swing*4*unit}
.param stair_s1 = {level - swing*54*unit}
.param stair_s2 = {level - swing*14*unit}
.param stair_s3 = {level - swing*82*unit}
.param stair_s4 = {level - swing*0*unit}
.param stair_s5 = {level - swing*75*unit}
.param stair_s6 = {level - swing*1*unit}
.param stair_s7 = {level - swing*36*unit}

* -----------------------------------------------------------------------------
* Supplies, 1 Ohm source resistance
* -----------------------------------------------------------------------------

vdd  vdd_source  0 pwl(0 0 0.5u {vdd})
rdd  vdd_source  vdd 1
vddh vddh_source 0 pwl(0 0 0.5u {vddh})
rddh vddh_source vddh 1

* bias current, 10 MOhm across it
iref vddh iref pwl(0 0 0.5u 10u)
rref iref 0 10meg

xbias iref vdd vddh 0 vbn vbnc vbp vbpc vbp_col vbpc_col vbp_buf vbpc_buf vref voref vcm
+ bias_tree

* -----------------------------------------------------------------------------
* Sequencer, order 8 at gain 64, inputs through 50 Ohm
* -----------------------------------------------------------------------------

* The clock is an oscillator's sine, rising through vdd/2 every 20 ns. A
* trapezoid sets four breakpoints a cycle, which made the run four times
* longer; the 5 ns time step places each crossing within a quarter cycle.
vclk  clk_source 0 sin({vdd/2} {vdd/2} {1/cycle} 0 0 0)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst  rst_source rst_n 50
vstart start_source 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+20n} {vdd} {start+20.2n} 0)
rstart start_source start 50
vhigh high_source 0 pwl(0 0 0.5u {vdd})
rord1 high_source ord1 50
rord0 high_source ord0 50
rgain high_source g64 50
rtransparent transparent 0 50

xsequencer clk rst_n start ord1 ord0 g64 pix_rst pix_tx az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8
+ sample busy transparent vdd 0 clamp sequencer

* -----------------------------------------------------------------------------
* Amplifier outputs: 1 kOhm, 2 ns edges, one level per sample slot
* -----------------------------------------------------------------------------

* reset levels, then signal levels
vamp amp 0 pwl(0 {stair_r0}
+ {reset+1*slot} {stair_r0} {reset+1*slot+2n} {stair_r1}
+ {reset+2*slot} {stair_r1} {reset+2*slot+2n} {stair_r2}
+ {reset+3*slot} {stair_r2} {reset+3*slot+2n} {stair_r3}
+ {reset+4*slot} {stair_r3} {reset+4*slot+2n} {stair_r4}
+ {reset+5*slot} {stair_r4} {reset+5*slot+2n} {stair_r5}
+ {reset+6*slot} {stair_r5} {reset+6*slot+2n} {stair_r6}
+ {reset+7*slot} {stair_r6} {reset+7*slot+2n} {stair_r7}
+ {signal+0*slot} {stair_r7} {signal+0*slot+2n} {stair_s0}
+ {signal+1*slot} {stair_s0} {signal+1*slot+2n} {stair_s1}
+ {signal+2*slot} {stair_s1} {signal+2*slot+2n} {stair_s2}
+ {signal+3*slot} {stair_s2} {signal+3*slot+2n} {stair_s3}
+ {signal+4*slot} {stair_s3} {signal+4*slot+2n} {stair_s4}
+ {signal+5*slot} {stair_s4} {signal+5*slot+2n} {stair_s5}
+ {signal+6*slot} {stair_s5} {signal+6*slot+2n} {stair_s6}
+ {signal+7*slot} {stair_s6} {signal+7*slot+2n} {stair_s7})
ramp amp in 1k

* -----------------------------------------------------------------------------
* CMS path, buffer and ADC load behind a transmission gate that tracks while
* sample is high
* -----------------------------------------------------------------------------

xpath in x vcm vdd vddh 0 out cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 cms_path
xbuffer x out vddh 0 vbp_buf vbpc_buf out_buffer

xlsadc  sample adc_on vdd vddh 0 level_shifter
xinvadc sample_bar sample vdd 0 sg13g2_inv_1
xlsadcb sample_bar adc_off vdd vddh 0 level_shifter
xmadcn  out adc_on adc 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmadcp  out adc_off adc vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcadc   adc 0 cap_cmim w=25.8u l=25.8u

* XSPICE cuts the transient tolerance to 1 unless told otherwise
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(x) v(out) v(vcm) v(sample)
+ v(xpath.s0) v(xpath.s1) v(xpath.s2) v(xpath.s3) v(xpath.s4) v(xpath.s5) v(xpath.s6)
+ v(xpath.s7) v(xpath.s8)
* one line from power-up: zero + 1362 cycles
tran 5n 28.8u
linearize
wrdata cms_wave.txt v(in) v(x) v(out) v(vcm) v(sample)
+ v(xpath.s0) v(xpath.s1) v(xpath.s2) v(xpath.s3) v(xpath.s4) v(xpath.s5) v(xpath.s6)
+ v(xpath.s7) v(xpath.s8)
.endc
