.subckt bitcell wl bl blb vdd vss

* storage latch
xpullup_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum width, 0.63 of the access device so a write wins at sf
xpulldown_q q qb vss vss sg13_lv_nmos w=0.4u l=0.13u $ cell ratio 1.67 against the access device, read stability at fs
xpullup_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ mirror of pullup_q
xpulldown_qb qb q vss vss sg13_lv_nmos w=0.4u l=0.13u $ mirror of pulldown_q

* access
xaccess_q bl wl q vss sg13_lv_nmos w=0.24u l=0.13u $ sets the read current, 20 to 45 uA at ss
xaccess_qb blb wl qb vss sg13_lv_nmos w=0.24u l=0.13u $ mirror of access_q

* wire share of one cell
xwire_bl bl vss cparasitic c=0.4f $ metal2 bitline over one cell height
xwire_blb blb vss cparasitic c=0.4f $ metal2 bitline over one cell height
xwire_wl wl vss cparasitic c=0.5f $ poly strap and metal3 wordline across one cell width

.ends bitcell
