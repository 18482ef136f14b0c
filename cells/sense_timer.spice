.subckt sense_timer_slow in out vdd vss mm_timer=1 length=1u restore_length=0.13u
xrecover slow in vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ resets the stage quickly while clk is low
xswitch tail in vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ starts the slow fall
xresistor slow vdd tail vss sg13_lv_nmos w=0.15u l={length} mm_ok={mm_timer} $ sets the delay with little switched charge, and tracks the NMOS-driven regeneration of the sense amplifier
xrestoren out slow vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
xrestorep out slow vdd vdd sg13_lv_pmos w=0.3u l={restore_length} mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
.ends sense_timer_slow

.subckt sense_timer_slow_held in reset out vdd vss mm_timer=1 length=1u restore_length=0.13u
xrecover slow reset vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ resets the stage only when the access ends
xresistor slow vdd tail vss sg13_lv_nmos w=0.15u l={length} mm_ok={mm_timer} $ sets the delay with little switched charge
xswitch tail in vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ starts the slow fall
xkeep slow out hold vss sg13_lv_nmos w=0.15u l=0.5u mm_ok={mm_timer} $ holds the stage set after sae falls
xkeepfoot hold reset vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_timer} $ opens the keeper while the reset runs, which it fought for about 3 fJ a read
xrestoren out slow vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
xrestorep out slow vdd vdd sg13_lv_pmos w=0.3u l={restore_length} mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
.ends sense_timer_slow_held

.subckt sense_timer_slow_gated in enable out vdd vss mm_timer=1 length=1u
xrecover slow in vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ resets the stage quickly while clk is low
xhold slow enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ holds the stage idle while enable is low
xresistor slow vdd tail vss sg13_lv_nmos w=0.15u l={length} mm_ok={mm_timer} $ sets the delay with little switched charge
xswitch tail in foot vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ starts the slow fall
xenable foot enable vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ static through the access
xrestoren out slow vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
xrestorep out slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
.ends sense_timer_slow_gated

.subckt sense_timer_inverter a y vdd vss mm_timer=1 wn=0.5u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ logic inverter, sized by the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm_timer} $ its rise is never timed, end_n rises in the reset and robust_n is static
.ends sense_timer_inverter

.subckt sense_timer_nand3 late rise early y vdd vss mm_timer=1 wn=1.5u wearly=0.6u wp=1.2u whold=0.3u
xnlate y late mid1 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three high, the timed fall
xnrise mid1 rise mid2 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three high, the timed fall
xnearly mid2 early vss vss sg13_lv_nmos w={wearly} l=0.13u mm_ok={mm_timer} $ on long before the timed fall, so it carries mid2's charge only
xplate y late vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y between accesses
xprise y rise vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm_timer} $ the timed rise at the end of the pulse
xpearly y early vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ raises y at once if the access ends before the pulse
.ends sense_timer_nand3

.subckt sense_timer_enable go robust_n tap end_n y vdd vss mm_timer=1 wn=1.2u wp=0.8u whold=0.3u
xngo y go mid1 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three high, go nearest y because it arrives last in the fast setting
xnend mid1 end_n mid2 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three high
xnfast mid2 robust_n vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ fast setting, static through the access
xntap mid2 tap vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ robust setting, the timed fall
xpgo y go vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y between accesses
xpend y end_n vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm_timer} $ the timed rise at the end of the pulse
xpfast y robust_n mid_hold vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y in the robust setting until the tap
xptap mid_hold tap vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y in the robust setting until the tap
.ends sense_timer_enable

.subckt sense_timer sense_go robust sae saeb vdd vss mm_timer=1 fast_length=1.3u robust_length=0.5u skew_length=2.4u end_length=2.3u

* taps
* Both taps discharge through an NMOS whose gate is tied to vdd, so that they follow the cell current
* that forms the split. On the drawn core, fast_length places the fast tap at about 76 mV of split at
* sf_1p08V_m40C and robust_length the robust one at about 151 mV. A later tap costs no read energy at
* tt, because the amplifier saves about as much on a larger split as the bitlines spend. The robust stage is
* gated by robust, so it stays idle in the fast setting.
xrobustn robust robust_n vdd vss sense_timer_inverter mm_timer={mm_timer} wn=0.15u wp=0.3u $ minimum, settles before the access
xfast sense_go fast_tap vdd vss sense_timer_slow mm_timer={mm_timer} length={fast_length}
xrobust fast_tap robust robust_tap vdd vss sense_timer_slow_gated mm_timer={mm_timer} length={robust_length}

* sense enable
* The robust setting waits for its tap in the same gate as the fast one, so no change of robust after
* the falling edge can fire sae again.
xsaen fast_tap robust_n robust_tap end_n sae_n vdd vss sense_timer_enable mm_timer={mm_timer}
xsaedn sae sae_n vss vss sg13_lv_nmos w=1.5u l=0.13u mm_ok={mm_timer} $ sense amplifier tail and precharge gates with wire
xsaedp sae sae_n vdd vdd sg13_lv_pmos w=3u l=0.13u mm_ok={mm_timer} $ sense amplifier tail and precharge gates with wire
xcsae sae vss cparasitic c=5f

* skew and pulse end
* Each stage discharges through a long NMOS whose gate is tied to vdd, which gives the delay for little
* switched charge. The long device sits between the node and the switch, so that its own channel
* charge does not short the delay.
* The skew starts at sae, and its first stage holds its state until the fast tap falls, so that the
* end of the pulse does not start it again. The second stage restores through a longer PMOS. skew_tap
* carries only the small hold device of saeb, and the weaker pull-up keeps the skew from sae to saeb at
* about 0.9 ns at tt. The end of the pulse is a single stage, which takes less switched charge than two
* shorter stages of the same delay.
xskew1 sae fast_tap skew1 vdd vss sense_timer_slow_held mm_timer={mm_timer} length={skew_length}
xskew2 skew1 skew_tap vdd vss sense_timer_slow mm_timer={mm_timer} length={skew_length} restore_length=0.23u
xend skew_tap end_tap vdd vss sense_timer_slow mm_timer={mm_timer} length={end_length}
xendn end_tap end_n vdd vss sense_timer_inverter mm_timer={mm_timer} wp=0.3u $ falls at the end of the pulse, rises only in the reset

* second stage enable
* saeb comes straight from its gate and sae through one more inverter, so saeb rises before sae falls.
* sense_go in the gate keeps that order when clk falls before the pulse has ended, since the skew
* stages reset only after the fast tap has fallen.
xsaeb skew_tap end_n sense_go saeb vdd vss sense_timer_nand3 mm_timer={mm_timer}
xcsaeb saeb vss cparasitic c=5f

.ends sense_timer
