* crossvt7 word-line generator: replica-timed wlen, wp1, sae and done
.include gates.sp
.subckt wlgen aclk wr iso wlen wp1 sae done vdd vddp vss k=1 kread=12 wpg=0.6u wpd=0.9u wpgl=0.8u

* Replica column, a quarter of a bitline long. k cells discharge it in a write and kread cells in a
* read, each through a pass gate and pull-down sized as PGR and PDR of bitcell7t (the weaker read
* side), so wpg and wpd change with the cell. The on cells are merged into one pass gate and one
* pull-down per group; the junctions of the line's 4 cells sit on the first pass gate, and the
* second is given almost none. The read cells' gates also load the replica word line, and that load,
* more than rbl's own fall, sets how late SAE fires: with the extracted column in column_read, kread
* 9 gave a least split of 30 samples at ss_cold of 76 mV, and 12 gives 117 mV (nominal 149 and 182).
xrpg rbl rwl rn vss sg13_lv_nmos w={k*wpg} l=0.13u
+ ad={4*wpg*0.34u} as={k*wpg*0.34u} pd={4*2*(wpg+0.34u)} ps={k*2*(wpg+0.34u)}
xrpd rn vdd vss vss sg13_lv_nmos w={k*wpd} l=0.13u
xrpgr rbl rwl rnr vss sg13_lv_nmos w={(kread-k)*wpg} l=0.13u
+ ad=1e-15 as={(kread-k)*wpg*0.34u} pd=1e-9 ps={(kread-k)*2*(wpg+0.34u)}
xrpdr rnr wrb vss vss sg13_lv_nmos w={(kread-k)*wpd} l=0.13u
* a quarter of the wiring that a read cell discharges: the drawn bitline's 14 fF and the read
* pair's 11 fF
xrwire rbl vss cparasitic c=6f

* replica precharge, and a quarter of the drains of a real column's equalizer and mux devices
xrpre rbl ack vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xrrm rbl vdd vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xrwm rbl vss vddp vss sg13_lv_nmos w=0.5u l=0.13u

* access gate, held off by iso
xisob iso isob vddp vdd vss inv
xackb aclk isob ackb vddp vdd vss nand2 wn=0.4u wp=0.4u
xack ackb ack vddp vdd vss inv

* Word-line enable, ended by the replica bitline in a read and by the end of phase 2 in a write.
* The replica bitline drives the bottom pair of this gate itself, so that the word line falls three
* stages after it trips, at about 0.3 V at tt. wr holds the pair on in a write. Only the fall of
* wlen is timed, so its pull-down side is the stronger.
xwlx p2end iso wlx vddp vdd vss nor2
xwln1 wlenb aclk wln1 vss sg13_lv_nmos w=1u l=0.13u
xwln2 wln1 wlx wln2 vss sg13_lv_nmos w=1u l=0.13u
xwln3 wln2 rbl vss vss sg13_lv_nmos w=0.5u l=0.13u
xwln4 wln2 wr vss vss sg13_lv_nmos w=1u l=0.13u
xwlp1 wlenb aclk vddp vdd sg13_lv_pmos w=1u l=0.13u
xwlp2 wlenb wlx vddp vdd sg13_lv_pmos w=1u l=0.13u
xwlp3 wlenb rbl wlp3 vdd sg13_lv_pmos w=1.5u l=0.13u
xwlp4 wlp3 wr vddp vdd sg13_lv_pmos w=1.5u l=0.13u
xwlen wlenb wlen vddp vdd vss inv wn=1.5u wp=1.5u
xwwlen wlen vss cparasitic c=4f

