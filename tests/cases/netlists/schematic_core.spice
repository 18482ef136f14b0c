.subckt core pre_n sae saeb dl dlb dout vdd vss mm_input=1
xcolumns pre_n dl dlb vdd vss core_columns
xsa sae saeb dl dlb dout vdd vss sense_amp mm_input={mm_input}
.ends core
