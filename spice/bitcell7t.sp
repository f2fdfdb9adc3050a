* differential 7T bitcell: PMR between PUR and PDR opens the right inverter while WLRB is low
.subckt bitcell7t bl blb wl wlrb vdd vss

* left inverter and pass gate
* At sf_cold the floating Qb is kicked below ground when WLRB and Q fall, which gives PUL 0.9 V of
* gate drive. PGL is sized to beat it with margin under mismatch, and PDL keeps a cell ratio of 1.5.
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpdl q qb vss vss sg13_lv_nmos w=1.2u l=0.13u
xpgl bl wl q vss sg13_lv_nmos w=0.8u l=0.13u

* right inverter, split by PMR
* PUR at minimum width, because it fights the PMR and PGR stack in a write of 1. PDR to PGR is 1.5
* for the read of a stored 1, which disturbs Qb through M.
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpmr qb wlrb m vss sg13_lv_nmos w=0.45u l=0.13u
xpdr m q vss vss sg13_lv_nmos w=0.9u l=0.13u
xpgr blb wl m vss sg13_lv_nmos w=0.6u l=0.13u
.ends