* Replica word line, a quarter of a real one: rowdec's line driver and a row driver with a quarter
* of their loads, so that the replica bitline starts and stops with the word line. The read cells
* stand for the quarter row's pass gates.
xrpnp rpl wlen vddp vdd sg13_lv_pmos w=0.5u l=0.13u
xrpnn rpl wlen rpn vss sg13_lv_nmos w=0.25u l=0.13u
xrpns rpn vddp vss vss sg13_lv_nmos w=0.25u l=0.13u
* the pl gates of the three other row drivers on a predecode line, and its wire
xrpln vss rpl vss vss sg13_lv_nmos w=1.2u l=0.13u
xrplp vddp rpl vddp vdd sg13_lv_pmos w=0.9u l=0.13u
xrplw rpl vss cparasitic c=1f
* The replica's pull-up is 0.6u, not a quarter of the row's 1.2u, so that its word line leads the
* row's a little despite the two extra read cells. At half scale, a replica that led further cut the
* least of 30 samples at ss_cold to 70 mV.
xrwpa rwp vss vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xrwpb rwl rpl rwp vdd sg13_lv_pmos w=0.6u l=0.13u
xrwna rwl vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xrwnb rwl rpl vss vss sg13_lv_nmos w=0.4u l=0.13u
* WLRB gate and write assist as in a row, and a quarter of the row's PMR gates on WLRB
xrwrb rwl wp1 rwlrb vddp vdd vss nand2 wn=0.5u wp=0.3u
xrwra rwl rwlrb vddp vdd sg13_lv_pmos w=0.5u l=0.13u
xrpmr vss rwlrb vss vss sg13_lv_nmos w=1.8u l=0.13u
* the rest of the quarter row's pass gates, its wire and the clamp
xrwlg vddp rwl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xrwlw rwl vss cparasitic c=1.5f
xrcl rwl iso vss vss sg13_lv_nmos w=0.15u l=0.13u

* trip, and sense enable once the replica word line has fallen in a read, when the split is complete
* sae drives four sense-amplifier tails and 30 um of wire
xtrip rbl trip vddp vdd vss inv wn=0.3u wp=1.2u
xwrb wr wrb vddp vdd vss inv
xrwlb rwl rwlb vddp vdd vss inv
xsaen trip wrb rwlb saen vddp vdd vss nand3
xsae saen sae vddp vdd vss inv wn=0.6u wp=1.2u

* Write phases. wp1 rises with wlen so that WLRB falls right behind WL. wr must have settled by then,
* one stage after aclk, or a read that follows a write sees a short wp1 pulse.
xwp1 p1end wrb wlenb wp1 vddp vdd vss nor3 wn=0.3u wp=0.9u

* Phase chains, entered only in a write. N1 = 5 delay stages from c0 to p1end and N2 = 8 from p1end
* to p2end. In cell_write at 0.75 V (200 samples a corner) T1 runs from 2.7 ns (ff_hot) to 7.5 ns
* (ss_cold) and T2 from 1.8 ns to 4.4 ns. At ss_cold and sf_cold a write of 0 in about one sample in
* seven has not flipped by 0.6 T1, because Q stalls against PUL while Qb sits below ground, and it
* then finishes in phase 2.
* Keep N1 odd and N2 even for polarity, or change ld for finer steps.
xc0 trip wr c0 vddp vdd vss nand2
xp11 c0 p11 vddp vdd vss dly
xp12 p11 p12 vddp vdd vss dly
xp13 p12 p13 vddp vdd vss dly
xp14 p13 p14 vddp vdd vss dly
xp15 p14 p1end vddp vdd vss dly
xp21 p1end p21 vddp vdd vss dly
xp22 p21 p22 vddp vdd vss dly
xp23 p22 p23 vddp vdd vss dly
xp24 p23 p24 vddp vdd vss dly
xp25 p24 p25 vddp vdd vss dly
xp26 p25 p26 vddp vdd vss dly
xp27 p26 p27 vddp vdd vss dly
xp28 p27 p2end vddp vdd vss dly

* Done follows the fall of wlen once sae or the end of phase 2 has been seen, and three delay stages
* more. In a read this covers the sense and output latches, and in a write the fall of the word line.
xendn sae p2end endn vddp vdd vss nor2
xend endn wlen wend vddp vdd vss nor2
xd1 wend d1 vddp vdd vss dly
xd2 d1 d2 vddp vdd vss dly
xd3 d2 d3 vddp vdd vss dly
xdone d3 ackb done vddp vdd vss nor2 wn=0.3u wp=1.2u
.ends
