.subckt sense_amp sae saeb inp inn dout vdd vss
X0 di inp tail vss sg13_lv_nmos w=5u l=0.6u
.ends sense_amp
