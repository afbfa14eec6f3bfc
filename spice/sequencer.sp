* =============================================================================
* sequencer.sp: cms_sequencer in d_cosim behind kit buffers
* =============================================================================

.subckt sequencer CLK RST_N START ORD1 ORD0 GAIN64
+ PIX_RST PIX_TX AZ CMS0 CMS1 CMS2 CMS3 CMS4 CMS5 CMS6 CMS7 CMS8 SAMPLE BUSY
+ TRANSPARENT VDD VSS CLAMP

* -----------------------------------------------------------------------------
* Logic in Icarus
* -----------------------------------------------------------------------------

* The bridges and the co-simulation get 1 ps delays, because XSPICE would
* otherwise add 1 ns to every edge.
ain [CLK RST_N START ORD1 ORD0 GAIN64 TRANSPARENT]
+ [clk_d rst_d start_d ord1_d ord0_d gain_d transp_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [clk_d rst_d start_d ord1_d ord0_d gain_d transp_d]
+ [pix_rst_d pix_tx_d az_d cms8_d cms7_d cms6_d cms5_d cms4_d cms3_d cms2_d cms1_d cms0_d sample_d busy_d
+ clamp_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cms_sequencer.vvp"] delay=1p

aout [pix_rst_d pix_tx_d az_d cms8_d cms7_d cms6_d cms5_d cms4_d cms3_d cms2_d cms1_d cms0_d sample_d busy_d
+ clamp_d]
+ [pix_rst_a pix_tx_a az_a cms8_a cms7_a cms6_a cms5_a cms4_a cms3_a cms2_a cms1_a cms0_a sample_a busy_a
+ clamp_a] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------

xout_pix_rst PIX_RST pix_rst_a VDD VSS sg13g2_buf_2
xout_pix_tx  PIX_TX  pix_tx_a  VDD VSS sg13g2_buf_2
xout_az      AZ      az_a      VDD VSS sg13g2_buf_2
xout_cms0    CMS0    cms0_a    VDD VSS sg13g2_buf_2
xout_cms1    CMS1    cms1_a    VDD VSS sg13g2_buf_2
xout_cms2    CMS2    cms2_a    VDD VSS sg13g2_buf_2
xout_cms3    CMS3    cms3_a    VDD VSS sg13g2_buf_2
xout_cms4    CMS4    cms4_a    VDD VSS sg13g2_buf_2
xout_cms5    CMS5    cms5_a    VDD VSS sg13g2_buf_2
xout_cms6    CMS6    cms6_a    VDD VSS sg13g2_buf_2
xout_cms7    CMS7    cms7_a    VDD VSS sg13g2_buf_2
xout_cms8    CMS8    cms8_a    VDD VSS sg13g2_buf_2
xout_sample  SAMPLE  sample_a  VDD VSS sg13g2_buf_2
xout_busy    BUSY    busy_a    VDD VSS sg13g2_buf_2
xout_clamp   CLAMP   clamp_a   VDD VSS sg13g2_buf_2

.ends sequencer
