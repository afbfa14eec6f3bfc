* =============================================================================
* divshare.sp: column readout top level
* =============================================================================

.subckt divshare COL OUT IREF VDD VDDH VSS G64 AZ CMS0 CMS1 CMS2 CMS3 CMS4 CMS5 CMS6 CMS7 CMS8
+ CLAMP BUSY

* bias
xbias IREF VDD VDDH VSS VBN VBNC VBP VBPC VBP_COL VBPC_COL VBP_BUF VBPC_BUF VREF VOREF VCM bias_tree

* Column current source. Its gate tracks VBP_COL while idle and through
* autozero, and is held from the autozero release to the end of the line.
* Held from power-up instead, the gate would start at VDDH and leave the
* column line uncharged for the first line.
xhold_az   AZ_N AZ VDD VSS sg13g2_inv_1
xhold_nand TRACK BUSY AZ_N VDD VSS sg13g2_nand2_1
xhold_inv  HOLD_C TRACK VDD VSS sg13g2_inv_1
xhold_ls   HOLD_C HOLD VDD VDDH VSS level_shifter
xhold_lsn  TRACK HOLD_N VDD VDDH VSS level_shifter
xsource VDDH COL VBPC_COL VBP_COL HOLD HOLD_N col_source

* column amplifier
xamp VDD VSS COL AOUT VREF VOREF VBP VBPC VBNC VBN AZ G64 col_amp

* overflow clamp, on during the reset samples
xclamp AOUT VCM VBN CLAMP VDD VSS out_clamp

* averaging and subtraction; the plate shield follows the buffer output
xcms AOUT X VCM VDD VDDH VSS OUT CMS0 CMS1 CMS2 CMS3 CMS4 CMS5 CMS6 CMS7 CMS8 cms_path

* output buffer
xbuffer X OUT VDDH VSS VBP_BUF VBPC_BUF out_buffer

.ends divshare
