.subckt sense_amp sae saeb pre_n inp inn dout vdd vss mm_input=1 mm_load=1 mm_second=1

* input level shift
* The input gates are reset to a bias about a threshold above ground while pre_n is low and float
* during the access, so the split that forms on the data lines after the wordline rises reaches them
* through the coupling capacitors. The top plates are the gates and the bottom plates the data lines,
* so the bottom plate's parasitic loads the lines and not the input gates.
* Each capacitor is drawn as two halves in common centroid on the axis, 4.5 um wide to fit the core's
* width. Two halves make 217.9 fF with the kit's area and edge terms, as the 12 um square did.
xcouplep_upper gatep inp cap_cmim w=4.5u l=15.9u $ half of 218 fF, so the gates follow the data lines by 0.96 while the input pair is off
xcouplep_lower gatep inp cap_cmim w=4.5u l=15.9u $ other half, diagonal to the upper one
xcouplen_upper gaten inn cap_cmim w=4.5u l=15.9u $ half of 218 fF, mirror of xcouplep_upper
xcouplen_lower gaten inn cap_cmim w=4.5u l=15.9u $ other half, diagonal to the upper one
xreleasen reset pre_n vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_input} $ releases the reset a gate after pre_n rises, 12 um of clamp and equalizer gates
xreleasep reset pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_input} $ releases the reset a gate after pre_n rises, 12 um of clamp and equalizer gates
xclampp gatep reset bias vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_input} $ settles the last decision out of the gate within the precharge
xclampn gaten reset bias vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_input} $ settles the last decision out of the gate within the precharge
* The NMOS clamps have little overdrive at ss_1p08V_105C, where 1u clamps left 4 to 7 mV of the last read on
* the gates, so PMOS clamps on pre_n are placed beside them and both are 2u wide. Their channel charge
* steps the gates in common by a few millivolts.
xclamppp gatep pre_n bias vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_input} $ carries the reset where the NMOS clamp is nearly off
xclamppn gaten pre_n bias vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_input} $ carries the reset where the NMOS clamp is nearly off
* A write swings one data line to ground, which drives its gate below vss, and the clamps alone left
* about 10 mV between the gates at the release of the next read at ss_1p08V_105C. The gates are shorted
* together while pre_n is low, so no differential of the last access reaches the next one. Near 0.6 V
* the PMOS has the larger gate drive, and 2u devices still left 3 mV. The NMOS is as wide as the PMOS,
* so that their channel charge, which the rise of pre_n and the fall of reset send onto the gates and
* through the coupling capacitors onto the floating data lines, cancels. An 8u PMOS alone lifted the
* bitlines 55 mV above vdd at the start of a read at tt_1p20V_27C.
xgateequalp gatep pre_n gaten vdd sg13_lv_pmos w=8u l=0.13u mm_ok={mm_input} $ with the NMOS, leaves 0.3 mV of a write at ss_1p08V_105C
xgateequaln gatep reset gaten vss sg13_lv_nmos w=8u l=0.13u mm_ok={mm_input} $ as wide as the PMOS, so that their channel charge cancels
* The coupling capacitors load the data-line precharge about eight times over, so the lines settled
* slowly and their differential reached the clamped gates. The lines are equalized here as well.
xequalize inp pre_n inn vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ clears the data-line differential within the precharge
* The feed and the diode run only while pre_n is low, when the clamps take their charge from the bias,
* and the capacitor holds the level through the access. A feed that ran all the time made the read
* energy grow with the clock period, past 1.0 pJ at 50 ns.
xbiasfeed bias pre_n vdd vdd sg13_lv_pmos w=0.15u l=4u mm_ok={mm_input} $ weak feed, about 1.3 uA during the precharge
xbiasdiode bias bias diode_source vss sg13_lv_nmos w=0.15u l=4u mm_ok={mm_input} $ diode, puts the input gates about 0.15 V above an NMOS threshold, 0.62 to 0.68 V at the five corners and 0.54 V at ff_1p08V_105C
xbiasswitch diode_source reset vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_input} $ opens the diode during the access, about 10 mV of drop
xbiascap bias vss cap_cmim w=8u l=8u $ holds the bias while the gates take their reset charge

* first stage
xtail tail sae vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_input} $ strong, holds the tail near ground
xinp di gatep tail vss sg13_lv_nmos w=5u l=0.6u mm_ok={mm_input} $ input pair, saturated down to di near 0.1 V with its gate at the bias
xinn dib gaten tail vss sg13_lv_nmos w=5u l=0.6u mm_ok={mm_input} $ input pair, saturated down to di near 0.1 V with its gate at the bias
xprep di sae vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ resets di within the precharge phase
xpren dib sae vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ resets dib within the precharge phase

* load latch
xlatchnp di dib tail vss sg13_lv_nmos w=1.4u l=0.7u mm_ok={mm_load} $ latch pair beside the input pair, regenerates while the input pair is saturated
xlatchnn dib di tail vss sg13_lv_nmos w=1.4u l=0.7u mm_ok={mm_load} $ latch pair beside the input pair, regenerates while the input pair is saturated
xlatchpp di dib vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ cross-coupled load, holds the high node against its input device
xlatchpn dib di vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ cross-coupled load, holds the high node against its input device

* second stage
xtail2 top saeb vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_second} $ sets the second-stage regeneration speed
xsetp sp sn top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xsetn sn sp top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xholdp sp sn vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xholdn sn sp vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xresetp sp di vss vss sg13_lv_nmos w=2u l=0.5u mm_ok={mm_second} $ holds the output low in reset, 1 um2 since its gate compares di with dib
xresetn sn dib vss vss sg13_lv_nmos w=2u l=0.5u mm_ok={mm_second} $ holds the output low in reset, 1 um2 since its gate compares di with dib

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
