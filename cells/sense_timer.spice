.subckt sense_timer_stage in out vdd vss mm_timer=1
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ delay stage, drives only the next stage
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm_timer} $ delay stage, balanced edges
xn2 out mid vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ delay stage, drives only the next stage
xp2 out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm_timer} $ delay stage, balanced edges
.ends sense_timer_stage

.subckt sense_timer_slow in out vdd vss mm_timer=1 length=1u restore_length=0.13u
xrecover slow in vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_timer} $ resets the stage quickly while clk is low
xswitch tail in vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ starts the slow fall
xresistor slow vdd tail vss sg13_lv_nmos w=0.15u l={length} mm_ok={mm_timer} $ sets the delay with little switched charge, and tracks the NMOS-driven regeneration of the sense amplifier
xrestoren out slow vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
xrestorep out slow vdd vdd sg13_lv_pmos w=0.3u l={restore_length} mm_ok={mm_timer} $ restores a sharp edge, small against the crowbar current of the slow input
.ends sense_timer_slow

.subckt sense_timer_inverter a y vdd vss mm_timer=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm_timer} $ minimum logic inverter
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_timer} $ balanced edges
.ends sense_timer_inverter

.subckt sense_timer_nand2 a b y vdd vss mm_timer=1
xna y a mid vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_timer} $ two in series, doubled
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u mm_ok={mm_timer} $ two in series, doubled
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_timer} $ balanced edges
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_timer} $ balanced edges
.ends sense_timer_nand2

.subckt sense_timer_nand3 a b c y vdd vss mm_timer=1 wn=1.5u wp=1u whold=0.3u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three in series, tripled
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three in series, tripled
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm_timer} $ three in series, tripled
xpa y a vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y between accesses, after c has raised it
xpb y b vdd vdd sg13_lv_pmos w={whold} l=0.13u mm_ok={mm_timer} $ holds y between accesses, after c has raised it
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm_timer} $ the timed rise at the end of the pulse
.ends sense_timer_nand3

.subckt sense_timer sense_go robust sae saeb vdd vss mm_timer=1 skew_length=2.5u end_length=1u

* robust section
* Its input is gated by robust, so the section stays idle in the fast setting.
* The chain runs inverted and its tap is active low.
xrobustn robust robust_n vdd vss sense_timer_inverter mm_timer={mm_timer}
xgate sense_go robust robust0 vdd vss sense_timer_nand2 mm_timer={mm_timer}
xrobust1 robust0 robust1 vdd vss sense_timer_stage mm_timer={mm_timer}
xrobust2 robust1 robust_tap_n vdd vss sense_timer_stage mm_timer={mm_timer}

* tap select
xselect sense_go robust_n fast_select_n vdd vss sense_timer_nand2 mm_timer={mm_timer}
xfire fast_select_n robust_tap_n fire vdd vss sense_timer_nand2 mm_timer={mm_timer}

* skew and pulse end
* Each stage discharges through a long NMOS whose gate is tied to vdd, which gives the delay for little
* switched charge. The long device sits between the node and the switch, so that its own channel
* charge does not short the delay.
* The second skew stage restores through a longer PMOS. skew_tap carries only the small hold device of
* saeb, and the weaker pull-up keeps the skew from sae to saeb at about 0.9 ns at tt.
xskew1 fire skew1 vdd vss sense_timer_slow mm_timer={mm_timer} length={skew_length}
xskew2 skew1 skew_tap vdd vss sense_timer_slow mm_timer={mm_timer} length={skew_length} restore_length=0.23u
xend1 skew_tap end1 vdd vss sense_timer_slow mm_timer={mm_timer} length={end_length}
xend2 end1 end_tap vdd vss sense_timer_slow mm_timer={mm_timer} length={end_length}
xendn end_tap end_n vdd vss sense_timer_inverter mm_timer={mm_timer}

* outputs
* saeb comes straight from its gate and sae through one more inverter, so saeb rises before sae falls.
* The two pull-ups of each gate that only hold its output are at the minimum width. Their drains and
* gates cost about 19 fJ a read and never set an edge.
xsaen sense_go fire end_n sae_n vdd vss sense_timer_nand3 mm_timer={mm_timer}
xsaedn sae sae_n vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_timer} $ sense amplifier tail and precharge gates with wire
xsaedp sae sae_n vdd vdd sg13_lv_pmos w=4u l=0.13u mm_ok={mm_timer} $ sense amplifier tail and precharge gates with wire
xsaeb sense_go skew_tap end_n saeb vdd vss sense_timer_nand3 mm_timer={mm_timer} wn=3.5u wp=3u
xcsae sae vss cparasitic c=5f
xcsaeb saeb vss cparasitic c=5f

.ends sense_timer
