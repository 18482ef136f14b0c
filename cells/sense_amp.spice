.subckt sense_amp sae saeb pre_n inp inn dout vdd vss mm_input=1 mm_load=1 mm_second=1

* input level shift
* The input gates are reset to a bias about a threshold above ground while pre_n is low and float
* during the access, so the split that forms on the data lines after the wordline rises reaches them
* through the coupling capacitors. The top plates are the gates and the bottom plates the data lines,
* so the bottom plate's parasitic loads the lines and not the input gates.
* Each capacitor is drawn as two halves in common centroid on the axis, 4.5 um wide to fit the core's
* width. Two halves make 217.9 fF with the kit's area and edge terms, as the 12 um square did.
xcouplep_upper gatep inp cap_cmim w=4.5u l=15.9u $ half of 218 fF, about 0.82 of the split reaches the gates with the input pair on
xcouplep_lower gatep inp cap_cmim w=4.5u l=15.9u $ other half, diagonal to the upper one
xcouplen_upper gaten inn cap_cmim w=4.5u l=15.9u $ half of 218 fF, mirror of xcouplep_upper
xcouplen_lower gaten inn cap_cmim w=4.5u l=15.9u $ other half, diagonal to the upper one

* release buffer
* Only the small clamps, the data-line equalizer and the bias feed hang on pre_n. The gate equalizer
* and the bias switch are driven from here, and reset is the first stage's output.
xreleasen reset pre_n vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_input} $ strong pull-down, switches low on the rising pre_n
xreleasep reset pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_input} $ rises through the precharge, where it has nanoseconds
xequaloffn equalize_p reset vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_input} $ turns the equalizer on through the precharge
xequaloffp equalize_p reset vdd vdd sg13_lv_pmos w=3u l=0.13u mm_ok={mm_input} $ opens the 8u equalizer before the wordline rises at ff

* clamps
* The gates are switched by PMOS alone. A write drives one gate about 0.3 V below ground, where an
* NMOS clamp or equalizer whose gate is at ground conducts and moves the charge on the coupling
* capacitor, and that charge was still on the gates when the next read started (ss_1p08V_m40C).
xclamppp gatep pre_n bias vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ restores the common level, off first as pre_n rises
xclamppn gaten pre_n bias vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ restores the common level, off first as pre_n rises

* gate equalizer
* At ss_1p08V_m40C the gates sit only about 0.1 V above the PMOS threshold, and the equalizer clears
* the charge that a write leaves across the coupling capacitors within the precharge only at 8u.
xgateequalp1 gatep equalize_p gaten vdd sg13_lv_pmos w=4u l=0.13u mm_ok={mm_input} $ half, source on gatep
xgateequalp2 gaten equalize_p gatep vdd sg13_lv_pmos w=4u l=0.13u mm_ok={mm_input} $ mirrored half, source on gaten

* release compensation
* The PMOS switches release positive charge onto the floating gates, which the coupling capacitors
* pass to the data lines and the selected bitlines. reset falls with the release, and these capacitors
* take about as much back, which cut the highest bitline at sf_1p08V_m40C from 51 to 25 mV.
xcompp gatep reset cap_cmim w=1.25u l=1.25u $ 2.5 fF, with about 0.8 fF of wire beside it
xcompn gaten reset cap_cmim w=1.25u l=1.25u $ 2.5 fF, with about 0.8 fF of wire beside it

* data-line equalizer
xequalize inp pre_n inn vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_input} $ clears the data-line differential within the precharge

* bias
* The feed and the diode run only while pre_n is low, when the clamps take their charge from the bias,
* and the capacitor holds the level through the access. A feed that ran all the time made the read
* energy grow with the clock period, past 1.0 pJ at 50 ns.
xbiasfeed bias pre_n vdd vdd sg13_lv_pmos w=0.15u l=4u mm_ok={mm_input} $ weak feed, about 1.3 uA during the precharge
xbiasdiode bias bias diode_source vss sg13_lv_nmos w=0.15u l=4u mm_ok={mm_input} $ diode, puts the input gates about 0.15 V above an NMOS threshold
xbiasswitch diode_source reset vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_input} $ opens the diode during the access, about 10 mV of drop
xbiascap bias vss cap_cmim w=8u l=8u $ holds the bias while the gates take their reset charge

