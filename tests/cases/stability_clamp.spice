* limiting loop on an output: follower, pair, mirror, sink with a Miller capacitor
.subckt limiter OUT REF VDD VSS
XMF VDD OUT sa VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMS sa bias VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1 m=1
XMT tail bias2 VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1
XMA da sa tail tail sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMB G REF tail tail sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMNA da da VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMNB G da VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMK OUT G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XCC G OUT cap_cmim w=4u l=4u m=1
XPO OUT VSS cparasitic C=5f
.ends
