* =============================================================================
* line_chain.sp: sources, pixel model, chain and ADC load of the line bench
* =============================================================================

.include ../spice/divshare.sp
.include ../spice/cms_path.sp
.include ../spice/sequencer.sp

* XSPICE cuts the transient tolerance to 1 unless told otherwise
.option xtrtol=7

.param cycle = 20n

* -----------------------------------------------------------------------------
* Supplies from power-up, 1 Ohm source resistance
* -----------------------------------------------------------------------------

vdd  vdd_source  0 pwl(0 0 0.5u {vdd})
rdd  vdd_source  vdd 1
vddh vddh_source 0 pwl(0 0 0.5u {vddh})
rddh vddh_source vddh 1

* bias current from the pixel supply, 10 MOhm across it
iref vddh iref pwl(0 0 0.5u 10u)
rref iref 0 10meg

* -----------------------------------------------------------------------------
* Clock and static inputs of the sequencer, through 50 Ohm
* -----------------------------------------------------------------------------

* The clock is an oscillator's sine, rising through vdd/2 every 20 ns. A
* trapezoid sets four breakpoints a cycle, which tripled the run time; the
* 4 ns time step of the parts places each crossing within a fifth of a cycle.
vclk  clk_source 0 sin({vdd/2} {vdd/2} {1/cycle} 0 0 0)
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrst  rst_source rst_n 50
rtransparent transparent 0 50

xsequencer clk rst_n start ord1 ord0 g64 pix_rst pix_tx az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8
+ sample busy transparent vdd 0 clamp sequencer

* -----------------------------------------------------------------------------
* Sense node: 1.5 fF floating diffusion, reset switch, transfer charge, staircase
* -----------------------------------------------------------------------------

xcfd   fd 0 cparasitic c=1.5f
xlsrst pix_rst rst_gate vdd vddh 0 level_shifter
* long reset device: a short one leaks the sense node back up at 125 C
xmrst  fd rst_gate fd_reset 0 sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* sense-node reset at 0.85 V: with the 4 um^2 follower and the long column
* source, COL must stay near 2.3 V for the source to hold at 3.0 V
vfdr   fd_reset 0 0.85

* transfer: charge out of the sense node while pix_tx is high, amplitude
* from the part's source
btx  fd 0 i = v(tx_amplitude) * 0.5 * (1 + tanh((v(pix_tx) - 0.6) / 0.05))

* staircase through 0.1 fF from the part's source
xcst stair fd cparasitic c=0.1f

* -----------------------------------------------------------------------------
* Pixel, chain, column line and ADC load
* -----------------------------------------------------------------------------

vsel sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p
xdut col out iref vdd vddh 0 g64 az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 clamp busy divshare

* ADC sampling load behind a transmission gate that tracks while sample is high
xlsadc  sample adc_on vdd vddh 0 level_shifter
xinvadc sample_bar sample vdd 0 sg13g2_inv_1
xlsadcb sample_bar adc_off vdd vddh 0 level_shifter
xmadcn  out adc_on adc 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xmadcp  out adc_off adc vddh sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xcadc   adc 0 cap_cmim w=25.8u l=25.8u

