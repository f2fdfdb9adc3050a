* crossvt7 word-line generator: replica-timed wlen, wp1, sae and done
.include gates.sp
.subckt wlgen aclk wr iso wlen wp1 sae done vdd vddp vss k=2 wpg=0.6u wpd=0.9u wpgl=0.8u

* Replica column. k replica cells discharge the replica bitline at k times the read current of one
* cell, through a pass gate and pull-down sized as PGR and PDR of bitcell7t (the weaker read side),
* so wpg and wpd change with the cell; wpgl is PGL, for the replica word line's load.
* The on cells are merged into one pass gate and one pull-down, and the off cells into one pass gate,
* with the bitline junctions given as 16 separate drains so that the load equals a real bitline.
xrpg rbl rwl rn vss sg13_lv_nmos w={k*wpg} l=0.13u
+ ad={k*wpg*0.34u} as={k*wpg*0.34u} pd={k*2*(wpg+0.34u)} ps={k*2*(wpg+0.34u)}
xrpd rn vdd vss vss sg13_lv_nmos w={k*wpd} l=0.13u
xrof rbl vss vss vss sg13_lv_nmos w={(16-k)*wpg} l=0.13u
+ ad={(16-k)*wpg*0.34u} as={(16-k)*wpg*0.34u} pd={(16-k)*2*(wpg+0.34u)} ps={(16-k)*2*(wpg+0.34u)}
xrwire rbl vss cparasitic c=8f

* replica precharge and the drains of a real column's equalizer and mux devices
xrpre rbl ack vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xreq rbl vdd vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xrrm rbl vdd vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xrwm rbl vss vddp vss sg13_lv_nmos w=2u l=0.13u

* access gate, held off by iso
xisob iso isob vddp vdd vss inv
xackb aclk isob ackb vddp vdd vss nand2 wn=0.4u wp=0.4u
xack ackb ack vddp vdd vss inv

* word-line enable: ends on sae in a read and on the end of phase 2 in a write
xwlx p2end iso wlx vddp vdd vss nor2
xwlenb wlx saen aclk wlenb vddp vdd vss nand3 wn=2u wp=3u
xwlen wlenb wlen vddp vdd vss inv wn=5u wp=5u
xwwlen wlen vss cparasitic c=4f

* Replica word line: a copy of rowdec's low-predecode NAND2 and row driver with the loads of a real
* predecode line and word line, so that the replica bitline starts when a real word line rises.
* Two small inverters from wlen fired sae as the word line reached VDD at sf_cold, with about
* 50 mV of data-line split.
xrpl wlen vddp rpl vddp vdd vss nand2 wn=2.4u wp=4u
* the NOR2 gates of the three other row drivers on a predecode line, and its wire
xrpln vss rpl vss vss sg13_lv_nmos w=4.8u l=0.13u
xrplp vddp rpl vddp vdd sg13_lv_pmos w=18u l=0.13u
xrplw rpl vss cparasitic c=4f
* row driver as in rowdec, its high predecode input selected (low)
xrwd vss rpl rwl vddp vdd vss nor2 wn=1.6u wp=6u
* The other pass gates of 16 cells (PGL and PGR), source and drain high like a precharged
* bitline, the WLRB NAND2 input, the word-line wire and the clamp.
xrwlg vddp rwl vddp vss sg13_lv_nmos w={16*(wpgl+wpg)-k*wpg} l=0.13u
xrwln vss rwl vss vss sg13_lv_nmos w=1.2u l=0.13u
xrwlp vdd rwl vdd vdd sg13_lv_pmos w=1u l=0.13u
xrwlw rwl vss cparasitic c=6f
xrcl rwl iso vss vss sg13_lv_nmos w=0.3u l=0.13u

* trip and sense enable; sae drives four sense-amplifier tails and 30 um of wire
xtrip rbl trip vddp vdd vss inv wn=0.3u wp=1.2u
xwrb wr wrb vddp vdd vss inv
xsaen trip wrb ack saen vddp vdd vss nand3 wn=1.5u wp=1u
xsae saen sae vddp vdd vss inv wn=1.5u wp=3u

* Write phases. wp1 rises with wlen so that WLRB falls right behind WL. wr must have settled by then,
* one stage after aclk, or a read that follows a write sees a short wp1 pulse.
xwp1 p1end wrb wlenb wp1 vddp vdd vss nor3 wn=0.3u wp=0.9u

* Phase chains, entered only in a write. N1 = 5 delay stages from c0 to p1end and N2 = 8 from p1end
* to p2end. In cell_write at 0.75 V (the design's write path, 200 samples a corner) a write of 0
* crosses a median 0.08 to 0.12 T1 after WL rises, and a write of 1 a median 0.18 to 0.27 T2 after
* WLRB rises, with T2 from 2.0 ns (ff_hot) to 5.2 ns (ss_cold). The tails are at sf_cold, where a
* write of 1 took up to 0.76 T2, so three of 200 samples fail with phase 2 cut to 0.6 T2.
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
