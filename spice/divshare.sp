* =============================================================================
* divshare.sp: column readout top level
* =============================================================================

.subckt divshare COL OUT IREF VDD VDDH VSS G64 AZ CMS0 CMS1 CMS2 CMS3 CMS4 CMS5 CMS6 CMS7 CMS8
+ CLAMP

* bias
xbias IREF VDD VDDH VSS VBN VBNC VBP VBPC VBP_COL VBPC_COL VBP_BUF VBPC_BUF VREF VOREF VCM bias_tree

* column current source
xsource VDDH COL VBPC_COL VBP_COL col_source

* column amplifier
xamp VDD VSS COL AOUT VREF VOREF VBP VBPC VBNC VBN AZ G64 col_amp

* overflow clamp, on during the reset samples
xclamp AOUT VCM VBN CLAMP VDD VSS out_clamp

* averaging and subtraction; the plate shield follows the buffer output
xcms AOUT X VCM VDD VDDH VSS OUT CMS0 CMS1 CMS2 CMS3 CMS4 CMS5 CMS6 CMS7 CMS8 cms_path

* output buffer
xbuffer X OUT VDDH VSS VBP_BUF VBPC_BUF out_buffer

.ends divshare
