divshare line bench: whole chain from power-up, order 8 gain 64, order 2 gain 16, order 4 gain 16

.include ../spice/divshare.sp
.include ../spice/cms_path.sp
.include ../spice/sequencer.sp

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------

* line starts, cycle length and the sequencer's slot plan
.param cycle  = 20n
.param start1 = 3.005u
.param start2 = 31.505u
.param start3 = 40.005u
.param tstop  = 49.6u

* first cycle of each line: the clock edge after the one that takes start
.param zero1 = {start1 + 35n}
.param zero2 = {start2 + 35n}
.param zero3 = {start3 + 35n}

* staircase steps land three cycles into each slot's track
.param a64 = {zero1 + 133*cycle}
.param b64 = {zero1 + 757*cycle}
.param a2  = {zero2 + 93*cycle}
.param b2  = {zero2 + 203*cycle}
.param a3  = {zero3 + 93*cycle}
.param b3  = {zero3 + 253*cycle}

* staircase volts per 17 mV unit at the amplifier output, and transfer currents
.param unit64 = -12m
.param unit16 = -48m
.param itx64  = 2.4n
.param itx16  = 9.6n

* -----------------------------------------------------------------------------
* Supplies from power-up, 1 Ohm source resistance
* -----------------------------------------------------------------------------

vdd  vdd_source  0 pwl(0 0 1u {vdd})
rdd  vdd_source  vdd 1
vddh vddh_source 0 pwl(0 0 1u {vddh})
rddh vddh_source vddh 1

* bias current from the pixel supply, 10 MOhm across it
iref vddh iref pwl(0 0 1u 10u)
rref iref 0 10meg

* -----------------------------------------------------------------------------
* Clock and static inputs of the sequencer, through 50 Ohm
* -----------------------------------------------------------------------------

vclk  clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n {cycle})
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
rrst  rst_source rst_n 50
vstart start_source 0 pwl(0 0 {start1} 0 {start1+0.2n} {vdd} {start1+20n} {vdd} {start1+20.2n} 0
+ {start2} 0 {start2+0.2n} {vdd} {start2+20n} {vdd} {start2+20.2n} 0
+ {start3} 0 {start3+0.2n} {vdd} {start3+20n} {vdd} {start3+20.2n} 0)
rstart start_source start 50
vord1 ord1_source 0 pwl(0 0 1u {vdd} 31u {vdd} 31.002u 0 39.5u 0 39.502u {vdd})
rord1 ord1_source ord1 50
vord0 ord0_source 0 pwl(0 0 1u {vdd})
rord0 ord0_source ord0 50
vgain gain_source 0 pwl(0 0 1u {vdd} 31u {vdd} 31.002u 0)
rgain gain_source g64 50
rtransparent transparent 0 50

xsequencer clk rst_n start ord1 ord0 g64 pix_rst pix_tx az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8
+ sample busy transparent vdd 0 sequencer

* -----------------------------------------------------------------------------
* Sense node: 1.5 fF floating diffusion, reset switch, transfer charge, staircase
* -----------------------------------------------------------------------------

xcfd   fd 0 cparasitic c=1.5f
xlsrst pix_rst rst_gate vdd vddh 0 level_shifter
xmrst  fd rst_gate fd_reset 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vfdr   fd_reset 0 0.95

* transfer: charge out of the sense node while pix_tx is high
vtx  tx_amplitude 0 pwl(0 0 1u {itx64} 31u {itx64} 31.002u {itx16})
btx  fd 0 i = v(tx_amplitude) * 0.5 * (1 + tanh((v(pix_tx) - 0.6) / 0.05))

