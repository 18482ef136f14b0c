.subckt control clk en we sae saeb pre_n wlen wen col_en sense_go vdd vss mm_control=1

* access request
xp_access_clk access_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_control} $ rise only ends the access, not timed
xp_access_en access_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ idle only, not timed
xn_access_clk access_n clk mid_access vss sg13_lv_nmos w=2.6u l=0.13u mm_ok={mm_control} $ series pair, fall starts every access
xn_access_en mid_access en vss vss sg13_lv_nmos w=2.6u l=0.13u mm_ok={mm_control} $ series pair, fall starts every access

* column select and write enable
* On a read the select is released when saeb falls, so the bitlines stay on the data lines while the
* first stage regenerates and are off before sae falls and kicks the data lines up.
* The select rises two gates after the access starts, so that the column address complements inside
* the mux have settled first and a setup time of zero selects no other column. At the end of a write it
* falls with the same delayed complement, three gates after the access ends and still well ahead of
* wlen. A third series device on access_n would drop it two gates sooner, but it cost about 8 fJ on
* every read in its gate load and the stack's inner node.
xp_access_late access_late access_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm_control} $ column select delay, one gate
xn_access_late access_late access_n vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_control} $ column select delay, one gate
xp_access_late_n access_late_n access_late vdd vdd sg13_lv_pmos w=0.45u l=0.13u mm_ok={mm_control} $ ends a write's column select, not timed against the access
xn_access_late_n access_late_n access_late vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_control} $ column select delay, drives the pull-up
xp_col_late top_col access_late_n vdd vdd sg13_lv_pmos w=1.1u l=0.13u mm_ok={mm_control} $ series pull-up, four select gates and wire
xp_col_released col_en released top_col vdd sg13_lv_pmos w=1.1u l=0.13u mm_ok={mm_control} $ series pull-up, four select gates and wire
xn_col_late col_en access_late_n vss vss sg13_lv_nmos w=0.4u l=0.13u mm_ok={mm_control} $ end of a write
xn_col_released col_en released vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_control} $ release at saeb, timed against the fall of sae
xp_we_n we_n we vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ settles during precharge
xn_we_n we_n we vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ settles during precharge
xp_wen_we top_wen we_n vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_control} $ series pull-up, tracks col_en
xp_wen_access wen access_n top_wen vdd sg13_lv_pmos w=1u l=0.13u mm_ok={mm_control} $ series pull-up, tracks col_en
xn_wen_we wen we_n vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_control} $ idle hold
xn_wen_access wen access_n vss vss sg13_lv_nmos w=0.4u l=0.13u mm_ok={mm_control} $ fall releases the write driver early

* sense start
xp_go_we top_go we vdd vdd sg13_lv_pmos w=0.55u l=0.13u mm_ok={mm_control} $ timer input and wire, sets the sae rise
xp_go_access sense_go access_n top_go vdd sg13_lv_pmos w=0.55u l=0.13u mm_ok={mm_control} $ timer input and wire, sets the sae rise
xn_go_we sense_go we vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok={mm_control} $ write blocks the timer
xn_go_access sense_go access_n vss vss sg13_lv_nmos w=0.4u l=0.13u mm_ok={mm_control} $ end of access

* end of access delays
* Each slow stage discharges through a long NMOS whose gate is tied to vdd, which gives the delay
* for little switched charge. The inverter after it restores a sharp edge for the gates it drives.
xp_slow1 slow1 access_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ recovery edge
xn_slow1 tail1 access_n vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xr_slow1 slow1 vdd tail1 vss sg13_lv_nmos w=0.15u l=1u mm_ok={mm_control} $ resistor, sets col_en to wlen margin
xp_late2 late2 slow1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ minimum
xn_late2 late2 slow1 vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xp_slow3 slow3 late2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ recovery edge
xn_slow3 tail3 late2 vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xr_slow3 slow3 vdd tail3 vss sg13_lv_nmos w=0.15u l=7u mm_ok={mm_control} $ resistor, sets wlen to pre_n gap, 350 ps at ff with the precharge's light pre_n load
xp_late4 late4 slow3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ minimum
xn_late4 late4 slow3 vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum

* wordline enable
xp_wlen_done top_wlen done vdd vdd sg13_lv_pmos w=2.4u l=0.13u mm_ok={mm_control} $ series pull-up, sixteen wordline driver inputs at 0.4u
xp_wlen_access wlen access_n top_wlen vdd sg13_lv_pmos w=2.4u l=0.13u mm_ok={mm_control} $ series pull-up, sixteen wordline driver inputs at 0.4u
xp_wlen_late wlen late2 top_wlen vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ never the rising path
xn_wlen_access wlen access_n mid_wlen vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_control} $ end of access
xn_wlen_late mid_wlen late2 vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_control} $ end of access
xn_wlen_done wlen done vss vss sg13_lv_nmos w=0.6u l=0.13u mm_ok={mm_control} $ holds the read stop after sae falls
xn_wlen_sae wlen sae vss vss sg13_lv_nmos w=2u l=0.13u mm_ok={mm_control} $ read stop straight from sae, two gates ahead of the latch

* read stop latch
* done is set by sae and cleared only while pre_n is low. Clearing it at the falling clock edge
* would let wlen pulse high again before the delayed end of the access.
xp_sae_n sae_n sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ minimum
xn_sae_n sae_n sae vss vss sg13_lv_nmos w=1.1u l=0.13u mm_ok={mm_control} $ fall sets the latch and starts the wordline stop
xp_done_set done sae_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u mm_ok={mm_control} $ wlen stop path, ends the fight of the read stop device
xp_done_keep done keep vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ holds the set state
xn_done_set done sae_n mid_done vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ clear, not timed
xn_done_keep mid_done keep vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ clear, not timed
xp_keep_done keep done vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum, light on done
xp_keep_pre keep pre_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum, light on pre_n
xn_keep_done keep done mid_keep vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xn_keep_pre mid_keep pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum, light on pre_n

* column release latch
* released is set by the fall of saeb and cleared only while pre_n is low, as done is.
xp_released_set released saeb vdd vdd sg13_lv_pmos w=0.45u l=0.13u mm_ok={mm_control} $ column release path
xp_released_keep released keep_released vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ holds the set state
xn_released_set released saeb mid_released vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ clear, not timed
xn_released_keep mid_released keep_released vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ clear, not timed
xp_keep_released keep_released released vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xp_keep_released_pre keep_released pre_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum, light on pre_n
xn_keep_released keep_released released mid_keep_released vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum
xn_keep_released_pre mid_keep_released pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm_control} $ minimum, light on pre_n

* precharge enable
xp_pre_access pre_n access_n vdd vdd sg13_lv_pmos w=0.77u l=0.13u mm_ok={mm_control} $ fifteen precharge gates, a slow rise so that their channel charge returns to vdd and not onto the floating bitlines, 20 to 80 % in about 210 ps at tt
xp_pre_late pre_n late4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm_control} $ never the rising path
xn_pre_late pre_n late4 mid_pre vss sg13_lv_nmos w=0.7u l=0.13u mm_ok={mm_control} $ precharge turn-on
xn_pre_access mid_pre access_n vss vss sg13_lv_nmos w=0.7u l=0.13u mm_ok={mm_control} $ precharge turn-on

.ends control
