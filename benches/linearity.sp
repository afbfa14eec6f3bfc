divshare linearity bench: stepped DC sweep of the sense node at gain 16, cms_net transparent

.include ../spice/divshare.sp
.include ../spice/cms_path.sp

* -----------------------------------------------------------------------------
* Sweep plan: autozero at the reset level once the column line has charged,
* then 16 steps of 1 mV down
* -----------------------------------------------------------------------------

.param release = 6u
.param first   = 7u
.param dwell   = 1.2u
.param reset_level = 0.85
.param step_size   = 1m

* -----------------------------------------------------------------------------
* Supplies with 1 Ohm source resistance, bias current through 10 MOhm
* -----------------------------------------------------------------------------

vdd  vdd_source  0 pwl(0 0 1u {vdd})
rdd  vdd_source  vdd 1
vddh vddh_source 0 pwl(0 0 1u {vddh})
rddh vddh_source vddh 1
iref vddh iref pwl(0 0 1u 10u)
rref iref 0 10meg

* -----------------------------------------------------------------------------
* Controls: gain 16, autozero until release, transparent network
* -----------------------------------------------------------------------------

rg64   g64 0 50
vaz    az_source 0 pwl(0 0 1u {vdd} {release} {vdd} {release+0.2n} 0)
raz    az_source az 50
vtrack track_source 0 pwl(0 0 1u {vdd})
rtrack track_source cms0 50
rthrough track_source cms8 50
rcms1 cms1 0 50
rcms2 cms2 0 50
rcms3 cms3 0 50
rcms4 cms4 0 50
rcms5 cms5 0 50
rcms6 cms6 0 50
rcms7 cms7 0 50

* -----------------------------------------------------------------------------
* Sense node driven in steps through 1 kOhm, chain and loads
* -----------------------------------------------------------------------------

vfd fd_source 0 pwl(0 {reset_level}
+ {first+0*dwell} {reset_level- 0*step_size} {first+0*dwell+1n} {reset_level- 1*step_size}
+ {first+1*dwell} {reset_level- 1*step_size} {first+1*dwell+1n} {reset_level- 2*step_size}
+ {first+2*dwell} {reset_level- 2*step_size} {first+2*dwell+1n} {reset_level- 3*step_size}
+ {first+3*dwell} {reset_level- 3*step_size} {first+3*dwell+1n} {reset_level- 4*step_size}
+ {first+4*dwell} {reset_level- 4*step_size} {first+4*dwell+1n} {reset_level- 5*step_size}
+ {first+5*dwell} {reset_level- 5*step_size} {first+5*dwell+1n} {reset_level- 6*step_size}
+ {first+6*dwell} {reset_level- 6*step_size} {first+6*dwell+1n} {reset_level- 7*step_size}
+ {first+7*dwell} {reset_level- 7*step_size} {first+7*dwell+1n} {reset_level- 8*step_size}
+ {first+8*dwell} {reset_level- 8*step_size} {first+8*dwell+1n} {reset_level- 9*step_size}
+ {first+9*dwell} {reset_level- 9*step_size} {first+9*dwell+1n} {reset_level-10*step_size}
+ {first+10*dwell} {reset_level-10*step_size} {first+10*dwell+1n} {reset_level-11*step_size}
+ {first+11*dwell} {reset_level-11*step_size} {first+11*dwell+1n} {reset_level-12*step_size}
+ {first+12*dwell} {reset_level-12*step_size} {first+12*dwell+1n} {reset_level-13*step_size}
+ {first+13*dwell} {reset_level-13*step_size} {first+13*dwell+1n} {reset_level-14*step_size}
+ {first+14*dwell} {reset_level-14*step_size} {first+14*dwell+1n} {reset_level-15*step_size})
rfd fd_source fd 1k

vsel sel 0 0
xpixel fd col sel vddh 0 pixel_sf
xline  col 0 cparasitic c=2p
xdut col out iref vdd vddh 0 g64 az cms0 cms1 cms2 cms3 cms4 cms5 cms6 cms7 cms8 0 0 divshare
xcadc out 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fd) v(out) v(xdut.aout)
tran 2n 26.2u
linearize
wrdata linearity_wave.txt v(fd) v(out) v(xdut.aout)
.endc
.end