* staircase through 0.1 fF: unequal steps, the signal pattern no copy of the reset one
xcst stair fd cparasitic c=0.1f
vstair stair 0 pwl(0 0
+ {a64+1*68*cycle} {0*unit64} {a64+1*68*cycle+2n} {3*unit64}
+ {a64+2*68*cycle} {3*unit64} {a64+2*68*cycle+2n} {1*unit64}
+ {a64+3*68*cycle} {1*unit64} {a64+3*68*cycle+2n} {5*unit64}
+ {a64+4*68*cycle} {5*unit64} {a64+4*68*cycle+2n} {2*unit64}
+ {a64+5*68*cycle} {2*unit64} {a64+5*68*cycle+2n} {7*unit64}
+ {a64+6*68*cycle} {7*unit64} {a64+6*68*cycle+2n} {4*unit64}
+ {a64+7*68*cycle} {4*unit64} {a64+7*68*cycle+2n} {6*unit64}
+ {b64+1*68*cycle} {6*unit64} {b64+1*68*cycle+2n} {1*unit64}
+ {b64+2*68*cycle} {1*unit64} {b64+2*68*cycle+2n} {4*unit64}
+ {b64+3*68*cycle} {4*unit64} {b64+3*68*cycle+2n} {0*unit64}
+ {b64+4*68*cycle} {0*unit64} {b64+4*68*cycle+2n} {7*unit64}
+ {b64+5*68*cycle} {7*unit64} {b64+5*68*cycle+2n} {2*unit64}
+ {b64+6*68*cycle} {2*unit64} {b64+6*68*cycle+2n} {5*unit64}
+ {b64+7*68*cycle} {5*unit64} {b64+7*68*cycle+2n} {3*unit64}
+ {start2} {3*unit64} {start2+2n} 0
+ {a2+1*25*cycle} {0*unit16} {a2+1*25*cycle+2n} {3*unit16}
+ {b2+0*25*cycle} {3*unit16} {b2+0*25*cycle+2n} {2*unit16}
+ {b2+1*25*cycle} {2*unit16} {b2+1*25*cycle+2n} {0*unit16}
+ {start3} {0*unit16} {start3+2n} 0
+ {a3+1*25*cycle} {0*unit16} {a3+1*25*cycle+2n} {3*unit16}
+ {a3+2*25*cycle} {3*unit16} {a3+2*25*cycle+2n} {1*unit16}
+ {a3+3*25*cycle} {1*unit16} {a3+3*25*cycle+2n} {2*unit16}
+ {b3+1*25*cycle} {2*unit16} {b3+1*25*cycle+2n} {0*unit16}
+ {b3+2*25*cycle} {0*unit16} {b3+2*25*cycle+2n} {3*unit16}
+ {b3+3*25*cycle} {3*unit16} {b3+3*25*cycle+2n} {1*unit16})

* -----------------------------------------------------------------------------
* Pixel, chain, column line and ADC load
* -----------------------------------------------------------------------------

vsel sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p
xdut col out iref vdd vddh 0 g64 az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 divshare

* ADC sampling load behind a transmission gate that tracks while sample is high
xlsadc  sample adc_on vdd vddh 0 level_shifter
xinvadc sample_bar sample vdd 0 sg13g2_inv_1
xlsadcb sample_bar adc_off vdd vddh 0 level_shifter
xmadcn  out adc_on adc 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmadcp  out adc_off adc vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcadc   adc 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
+ i(vdd) i(vddh)
tran 1n {tstop}

* power over the order-8 gain-64 line, both supplies, bias current included
let pcore = -v(vdd_source) * i(vdd)
let ppixel = -v(vddh_source) * i(vddh)
meas tran pvdd  avg pcore  from={zero1} to={zero1+1358*cycle}
meas tran pvddh avg ppixel from={zero1} to={zero1+1358*cycle}
let power = (pvdd + pvddh) * 1000
echo "power_mw = $&power"
echo "power_core_mw = $&pvdd" 

linearize 2n
wrdata line_wave.txt v(busy) v(sample) v(out) v(adc) v(col) v(vddh) v(xdut.aout) v(xdut.x) v(xdut.vcm)
+ v(xdut.xcms.s0) v(xdut.xcms.s1) v(xdut.xcms.s2) v(xdut.xcms.s3) v(xdut.xcms.s4) v(xdut.xcms.s5)
.endc
.end
