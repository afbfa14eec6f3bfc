* =============================================================================
* cms_path.sp: CMS network with its gate level shifters
* =============================================================================

.subckt cms_path IN OUT VCM VDD VDDH VSS SHIELD CMS0 CMS1 CMS2 CMS3 CMS4 CMS5
+ CMS6 CMS7 CMS8

* gate level shifters
xls0 CMS0 S0 VDD VDDH VSS level_shifter
xls1 CMS1 S1 VDD VDDH VSS level_shifter
xls2 CMS2 S2 VDD VDDH VSS level_shifter
xls3 CMS3 S3 VDD VDDH VSS level_shifter
xls4 CMS4 S4 VDD VDDH VSS level_shifter
xls5 CMS5 S5 VDD VDDH VSS level_shifter
xls6 CMS6 S6 VDD VDDH VSS level_shifter
xls7 CMS7 S7 VDD VDDH VSS level_shifter
xls8 CMS8 S8 VDD VDDH VSS level_shifter

* The dummy on OUT takes the inverse of CMS7. Four delay cells hold it open
* until S7 has fallen, because the shifters rise faster than they fall.
xinv9  CMS7_BAR    CMS7        VDD VSS sg13g2_inv_1
xdly9a CMS7_DELAY1 CMS7_BAR    VDD VSS sg13g2_dlygate4sd3_1
xdly9b CMS7_DELAY2 CMS7_DELAY1 VDD VSS sg13g2_dlygate4sd3_1
xdly9c CMS7_DELAY3 CMS7_DELAY2 VDD VSS sg13g2_dlygate4sd3_1
xdly9d CMS7_LATE   CMS7_DELAY3 VDD VSS sg13g2_dlygate4sd3_1
xls9   CMS7_LATE   S9          VDD VDDH VSS level_shifter

* averager and subtractor
xnet IN OUT VCM VSS SHIELD S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 cms_net

.ends cms_path
