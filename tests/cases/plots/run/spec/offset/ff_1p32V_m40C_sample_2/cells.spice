* core, extracted
.subckt core pre_n sae saeb dl dlb dout vdd vss mm_input=1
X0 xsa_di dl xsa_tail vss sg13_lv_nmos w=5u l=0.6u mm_ok={mm_input}
X1 xsa_q xsa_qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends
