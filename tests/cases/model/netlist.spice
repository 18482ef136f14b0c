* a flat core and a hierarchical one, as the benches receive them
.subckt core dl dlb sae vdd vss mm_input=1 mm_load=1 mm_second=1 mm_periphery=1
X1 xsa_di xsa_gatep xsa_tail vss sg13_lv_nmos w=2.5u l=0.6u mm_ok={mm_input}
X2 vss vss vss vss sg13_lv_nmos w=2.5u l=0.6u
X3 dl pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm_periphery}
X4 select pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_periphery}
X5 xsa_sp xsa_di vss vss sg13_lv_nmos w=2u
+ l=0.5u mm_ok={mm_second}
.ends core

.subckt pair in out tail vss mm_input=1
xdevice out in tail vss sg13_lv_nmos w=5u l=0.6u mm_ok={mm_input}
.ends pair

.subckt hierarchy gatep di vss mm_input=1
xsa gatep di node vss pair mm_input={mm_input}
xtimer node vss vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_timer}
.ends hierarchy
