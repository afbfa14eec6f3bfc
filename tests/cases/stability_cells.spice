* two-stage cell and a follower, with a continuation line
.subckt amp VDD VSS INP INN OUT
XM1 d1 INP tail VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XM2 g2 INN tail VDD sg13_lv_pmos w=4u l=1u
+ ng=1 m=1
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XM4 g2 d1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XM5 OUT g2 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM6 OUT bias VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM7 tail bias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XR1 bias VSS VSS rppd w=0.5u l=10u m=1 b=0
XC1 g2 OUT cap_cmim w=5u l=5u m=1
.ends amp
.subckt follower VDD VSS IN OUT
XA od IN o1 o1 sg13_hv_pmos w=4u l=1u ng=1 m=1
XB OUT OUT o1 o1 sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends
