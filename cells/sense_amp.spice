.subckt sense_amp sae saeb inp inn dout vdd vss mm_input=1 mm_load=1 mm_second=1

* first stage
xtail tail sae vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_input} $ strong, holds the tail near ground so the input pair does not bridge di and dib
xinp di inp tail vss sg13_lv_nmos w=1.5u l=2u mm_ok={mm_input} $ input pair, 3 um2 for the 3.5 mV share, long so that its triode load lets the latch gain
xinn dib inn tail vss sg13_lv_nmos w=1.5u l=2u mm_ok={mm_input} $ input pair, 3 um2 for the 3.5 mV share, long so that its triode load lets the latch gain
xprep di sae vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ resets di within the precharge phase
xpren dib sae vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ resets dib within the precharge phase

* load latch
xlatchnp di dib tail vss sg13_lv_nmos w=1u l=1u mm_ok={mm_load} $ latch pair beside the input pair, weak so that its mismatch does not outweigh the input
xlatchnn dib di tail vss sg13_lv_nmos w=1u l=1u mm_ok={mm_load} $ latch pair beside the input pair, weak so that its mismatch does not outweigh the input
xlatchpp di dib vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ cross-coupled load, holds the high node against its input device
xlatchpn dib di vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ cross-coupled load, holds the high node against its input device

* second stage
xtail2 top saeb vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_second} $ sets the second-stage regeneration speed
xsetp sp sn top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xsetn sn sp top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xholdp sp sn vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xholdn sn sp vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xresetp sp di vss vss sg13_lv_nmos w=1u l=0.25u mm_ok={mm_second} $ holds the output low in reset, 0.25 um2 since its gate compares di with dib
xresetn sn dib vss vss sg13_lv_nmos w=1u l=0.25u mm_ok={mm_second} $ holds the output low in reset, 0.25 um2 since its gate compares di with dib

* output buffers
* sp and sn reach the latch through inverters, because a latch gate on sp and sn kicked its flip back
* into the second stage and moved the flip by 0.8 mV with the data of the previous read.
xbufsetn sp_n sp vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ strong pull-down, sets the latch before the winner reaches the rail
xbufsetp sp_n sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ weak pull-up, lowers the switching point
xbufresetn sn_n sn vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ strong pull-down, sets the latch before the winner reaches the rail
xbufresetp sn_n sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ weak pull-up, lowers the switching point

* output latch
xsetq q sp_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ NAND pull-up, sets q when sp rises
xholdq q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ NAND pull-up, holds q
xstackq mid_q sp_n vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ stacked pair, twice the minimum width
xpullq q qb mid_q vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ stacked pair, twice the minimum width
xsetqb qb sn_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ NAND pull-up, sets qb when sn rises
xholdqb qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ NAND pull-up, holds qb
xstackqb mid_qb sn_n vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ stacked pair, twice the minimum width
xpullqb qb q mid_qb vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ stacked pair, twice the minimum width

* output driver
xdoutn dout qb vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_second} $ drives a flip-flop D input and wire
xdoutp dout qb vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_second} $ drives a flip-flop D input and wire

.ends sense_amp
