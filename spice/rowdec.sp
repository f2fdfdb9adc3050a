* crossvt7 row decoder: word lines on VDDP, WLRB gates and clamps on VDD
.include gates.sp

* predecoders and the phase-1 enable, shared by all rows
.subckt predecode a2 a3 a4 a5 wlen wp1 iso pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 wp1g vdd vddp vss

* address complements
xi2 a2 a2b vddp vdd vss inv wn=0.3u wp=0.6u
xi3 a3 a3b vddp vdd vss inv wn=0.3u wp=0.6u
xi4 a4 a4b vddp vdd vss inv wn=0.3u wp=0.6u
xi5 a5 a5b vddp vdd vss inv wn=0.3u wp=0.6u

* Low predecode. The address pair is decoded while wlen is low, and wlen then meets four NAND2 line
* drivers, of which only the selected one switches. The PMOS on wlen ends a read and is wide. The
* word line rises slowly on purpose, so the pull-down stack and the PMOS on ql are small, which
* keeps wlen's load down. wlgen's replica line driver is a quarter of one of these.
xql0 a3 a2 ql0 vddp vdd vss nor2 wn=0.15u wp=0.6u
xql1 a3 a2b ql1 vddp vdd vss nor2 wn=0.15u wp=0.6u
xql2 a3b a2 ql2 vddp vdd vss nor2 wn=0.15u wp=0.6u
xql3 a3b a2b ql3 vddp vdd vss nor2 wn=0.15u wp=0.6u
* line drivers: four row-driver pl inputs (4 x 2.8 um) and 4 fF of wire
xpl0p pl0 wlen vddp vdd sg13_lv_pmos w=2u l=0.13u
xpl0q pl0 ql0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpl0n pl0 wlen pln0 vss sg13_lv_nmos w=1u l=0.13u
xpl0s pln0 ql0 vss vss sg13_lv_nmos w=1u l=0.13u
xpl1p pl1 wlen vddp vdd sg13_lv_pmos w=2u l=0.13u
xpl1q pl1 ql1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpl1n pl1 wlen pln1 vss sg13_lv_nmos w=1u l=0.13u
xpl1s pln1 ql1 vss vss sg13_lv_nmos w=1u l=0.13u
xpl2p pl2 wlen vddp vdd sg13_lv_pmos w=2u l=0.13u
xpl2q pl2 ql2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpl2n pl2 wlen pln2 vss sg13_lv_nmos w=1u l=0.13u
xpl2s pln2 ql2 vss vss sg13_lv_nmos w=1u l=0.13u
xpl3p pl3 wlen vddp vdd sg13_lv_pmos w=2u l=0.13u
xpl3q pl3 ql3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpl3n pl3 wlen pln3 vss sg13_lv_nmos w=1u l=0.13u
xpl3s pln3 ql3 vss vss sg13_lv_nmos w=1u l=0.13u

* high predecode, active low, settled before wlen
* Each line carries the ph gates of four row drivers (4 x 1.5 um) and 4 fF of wire. With a 0.6u
* stack and heavier lines it once took 3 ns at sf_cold, and the word line rose after the replica
* had fired sae.
xph0 a5b a4b ph0 vddp vdd vss nand2 wn=1.2u wp=1.2u
xph1 a5b a4 ph1 vddp vdd vss nand2 wn=1.2u wp=1.2u
xph2 a5 a4b ph2 vddp vdd vss nand2 wn=1.2u wp=1.2u
xph3 a5 a4 ph3 vddp vdd vss nand2 wn=1.2u wp=1.2u

* predecode lines run the height of the array
xwpl0 pl0 vss cparasitic c=4f
xwpl1 pl1 vss cparasitic c=4f
xwpl2 pl2 vss cparasitic c=4f
xwpl3 pl3 vss cparasitic c=4f
xwph0 ph0 vss cparasitic c=4f
xwph1 ph1 vss cparasitic c=4f
xwph2 ph2 vss cparasitic c=4f
xwph3 ph3 vss cparasitic c=4f

