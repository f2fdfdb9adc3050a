* column leg: 16 cells, bitline precharge and the read and write mux devices of one column
.include bitcell7t.sp

* leg periphery: everything of a leg but its cells
.subckt legperiph bl blb preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss

* precharge and equalizer, n-well on VDD
xpbl bl preb vddp vdd sg13_lv_pmos w=0.2u l=0.13u
xpblb blb preb vddp vdd sg13_lv_pmos w=0.2u l=0.13u
xeq bl preb blb vdd sg13_lv_pmos w=0.15u l=0.13u

* read mux to the read pair: a PMOS passes the split near VDD without a threshold drop
* 0.6u, so that the read pair (13 fF with the sense amplifier) settles onto the bitline between the
* word-line fall and sae. It stops following a bitline below about 0.5 V.
xrm bl rselb rdl vdd sg13_lv_pmos w=0.6u l=0.13u
xrmb blb rselb rdlb vdd sg13_lv_pmos w=0.6u l=0.13u

* write mux from the write pair: a transmission gate with its own select inverter
* The NMOS is wide, because a write of 0 at sf_cold needs BL within about 30 mV of ground while PGL
* conducts. The PMOS half holds the other line at VDD. Through the NMOS alone the selected cell pulled
* that line down to about 0.1 V in phase 1 at sf_cold, and a write of 1 then had to raise Q against
* PGL in phase 2.
xwsp wselb wsel vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xwsn wselb wsel vss vss sg13_lv_nmos w=0.15u l=0.13u
xwm bl wsel wdl vss sg13_lv_nmos w=2.0u l=0.13u
xwmb blb wsel wdlb vss sg13_lv_nmos w=2.0u l=0.13u
xwmp bl wselb wdl vdd sg13_lv_pmos w=1u l=0.13u
xwmbp blb wselb wdlb vdd sg13_lv_pmos w=1u l=0.13u

.ends

.subckt colleg bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss

xc0 bl blb wl0 wlrb0 vdd vss bitcell7t
xc1 bl blb wl1 wlrb1 vdd vss bitcell7t
xc2 bl blb wl2 wlrb2 vdd vss bitcell7t
xc3 bl blb wl3 wlrb3 vdd vss bitcell7t
xc4 bl blb wl4 wlrb4 vdd vss bitcell7t
xc5 bl blb wl5 wlrb5 vdd vss bitcell7t
xc6 bl blb wl6 wlrb6 vdd vss bitcell7t
xc7 bl blb wl7 wlrb7 vdd vss bitcell7t
xc8 bl blb wl8 wlrb8 vdd vss bitcell7t
xc9 bl blb wl9 wlrb9 vdd vss bitcell7t
xc10 bl blb wl10 wlrb10 vdd vss bitcell7t
xc11 bl blb wl11 wlrb11 vdd vss bitcell7t
xc12 bl blb wl12 wlrb12 vdd vss bitcell7t
xc13 bl blb wl13 wlrb13 vdd vss bitcell7t
xc14 bl blb wl14 wlrb14 vdd vss bitcell7t
xc15 bl blb wl15 wlrb15 vdd vss bitcell7t

xper bl blb preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss legperiph
.ends
