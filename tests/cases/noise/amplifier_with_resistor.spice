.subckt amplifier sae inp inn out vdd vss
xcouplep gatep inp cap_cmim w=12u l=12u
xcouplen gaten inn cap_cmim w=12u l=12u
xtail tail sae vss vss sg13_lv_nmos w=2u l=0.13u
xinp di gatep tail vss sg13_lv_nmos w=5u l=0.6u $ input pair
xinn dib gaten tail vss sg13_lv_nmos w=5u l=0.6u $ input pair
xloadp di vdd vss rppd w=0.5u l=2u
xloadn dib vdd vss rppd w=0.5u l=2u
xout out di
+ vss vss sg13_lv_nmos w=1u l=0.13u
.ends amplifier