* write phase-1 enable on VDD, forced low by iso so that no WLRB can fall in power-down
xisob iso isob vdd vdd vss inv
xwpn wp1 isob wp1n vdd vdd vss nand2 wn=1u wp=1u
xwpg wp1n wp1g vdd vdd vss inv wn=2u wp=4u
xwwpg wp1g vss cparasitic c=4f
.ends

* one row
.subckt rowdriver ph pl wp1g iso wl wlrb vdd vddp vss

* NOR2 word-line driver (16 cells with 1.4u of pass gate each, 6 fF of wire, the WLRB gate)
* The pl NMOS ends a read and is wide; the ph NMOS only holds an unselected row low. The PMOS stack
* is narrow on purpose: the word line rises slowly, so the cells draw little current before the
* replica ends the pulse, and the bitlines swing less. Below 1.2u the split came to depend on the
* match between this PMOS and the replica's, and spread from 94 to 373 mV over 30 samples at tt.
xdpa wlp ph vddp vdd sg13_lv_pmos w=1.2u l=0.13u
xdpb wl pl wlp vdd sg13_lv_pmos w=1.2u l=0.13u
xdna wl ph vss vss sg13_lv_nmos w=0.3u l=0.13u
xdnb wl pl vss vss sg13_lv_nmos w=1.6u l=0.13u

* write assist: once WLRB falls in phase 1, this PMOS takes the word line to VDDP
* Without it the word line took over 4 ns to pass 0.7 V at ss_cold, and a write of 0 had not
* flipped by 0.6 T1 even without mismatch.
xa wl wlrb vddp vdd sg13_lv_pmos w=2u l=0.13u

* WLRB follows the row's own word line, so phase 1 can never open before WL is up
* NAND2 WLRB gate (16 PMR gates of 0.45u). Its NMOS are wide, so that WLRB falls and the write
* assist engages while the slow word line is still near 0.3 V.
xg wl wp1g wlrb vdd vdd vss nand2 wn=2u wp=1u

* word-line and WLRB wires, about 40 um across 16 columns
xwwl wl vss cparasitic c=6f
xwrb wlrb vss cparasitic c=6f

* clamp holds the word line low while VDDP is off or ramping
xc wl iso vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt rowdec a2 a3 a4 a5 wlen wp1 iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15 vdd vddp vss

xpre a2 a3 a4 a5 wlen wp1 iso pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 wp1g vdd vddp vss predecode

* rows
xr0 ph0 pl0 wp1g iso wl0 wlrb0 vdd vddp vss rowdriver
xr1 ph0 pl1 wp1g iso wl1 wlrb1 vdd vddp vss rowdriver
xr2 ph0 pl2 wp1g iso wl2 wlrb2 vdd vddp vss rowdriver
xr3 ph0 pl3 wp1g iso wl3 wlrb3 vdd vddp vss rowdriver
xr4 ph1 pl0 wp1g iso wl4 wlrb4 vdd vddp vss rowdriver
xr5 ph1 pl1 wp1g iso wl5 wlrb5 vdd vddp vss rowdriver
xr6 ph1 pl2 wp1g iso wl6 wlrb6 vdd vddp vss rowdriver
xr7 ph1 pl3 wp1g iso wl7 wlrb7 vdd vddp vss rowdriver
xr8 ph2 pl0 wp1g iso wl8 wlrb8 vdd vddp vss rowdriver
xr9 ph2 pl1 wp1g iso wl9 wlrb9 vdd vddp vss rowdriver
xr10 ph2 pl2 wp1g iso wl10 wlrb10 vdd vddp vss rowdriver
xr11 ph2 pl3 wp1g iso wl11 wlrb11 vdd vddp vss rowdriver
xr12 ph3 pl0 wp1g iso wl12 wlrb12 vdd vddp vss rowdriver
xr13 ph3 pl1 wp1g iso wl13 wlrb13 vdd vddp vss rowdriver
xr14 ph3 pl2 wp1g iso wl14 wlrb14 vdd vddp vss rowdriver
xr15 ph3 pl3 wp1g iso wl15 wlrb15 vdd vddp vss rowdriver
.ends
