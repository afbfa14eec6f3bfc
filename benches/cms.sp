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

* staircase levels, 17 mV units; the bench command sets level, the base of
* the signal samples (0.6 V for the staircase, 0.4 V for the dark case)
.param unit   = 17m
.param base   = 0.4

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

* reset levels, then signal levels in another order of the same units
vamp amp 0 pwl(0 {base+0*unit}
+ {reset+1*slot} {base+0*unit} {reset+1*slot+2n} {base+3*unit}
+ {reset+2*slot} {base+3*unit} {reset+2*slot+2n} {base+1*unit}
+ {reset+3*slot} {base+1*unit} {reset+3*slot+2n} {base+5*unit}
+ {reset+4*slot} {base+5*unit} {reset+4*slot+2n} {base+2*unit}
+ {reset+5*slot} {base+2*unit} {reset+5*slot+2n} {base+7*unit}
+ {reset+6*slot} {base+7*unit} {reset+6*slot+2n} {base+4*unit}
+ {reset+7*slot} {base+4*unit} {reset+7*slot+2n} {base+6*unit}
+ {signal+0*slot} {base+6*unit} {signal+0*slot+2n} {level+6*unit}
+ {signal+1*slot} {level+6*unit} {signal+1*slot+2n} {level+1*unit}
+ {signal+2*slot} {level+1*unit} {signal+2*slot+2n} {level+4*unit}
+ {signal+3*slot} {level+4*unit} {signal+3*slot+2n} {level+0*unit}
+ {signal+4*slot} {level+0*unit} {signal+4*slot+2n} {level+7*unit}
+ {signal+5*slot} {level+7*unit} {signal+5*slot+2n} {level+2*unit}
+ {signal+6*slot} {level+2*unit} {signal+6*slot+2n} {level+5*unit}
+ {signal+7*slot} {level+5*unit} {signal+7*slot+2n} {level+3*unit})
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
