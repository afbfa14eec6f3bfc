divshare settle bench: 250 mV output step after autozero at gain 16 and 64

* =============================================================================
* settle.sp: column amplifier settling to 0.1 %
* =============================================================================

* -----------------------------------------------------------------------------
* Plan (post_settle.tcl reads tstep; release 2 us, window ends 6 us)
* -----------------------------------------------------------------------------

.param taz    = 2u
.param tstep  = 3u
.param col    = 2.3
.param dvin16 = 15.625m
.param dvin64 = 3.906m

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd 1
Vvddh  vddh_s 0 {vddh}
Rvddh  vddh_s vddh 1

* one bias tree for each amplifier, as on the chip, so that no kick passes between them
Iref16  0 iref16 10u
Rref16  iref16 0 10Meg
xbias16 iref16 vdd vddh 0 vbn16 vbnc16 vbp16 vbpc16 vbp_col16 vbpc_col16 vbp_buf16 vbpc_buf16 vref16 voref16 vcm16 bias_tree

Iref64  0 iref64 10u
Rref64  iref64 0 10Meg
xbias64 iref64 vdd vddh 0 vbn64 vbnc64 vbp64 vbpc64 vbp_col64 vbpc_col64 vbp_buf64 vbpc_buf64 vref64 voref64 vcm64 bias_tree

* -----------------------------------------------------------------------------
* Controls, 1 ns edges through 1 kOhm, static levels of both rails
* -----------------------------------------------------------------------------

Vaz    az_s  0 PWL(0 {vdd} {taz} {vdd} {taz+1n} 0)
Raz    az_s  az 1k
Vhigh  high_s 0 {vdd}
Rhigh  high_s high 1k
Vlow   low_s 0 0
Rlow   low_s low 1k
Vhighh highh_s 0 {vddh}
Rhighh highh_s highh 1k

* -----------------------------------------------------------------------------
* Input steps with a 1 ns edge through 50 Ohm onto the 2 pF line. The row
* judges the amplifier's own settling; the pixel follower's charging of the
* line is the line bench's.
* -----------------------------------------------------------------------------

Vcol16 c16_s 0 PWL(0 {col} {tstep} {col} {tstep+1n} {col-dvin16})
Rcol16 c16_s col16 50
Xline16 col16 0 cparasitic c=2p

Vcol64 c64_s 0 PWL(0 {col} {tstep} {col} {tstep+1n} {col-dvin64})
Rcol64 c64_s col64 50
Xline64 col64 0 cparasitic c=2p

* -----------------------------------------------------------------------------
* Amplifiers, each loaded as the chain loads it in the first reset sample:
* the output clamp with CLAMP low, the CMS network with its track switch,
* the first holder's switch and the output reset closed, the output buffer,
* and the ADC's sampling switch open. The network's gates are held at the
* level shifters' static levels, so that no latch enters the operating point.
* -----------------------------------------------------------------------------

xamp16   vdd 0 col16 out16 vref16 voref16 vbp16 vbpc16 vbnc16 vbn16 az low col_amp
xclamp16 out16 vcm16 vbn16 low vdd 0 out_clamp
xcms16   out16 x16 vcm16 0 buf16 highh highh low low low low low highh low low cms_net
xbuf16   x16 buf16 vddh 0 vbp_buf16 vbpc_buf16 out_buffer
xmadcn16 buf16 low adc16 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmadcp16 buf16 highh adc16 vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcadc16  adc16 0 cap_cmim w=25.8u l=25.8u

xamp64   vdd 0 col64 out64 vref64 voref64 vbp64 vbpc64 vbnc64 vbn64 az high col_amp
xclamp64 out64 vcm64 vbn64 low vdd 0 out_clamp
xcms64   out64 x64 vcm64 0 buf64 highh highh low low low low low highh low low cms_net
xbuf64   x64 buf64 vddh 0 vbp_buf64 vbpc_buf64 out_buffer
xmadcn64 buf64 low adc64 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmadcp64 buf64 highh adc64 vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcadc64  adc64 0 cap_cmim w=25.8u l=25.8u

* The open holders and the ADC's sampling capacitor float behind their
* switches, as in a line. They start at a reset sample's level and at the
* buffer's output level; left to the operating point alone they stopped
* every gmin and source step.
.ic v(xcms16.n2)=0.45 v(xcms16.n3)=0.45 v(xcms16.n4)=0.45 v(xcms16.n5)=0.45 v(adc16)=1.75
.ic v(xcms64.n2)=0.45 v(xcms64.n3)=0.45 v(xcms64.n4)=0.45 v(xcms64.n5)=0.45 v(adc64)=1.75

.save v(out16) v(out64)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 6u 2.5u
wrdata settle_wave.txt v(out16) v(out64)
.endc

.end
