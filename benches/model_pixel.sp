divshare model pixel bench: follower gain and level shift into the column source

* =============================================================================
* model_pixel.sp: pixel follower transfer at the line's operating point
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias, 1 Ohm source resistance
* -----------------------------------------------------------------------------

vdd  vdd_source  0 {vdd}
rdd  vdd_source  vdd 1
vddh vddh_source 0 {vddh}
rddh vddh_source vddh 1

iref vddh iref 10u
rref iref 0 10meg
xbias iref vdd vddh 0 vbn vbnc vbp vbpc vbp_col vbpc_col vbp_buf vbpc_buf vref voref vcm bias_tree

* -----------------------------------------------------------------------------
* Column source tracking its bias, pixel selected, 2 pF line
* -----------------------------------------------------------------------------

vhold   hold   0 0
vholdn  hold_n 0 {vddh}
xsource vddh col vbpc_col vbp_col hold hold_n col_source

vfd   fd 0 0.85
vsel  sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* sense node from well below the line's level to above its reset level
dc vfd 0.5 1.0 2m
wrdata model_pixel.txt v(col)
.endc