* first stage
xtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u mm_ok={mm_input} $ stiff, holds the tail near 25 mV so that the NMOS latch keeps its gate drive, 4u for the read energy at about a tenth less gain than 6u
xinp di gatep tail vss sg13_lv_nmos w=7u l=0.6u mm_ok={mm_input} $ halves of 3.5u, 2.1 um2 each for the 3.5 mV input share
xinn dib gaten tail vss sg13_lv_nmos w=7u l=0.6u mm_ok={mm_input} $ halves of 3.5u, 2.1 um2 each for the 3.5 mV input share
xprep di sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_input} $ resets di within the precharge phase, light on di
xpren dib sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_input} $ resets dib within the precharge phase, light on dib

* load latch
xlatchnp di dib tail vss sg13_lv_nmos w=0.7u l=1u mm_ok={mm_load} $ fingers of 0.35u/1u, two a side, 0.73 mV a finger at ff, light on di
xlatchnn dib di tail vss sg13_lv_nmos w=0.7u l=1u mm_ok={mm_load} $ fingers of 0.35u/1u, two a side, 0.73 mV a finger at ff, light on dib
xlatchpp di dib vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ halves of 2u, at 3u the 1 mV decisions missed at sf_1p08V_m40C
xlatchpn dib di vdd vdd sg13_lv_pmos w=4u l=0.5u mm_ok={mm_load} $ halves of 2u, at 3u the 1 mV decisions missed at sf_1p08V_m40C

* second stage
xtail2 top saeb vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_second} $ sets the second-stage regeneration speed
xsetp sp sn top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xsetn sn sp top vdd sg13_lv_pmos w=2u l=0.25u mm_ok={mm_second} $ second-stage latch, offset divided by the first-stage gain
xholdp sp sn vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xholdn sn sp vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ second-stage latch, 0.5 um2 against its threshold mismatch
xresetp sp di vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ holds the output low in reset, 0.5 um2, light on di
xresetn sn dib vss vss sg13_lv_nmos w=1u l=0.5u mm_ok={mm_second} $ holds the output low in reset, 0.5 um2, light on dib

* early start
* The second stage's tail also opens once one of di and dib has fallen well below the other, so that a
* read's split does not wait for saeb. saeb stays the latest start, for inputs near the offset whose first
* stage is still resolving. The detector's first inverters switch at 0.51 to 0.63 V over the corners, and
* the gate that joins them answers only to one of di and dib high and the other low, so the fall of both
* together at the start of the decision does not open the tail.
xdetectp di_n di vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_second} $ strong against the long NMOS, raises the switching point
xdetectn di_n di vss vss sg13_lv_nmos w=0.15u l=0.5u mm_ok={mm_second} $ long and narrow, little load on di
xdetectbp dib_n dib vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_second} $ strong against the long NMOS, raises the switching point
xdetectbn dib_n dib vss vss sg13_lv_nmos w=0.15u l=0.5u mm_ok={mm_second} $ long and narrow, little load on dib
xrestorep di_high di_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_second} $ drives two gates of the ready gate
xrestoren di_high di_n vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_second} $ minimum
xrestorebp dib_high dib_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_second} $ drives two gates of the ready gate
xrestorebn dib_high dib_n vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_second} $ minimum
xreadyn1 ready_n di_high ready_mid1 vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ di high and dib low
xreadyn2 ready_mid1 dib_n ready_foot vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ di high and dib low
xreadyn3 ready_n di_n ready_mid2 vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ di low and dib high
xreadyn4 ready_mid2 dib_high ready_foot vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ di low and dib high
xreadyfoot ready_foot sae vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ only while sae is high
xreadyp1 ready_top di_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ pull-up of the ready gate
xreadyp2 ready_top dib_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ pull-up of the ready gate
xreadyp3 ready_n di_n ready_top vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ pull-up of the ready gate
xreadyp4 ready_n dib_high ready_top vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ pull-up of the ready gate
xreadyreset ready_n sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm_second} $ holds the early start off through the reset
xearly top ready_n vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok={mm_second} $ as strong as the saeb tail, so the access gains its full time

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
xdoutn dout qb vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_second} $ drives a flip-flop D input and wire
xdoutp dout qb vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_second} $ drives a flip-flop D input and wire

.ends sense_amp
