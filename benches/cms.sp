divshare cms bench: order-8 staircase and dark case through cms_path and out_buffer
* =============================================================================
* cms.sp: order-8 staircase and dark case through the CMS path
* =============================================================================

.include ../spice/cms_path.sp
.include ../spice/sequencer.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* staircase levels, 17 mV units
.param unit   = 17m
.param base   = 0.4
.param bright = 0.6
.param dark   = 0.4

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
+ sample busy transparent vdd 0 sequencer

* -----------------------------------------------------------------------------
* Amplifier outputs: 1 kOhm, 2 ns edges, one level per sample slot
* -----------------------------------------------------------------------------

* staircase: reset mean minus signal mean near -200 mV
vstair amp_stair 0 pwl(0 {base+0*unit}
+ {reset+1*slot} {base+0*unit} {reset+1*slot+2n} {base+3*unit}
+ {reset+2*slot} {base+3*unit} {reset+2*slot+2n} {base+1*unit}
+ {reset+3*slot} {base+1*unit} {reset+3*slot+2n} {base+5*unit}
+ {reset+4*slot} {base+5*unit} {reset+4*slot+2n} {base+2*unit}
+ {reset+5*slot} {base+2*unit} {reset+5*slot+2n} {base+7*unit}
+ {reset+6*slot} {base+7*unit} {reset+6*slot+2n} {base+4*unit}
+ {reset+7*slot} {base+4*unit} {reset+7*slot+2n} {base+6*unit}
+ {signal+0*slot} {base+6*unit} {signal+0*slot+2n} {bright+6*unit}
+ {signal+1*slot} {bright+6*unit} {signal+1*slot+2n} {bright+1*unit}
+ {signal+2*slot} {bright+1*unit} {signal+2*slot+2n} {bright+4*unit}
+ {signal+3*slot} {bright+4*unit} {signal+3*slot+2n} {bright+0*unit}
+ {signal+4*slot} {bright+0*unit} {signal+4*slot+2n} {bright+7*unit}
+ {signal+5*slot} {bright+7*unit} {signal+5*slot+2n} {bright+2*unit}
+ {signal+6*slot} {bright+2*unit} {signal+6*slot+2n} {bright+5*unit}
+ {signal+7*slot} {bright+5*unit} {signal+7*slot+2n} {bright+3*unit})
rstair amp_stair in_stair 1k

* dark: the signal levels are the reset levels in another order
vdark amp_dark 0 pwl(0 {base+0*unit}
+ {reset+1*slot} {base+0*unit} {reset+1*slot+2n} {base+3*unit}
+ {reset+2*slot} {base+3*unit} {reset+2*slot+2n} {base+1*unit}
+ {reset+3*slot} {base+1*unit} {reset+3*slot+2n} {base+5*unit}
+ {reset+4*slot} {base+5*unit} {reset+4*slot+2n} {base+2*unit}
+ {reset+5*slot} {base+2*unit} {reset+5*slot+2n} {base+7*unit}
+ {reset+6*slot} {base+7*unit} {reset+6*slot+2n} {base+4*unit}
+ {reset+7*slot} {base+4*unit} {reset+7*slot+2n} {base+6*unit}
+ {signal+0*slot} {base+6*unit} {signal+0*slot+2n} {dark+6*unit}
+ {signal+1*slot} {dark+6*unit} {signal+1*slot+2n} {dark+1*unit}
+ {signal+2*slot} {dark+1*unit} {signal+2*slot+2n} {dark+4*unit}
+ {signal+3*slot} {dark+4*unit} {signal+3*slot+2n} {dark+0*unit}
+ {signal+4*slot} {dark+0*unit} {signal+4*slot+2n} {dark+7*unit}
+ {signal+5*slot} {dark+7*unit} {signal+5*slot+2n} {dark+2*unit}
+ {signal+6*slot} {dark+2*unit} {signal+6*slot+2n} {dark+5*unit}
+ {signal+7*slot} {dark+5*unit} {signal+7*slot+2n} {dark+3*unit})
rdark amp_dark in_dark 1k

* -----------------------------------------------------------------------------
* Two CMS paths on one sequencer, each with its buffer and ADC load
* -----------------------------------------------------------------------------

xstair in_stair x_stair vcm vdd vddh 0 out_stair cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8
+ cms_path
xbufstair x_stair out_stair vddh 0 vbp_buf vbpc_buf out_buffer

xdark in_dark x_dark vcm vdd vddh 0 out_dark cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8
+ cms_path
xbufdark x_dark out_dark vddh 0 vbp_buf vbpc_buf out_buffer

* ADC sampling loads behind transmission gates that track while sample is high
xlsadc  sample adc_on vdd vddh 0 level_shifter
xinvadc sample_bar sample vdd 0 sg13g2_inv_1
xlsadcb sample_bar adc_off vdd vddh 0 level_shifter
xmstairn out_stair adc_on adc_stair 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmstairp out_stair adc_off adc_stair vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcstair  adc_stair 0 cap_cmim w=25.8u l=25.8u
xmdarkn  out_dark adc_on adc_dark 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmdarkp  out_dark adc_off adc_dark vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcdark   adc_dark 0 cap_cmim w=25.8u l=25.8u

* XSPICE cuts the transient tolerance to 1 unless told otherwise
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_stair) v(x_stair) v(out_stair) v(in_dark) v(x_dark) v(out_dark) v(vcm) v(sample)
+ v(xstair.s0) v(xstair.s1) v(xstair.s2) v(xstair.s3) v(xstair.s4) v(xstair.s5) v(xstair.s6)
+ v(xstair.s7) v(xstair.s8)
+ v(xdark.s0) v(xdark.s1) v(xdark.s2) v(xdark.s3) v(xdark.s4) v(xdark.s5) v(xdark.s6)
+ v(xdark.s7) v(xdark.s8)
* one line from power-up: zero + 1362 cycles
tran 5n 28.8u
linearize
wrdata cms_wave.txt v(in_stair) v(x_stair) v(out_stair) v(in_dark) v(x_dark) v(out_dark) v(vcm)
+ v(sample)
+ v(xstair.s0) v(xstair.s1) v(xstair.s2) v(xstair.s3) v(xstair.s4) v(xstair.s5) v(xstair.s6)
+ v(xstair.s7) v(xstair.s8)
+ v(xdark.s0) v(xdark.s1) v(xdark.s2) v(xdark.s3) v(xdark.s4) v(xdark.s5) v(xdark.s6)
+ v(xdark.s7) v(xdark.s8)
.endc
.end
