* crossvt7 row decoder: word lines on VDDP, WLRB gates and clamps on VDD
.include gates.sp
.subckt rowdec a2 a3 a4 a5 wlen wp1 iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15 vdd vddp vss

* address complements
xi2 a2 a2b vddp vdd vss inv
xi3 a3 a3b vddp vdd vss inv
xi4 a4 a4b vddp vdd vss inv
xi5 a5 a5b vddp vdd vss inv

* low predecode: the address pair is decoded first so that wlen meets a two-high stack
xql0 a3 a2 ql0 vddp vdd vss nor2
xql1 a3 a2b ql1 vddp vdd vss nor2
xql2 a3b a2 ql2 vddp vdd vss nor2
xql3 a3b a2b ql3 vddp vdd vss nor2
xpl0 wlen ql0 pl0 vddp vdd vss nand2 wn=2.4u wp=4u
xpl1 wlen ql1 pl1 vddp vdd vss nand2 wn=2.4u wp=4u
xpl2 wlen ql2 pl2 vddp vdd vss nand2 wn=2.4u wp=4u
xpl3 wlen ql3 pl3 vddp vdd vss nand2 wn=2.4u wp=4u

* high predecode, active low, settled before wlen
xph0 a5b a4b ph0 vddp vdd vss nand2 wn=0.6u wp=0.6u
xph1 a5b a4 ph1 vddp vdd vss nand2 wn=0.6u wp=0.6u
xph2 a5 a4b ph2 vddp vdd vss nand2 wn=0.6u wp=0.6u
xph3 a5 a4 ph3 vddp vdd vss nand2 wn=0.6u wp=0.6u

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

* rows: NOR2 word-line driver (16 cells with 1.4u of pass gate each, 6 fF of wire, the WLRB gate),
* NAND2 WLRB gate (16 PMR gates of 0.45u) and the clamp
xd0 ph0 pl0 wl0 vddp vdd vss nor2 wn=1.6u wp=6u
xd1 ph0 pl1 wl1 vddp vdd vss nor2 wn=1.6u wp=6u
xd2 ph0 pl2 wl2 vddp vdd vss nor2 wn=1.6u wp=6u
xd3 ph0 pl3 wl3 vddp vdd vss nor2 wn=1.6u wp=6u
xd4 ph1 pl0 wl4 vddp vdd vss nor2 wn=1.6u wp=6u
xd5 ph1 pl1 wl5 vddp vdd vss nor2 wn=1.6u wp=6u
xd6 ph1 pl2 wl6 vddp vdd vss nor2 wn=1.6u wp=6u
xd7 ph1 pl3 wl7 vddp vdd vss nor2 wn=1.6u wp=6u
xd8 ph2 pl0 wl8 vddp vdd vss nor2 wn=1.6u wp=6u
xd9 ph2 pl1 wl9 vddp vdd vss nor2 wn=1.6u wp=6u
xd10 ph2 pl2 wl10 vddp vdd vss nor2 wn=1.6u wp=6u
xd11 ph2 pl3 wl11 vddp vdd vss nor2 wn=1.6u wp=6u
xd12 ph3 pl0 wl12 vddp vdd vss nor2 wn=1.6u wp=6u
xd13 ph3 pl1 wl13 vddp vdd vss nor2 wn=1.6u wp=6u
xd14 ph3 pl2 wl14 vddp vdd vss nor2 wn=1.6u wp=6u
xd15 ph3 pl3 wl15 vddp vdd vss nor2 wn=1.6u wp=6u

* WLRB follows the row's own word line, so phase 1 can never open before WL is up
xg0 wl0 wp1g wlrb0 vdd vdd vss nand2 wn=1.2u wp=1u
xg1 wl1 wp1g wlrb1 vdd vdd vss nand2 wn=1.2u wp=1u
xg2 wl2 wp1g wlrb2 vdd vdd vss nand2 wn=1.2u wp=1u
xg3 wl3 wp1g wlrb3 vdd vdd vss nand2 wn=1.2u wp=1u
xg4 wl4 wp1g wlrb4 vdd vdd vss nand2 wn=1.2u wp=1u
xg5 wl5 wp1g wlrb5 vdd vdd vss nand2 wn=1.2u wp=1u
xg6 wl6 wp1g wlrb6 vdd vdd vss nand2 wn=1.2u wp=1u
xg7 wl7 wp1g wlrb7 vdd vdd vss nand2 wn=1.2u wp=1u
xg8 wl8 wp1g wlrb8 vdd vdd vss nand2 wn=1.2u wp=1u
xg9 wl9 wp1g wlrb9 vdd vdd vss nand2 wn=1.2u wp=1u
xg10 wl10 wp1g wlrb10 vdd vdd vss nand2 wn=1.2u wp=1u
xg11 wl11 wp1g wlrb11 vdd vdd vss nand2 wn=1.2u wp=1u
xg12 wl12 wp1g wlrb12 vdd vdd vss nand2 wn=1.2u wp=1u
xg13 wl13 wp1g wlrb13 vdd vdd vss nand2 wn=1.2u wp=1u
xg14 wl14 wp1g wlrb14 vdd vdd vss nand2 wn=1.2u wp=1u
xg15 wl15 wp1g wlrb15 vdd vdd vss nand2 wn=1.2u wp=1u

* word-line and WLRB wires, about 40 um across 16 columns
xwwl0 wl0 vss cparasitic c=6f
xwwl1 wl1 vss cparasitic c=6f
xwwl2 wl2 vss cparasitic c=6f
xwwl3 wl3 vss cparasitic c=6f
xwwl4 wl4 vss cparasitic c=6f
xwwl5 wl5 vss cparasitic c=6f
xwwl6 wl6 vss cparasitic c=6f
xwwl7 wl7 vss cparasitic c=6f
xwwl8 wl8 vss cparasitic c=6f
xwwl9 wl9 vss cparasitic c=6f
xwwl10 wl10 vss cparasitic c=6f
xwwl11 wl11 vss cparasitic c=6f
xwwl12 wl12 vss cparasitic c=6f
xwwl13 wl13 vss cparasitic c=6f
xwwl14 wl14 vss cparasitic c=6f
xwwl15 wl15 vss cparasitic c=6f
xwrb0 wlrb0 vss cparasitic c=6f
xwrb1 wlrb1 vss cparasitic c=6f
xwrb2 wlrb2 vss cparasitic c=6f
xwrb3 wlrb3 vss cparasitic c=6f
xwrb4 wlrb4 vss cparasitic c=6f
xwrb5 wlrb5 vss cparasitic c=6f
xwrb6 wlrb6 vss cparasitic c=6f
xwrb7 wlrb7 vss cparasitic c=6f
xwrb8 wlrb8 vss cparasitic c=6f
xwrb9 wlrb9 vss cparasitic c=6f
xwrb10 wlrb10 vss cparasitic c=6f
xwrb11 wlrb11 vss cparasitic c=6f
xwrb12 wlrb12 vss cparasitic c=6f
xwrb13 wlrb13 vss cparasitic c=6f
xwrb14 wlrb14 vss cparasitic c=6f
xwrb15 wlrb15 vss cparasitic c=6f

* clamps hold every word line low while VDDP is off or ramping
xc0 wl0 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1 wl1 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2 wl2 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3 wl3 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc4 wl4 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc5 wl5 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc6 wl6 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc7 wl7 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc8 wl8 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc9 wl9 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc10 wl10 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc11 wl11 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc12 wl12 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc13 wl13 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc14 wl14 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
xc15 wl15 iso vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
