crossvt7 cell_write bench: one row written with phase 1 at 60% and 150% of T1 and phase 2 at 60% of T2
.include $ROOT/spice/column.sp
* for wrsel, the design's write enable and selects; signoff drops the ctrl subcircuit, which the deck
* does not use. Its gates.sp repeats column.sp's: ngspice keeps the first of the identical copies and
* warns "redefinition of .subckt inv, ignored".
.include $ROOT/spice/ctrl.sp

* The deck uses parts of rowdec, colleg and column and never those cells themselves, so signoff would
* not bring in their files. They are included here, so this bench keeps their schematics even once
* a block is drawn.
.include $ROOT/spice/colleg.sp
.include $ROOT/spice/rowdec.sp

* One transient. wlgen first makes a write through a row of its own, which gives T1, T2 and the delay
* from acc to its word line. The run pauses when that word line is down, and three judged writes on
* row 0 follow, each judging all 16 cells of the row:
*   write 1, phase 1 at 1.5 T1: half-selected cells (halfselect_flips)
*   write 2, phase 1 at 0.6 T1: selected cells (write_fails) and half-selected cells (halfselect_flips_short)
*   write 3, phase 2 at 0.6 T2: selected cells (write_fails_short_t2)
* Even bits write 0 in write 1 and odd bits 1, then every bit alternates, so each count sees both
* data values. A verdict is the sign of Q - Qb toward the intended value 0.5 ns before the next
* write, the least margin the same difference at the end of the phase that does the work.
* Precharge, write enable and write selects come from ctrl's own gates on acc, placed so that each
* judged word line rises as long after acc as wlgen's does in the macro.
.param start=0.2n edge=0.2n calrise=4n calfall=6n judged=25n

* The default charge tolerance (10 fC) let 0.2 ns steps run across the write assist's turn-on, where
* WL and WLRB switch each other, and Newton then failed for good. At 1e-15 that still stopped one
* sf_cold sample in 200, and at 5e-16 it ran through. The default also put T1 5% long, against
* 0.7% at 1e-15, taking a run with 10 ps steps as the reference.
.option chgtol=5e-16 vntol=1e-5

* Node sets of the idle state. Without those of wlgen, plain Newton took about 1,500 iterations on the
* operating point and gmin stepping about 200, while with them it takes about 70.
.nodeset v(genwlen)=0 v(genwp1)=0 v(sae)=0 v(done)=0 v(gpl0)={vdd} v(gph0)=0 v(gwp1g)=0
.nodeset v(wlg)=0 v(wlrbg)={vdd} v(wl0)=0 v(wlrb0)={vdd} v(pl0)={vdd} v(wp1g)=0
.nodeset v(xgen.ack)=0 v(xgen.ackb)={vdd} v(xgen.c0)={vdd} v(xgen.d1)={vdd} v(xgen.d2)=0 v(xgen.d3)={vdd}
.nodeset v(xgen.endn)={vdd} v(xgen.isob)={vdd} v(xgen.p1end)=0 v(xgen.p2end)=0 v(xgen.p11)=0
.nodeset v(xgen.p12)={vdd} v(xgen.p13)=0 v(xgen.p14)={vdd} v(xgen.p21)={vdd} v(xgen.p22)=0
.nodeset v(xgen.p23)={vdd} v(xgen.p24)=0 v(xgen.p25)={vdd} v(xgen.p26)=0 v(xgen.p27)={vdd}
.nodeset v(xgen.rbl)={vdd} v(xgen.rn)=0 v(xgen.rnr)=0 v(xgen.rpl)={vdd} v(xgen.rwl)=0
.nodeset v(xgen.rwlb)={vdd} v(xgen.rwlrb)={vdd} v(xgen.rwp)={vdd} v(xgen.saen)={vdd} v(xgen.trip)=0
.nodeset v(xgen.wend)=0 v(xgen.wlenb)={vdd} v(xgen.wln1)=0 v(xgen.wln2)=0 v(xgen.wlp3)={vdd}
.nodeset v(xgen.wlx)={vdd} v(xgen.wrb)=0
.nodeset v(aclkbg)={vdd} v(aclk)=0 v(rdg)=0 v(wenxg)=0 v(aclkb)={vdd} v(aclkx)=0 v(rdx)=0
.nodeset v(prebn)={vdd} v(preb)=0 v(xwrsel.wenx)=0 v(xwrsel.wenxb)={vdd} v(wen)=0
.nodeset v(xwrsel.wselb0)={vdd} v(xwrsel.wselb1)={vdd} v(xwrsel.wselb2)={vdd} v(xwrsel.wselb3)={vdd}
.nodeset v(wsel0)=0 v(wsel1)=0 v(wsel2)=0 v(wsel3)=0

vvdd vdd 0 {vdd}

* loads of the other rows
* On a bitline pair: 15 pass gates on each line, held off, with their drains as 15 separate
* junctions. Their far side is low in the selected columns, so the line that is held high leaks
* down, and high elsewhere, so the floating lines stay up for the half-selected cells.
.subckt otherrows bl blb far vss
xpgl bl vss far vss sg13_lv_nmos w=12u l=0.13u ng=15 ad=4.08p as=4.08p pd=34.2u ps=34.2u
xpgr blb vss far vss sg13_lv_nmos w=9u l=0.13u ng=15 ad=3.06p as=3.06p pd=28.2u ps=28.2u
.ends

* On a predecoder: the NOR2 inputs of three more row drivers on the low predecode line, and the
* WLRB NAND2 inputs of 15 more rows on wp1g. Gates are merged by width, because ng drops about 15%
* of the gate capacitance in the kit's model.
.subckt otherdrivers pl wp1g vdd vss
xpln vss pl vss vss sg13_lv_nmos w=4.8u l=0.13u
xplp vss pl vss vdd sg13_lv_pmos w=18u l=0.13u
xwpp vdd wp1g vdd vdd sg13_lv_pmos w=15u l=0.13u
xwpn stack wp1g vss vss sg13_lv_nmos w=18u l=0.13u
xwln vdd vss stack vss sg13_lv_nmos w=18u l=0.13u
.ends

* A row of 16 cells on WL and WLRB, half of them storing each value. A gate whose inner node is low
* is inverted once its line is up, the others see only their overlap.
.subckt rowcells wl wlrb vdd vss
xpgh vdd wl vdd vss sg13_lv_nmos w=11.2u l=0.13u
xpgl vss wl vss vss sg13_lv_nmos w=11.2u l=0.13u
xpmh vdd wlrb vdd vss sg13_lv_nmos w=3.6u l=0.13u
xpml vss wlrb vss vss sg13_lv_nmos w=3.6u l=0.13u
.ends

* wlgen's write
* wlgen drives a predecoder and a row of its own, as it drives rowdec in the macro, with nothing
* between. Its aclk comes from an acc of its own through ctrl's buffers, and stays high after the
* write, so wlgen rests through the judged writes.
xabg accg aclkbg vdd vdd 0 inv wn=0.3u wp=0.6u
xaog aclkbg aclk vdd vdd 0 inv wn=0.3u wp=0.6u
* aclkb's other loads in ctrl: the read enable and wrsel's enable NOR2 (wrb low in a write)
* A whole wrsel in its place sent the operating point at tt into gmin stepping (nominal, 0.75 V).
xrdg aclkbg vdd rdg vdd vdd 0 nor2 wn=0.3u wp=0.6u
xwenxg aclkbg 0 wenxg vdd vdd 0 nor2 wn=0.6u wp=3.2u
xgen aclk wr 0 genwlen genwp1 sae done vdd vdd 0 wlgen
xwsae sae 0 cparasitic c=10f
xpreg 0 0 0 0 genwlen genwp1 0 gpl0 gpl1 gpl2 gpl3 gph0 gph1 gph2 gph3 gwp1g vdd vdd 0 predecode
xrowg gph0 gpl0 gwp1g 0 wlg wlrbg vdd vdd 0 rowdriver
xcellsg wlg wlrbg vdd 0 rowcells
xloadg gpl0 gwp1g vdd 0 otherdrivers

* judged row: row 0 as real cells, its driver's low predecode line and wp1g from bench sources
* The sources stand in for a predecoder, which costs 84 devices. Their edges only need to be placed,
* since every judged phase is measured on WL and WLRB themselves.
xrow0 0 pl0 wp1g 0 wl0 wlrb0 vdd vdd 0 rowdriver
xload pl0 wp1g vdd 0 otherdrivers

* selected row, bit b with select s in column 4b+s
xc0 bl0 blb0 wl0 wlrb0 vdd 0 bitcell7t
xc1 bl1 blb1 wl0 wlrb0 vdd 0 bitcell7t
xc2 bl2 blb2 wl0 wlrb0 vdd 0 bitcell7t
xc3 bl3 blb3 wl0 wlrb0 vdd 0 bitcell7t
xc4 bl4 blb4 wl0 wlrb0 vdd 0 bitcell7t
xc5 bl5 blb5 wl0 wlrb0 vdd 0 bitcell7t
xc6 bl6 blb6 wl0 wlrb0 vdd 0 bitcell7t
xc7 bl7 blb7 wl0 wlrb0 vdd 0 bitcell7t
xc8 bl8 blb8 wl0 wlrb0 vdd 0 bitcell7t
xc9 bl9 blb9 wl0 wlrb0 vdd 0 bitcell7t
xc10 bl10 blb10 wl0 wlrb0 vdd 0 bitcell7t
xc11 bl11 blb11 wl0 wlrb0 vdd 0 bitcell7t
xc12 bl12 blb12 wl0 wlrb0 vdd 0 bitcell7t
xc13 bl13 blb13 wl0 wlrb0 vdd 0 bitcell7t
xc14 bl14 blb14 wl0 wlrb0 vdd 0 bitcell7t
xc15 bl15 blb15 wl0 wlrb0 vdd 0 bitcell7t

* ctrl's access clock, precharge and write selects on acc, with ctrl's sizes
* A write: wrb low, select 0 (s0 high). aclk's buffer and the read enable are aclkb's other loads.
xab acc aclkb vdd vdd 0 inv wn=0.3u wp=0.6u
xao aclkb aclkx vdd vdd 0 inv wn=0.3u wp=0.6u
xrd aclkb vdd rdx vdd vdd 0 nor2 wn=0.3u wp=0.6u
xpr1 acc wen prebn vdd vdd 0 nor2 wn=0.3u wp=1.2u
xpr2 prebn preb vdd vdd 0 inv wn=0.6u wp=1.2u
xwpreb preb 0 cparasitic c=20f
* the four sense amplifiers' read-pair precharge gates (2 x 0.15u each) on preb
xsapre vdd preb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xwrsel aclkb 0 vdd 0 0 0 wen wsel0 wsel1 wsel2 wsel3 vdd vdd 0 wrsel

* leg periphery, read mux off; the read pairs rest at their precharge level
xp0 bl0 blb0 preb vdd wsel0 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp1 bl1 blb1 preb vdd wsel1 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp2 bl2 blb2 preb vdd wsel2 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp3 bl3 blb3 preb vdd wsel3 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp4 bl4 blb4 preb vdd wsel0 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp5 bl5 blb5 preb vdd wsel1 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp6 bl6 blb6 preb vdd wsel2 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp7 bl7 blb7 preb vdd wsel3 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp8 bl8 blb8 preb vdd wsel0 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp9 bl9 blb9 preb vdd wsel1 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp10 bl10 blb10 preb vdd wsel2 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp11 bl11 blb11 preb vdd wsel3 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp12 bl12 blb12 preb vdd wsel0 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp13 bl13 blb13 preb vdd wsel1 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp14 bl14 blb14 preb vdd wsel2 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp15 bl15 blb15 preb vdd wsel3 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph

* the bitlines' wiring, which the block files leave to the layout: 14 fF, as on the drawn column's
* extracted bitlines (about 7 fF in the array and 7 in the leg's periphery)
xwbl0 bl0 0 cparasitic c=14f
xwblb0 blb0 0 cparasitic c=14f
xwbl1 bl1 0 cparasitic c=14f
xwblb1 blb1 0 cparasitic c=14f
xwbl2 bl2 0 cparasitic c=14f
xwblb2 blb2 0 cparasitic c=14f
xwbl3 bl3 0 cparasitic c=14f
xwblb3 blb3 0 cparasitic c=14f
xwbl4 bl4 0 cparasitic c=14f
xwblb4 blb4 0 cparasitic c=14f
xwbl5 bl5 0 cparasitic c=14f
xwblb5 blb5 0 cparasitic c=14f
xwbl6 bl6 0 cparasitic c=14f
xwblb6 blb6 0 cparasitic c=14f
xwbl7 bl7 0 cparasitic c=14f
xwblb7 blb7 0 cparasitic c=14f
xwbl8 bl8 0 cparasitic c=14f
xwblb8 blb8 0 cparasitic c=14f
xwbl9 bl9 0 cparasitic c=14f
xwblb9 blb9 0 cparasitic c=14f
xwbl10 bl10 0 cparasitic c=14f
xwblb10 blb10 0 cparasitic c=14f
xwbl11 bl11 0 cparasitic c=14f
xwblb11 blb11 0 cparasitic c=14f
xwbl12 bl12 0 cparasitic c=14f
xwblb12 blb12 0 cparasitic c=14f
xwbl13 bl13 0 cparasitic c=14f
xwblb13 blb13 0 cparasitic c=14f
xwbl14 bl14 0 cparasitic c=14f
xwblb14 blb14 0 cparasitic c=14f
xwbl15 bl15 0 cparasitic c=14f
xwblb15 blb15 0 cparasitic c=14f
vrdl0 rdl0 vdd 0
vrdlb0 rdlb0 vdd 0
vrdl1 rdl1 vdd 0
vrdlb1 rdlb1 vdd 0
vrdl2 rdl2 vdd 0
vrdlb2 rdlb2 vdd 0
vrdl3 rdl3 vdd 0
vrdlb3 rdlb3 vdd 0

xo0 bl0 blb0 0 0 otherrows
xo1 bl1 blb1 vdd 0 otherrows
xo2 bl2 blb2 vdd 0 otherrows
xo3 bl3 blb3 vdd 0 otherrows
xo4 bl4 blb4 0 0 otherrows
xo5 bl5 blb5 vdd 0 otherrows
xo6 bl6 blb6 vdd 0 otherrows
xo7 bl7 blb7 vdd 0 otherrows
xo8 bl8 blb8 0 0 otherrows
xo9 bl9 blb9 vdd 0 otherrows
xo10 bl10 blb10 vdd 0 otherrows
xo11 bl11 blb11 vdd 0 otherrows
xo12 bl12 blb12 0 0 otherrows
xo13 bl13 blb13 vdd 0 otherrows
xo14 bl14 blb14 vdd 0 otherrows
xo15 bl15 blb15 vdd 0 otherrows

* write drivers, and the write pairs' wiring: 18 fF as on the drawn column's extracted pair (17.9 and
* 13.5 fF), and 3 fF for the run across the other legs
xwd0 d0 wen wdl0 wdlb0 vdd vdd 0 wrdriver
xwd1 d1 wen wdl1 wdlb1 vdd vdd 0 wrdriver
xwd2 d2 wen wdl2 wdlb2 vdd vdd 0 wrdriver
xwd3 d3 wen wdl3 wdlb3 vdd vdd 0 wrdriver
xwwdl0 wdl0 0 cparasitic c=21f
xwwdlb0 wdlb0 0 cparasitic c=21f
xwwdl1 wdl1 0 cparasitic c=21f
xwwdlb1 wdlb1 0 cparasitic c=21f
xwwdl2 wdl2 0 cparasitic c=21f
xwwdlb2 wdlb2 0 cparasitic c=21f
xwwdl3 wdl3 0 cparasitic c=21f
xwwdlb3 wdlb3 0 cparasitic c=21f

* bench sources, each through 500 ohm with 200 ps edges
* accg: the access flop's output for wlgen's write
vaccg accg_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
raccg accg_in accg 500
rwr vdd wr 500

* While wlgen writes, row 0 gets a write with the precharge on and the drivers off, which gives the
* delays from the pl and wp1g sources to its WL and WLRB edges. Those of wlgen's row differ by up to
* 0.2 ns at ss_cold, through mismatch and the slower edges of a predecoder.
* Every judged source is flat until the judged writes, and has a point there: a PWL altered in a
* paused run sets no breakpoint until it reaches the next point of its old waveform.
vpl pl_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {calfall} 0 {calfall+edge} {vdd} {judged} {vdd})
rpl pl_in pl0 500
vwp1 wp1_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {calrise} {vdd} {calrise+edge} 0 {judged} 0)
rwp1 wp1_in wp1g 500

* acc: the access flop's output for the judged writes
vacc acc_in 0 pwl(0 0 {judged} 0)
racc acc_in acc 500

veven even_in 0 pwl(0 0 {judged} 0)
vodd odd_in 0 pwl(0 {vdd} {judged} {vdd})
rd0 even_in d0 500
rd1 odd_in d1 500
rd2 even_in d2 500
rd3 odd_in d3 500

* stored data: selected cells hold the opposite of the first judged write, and every bit has
* half-selected cells storing both values
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
save v(vdd) v(accg) v(wlg) v(wlrbg) v(gwp1g) v(gpl0) v(wl0) v(wlrb0) v(d0) v(d1) v(d2) v(d3)
+ v(acc) v(preb) v(wen) v(wsel0) v(wsel1) v(wsel2) v(wsel3)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5)
+ v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11)
+ v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
+ v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb)
+ v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb)
+ v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb)
+ v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
set wr_singlescale
set wr_vecnames

* wlgen's write and row 0's calibration write, until wlgen's word line is down
* The first lines repeat the times of the .param line.
let start = 0.2n
let edge = 0.2n
let calrise = 4n
let calfall = 6n
let judged = 25n
stop when time > 7n when v(wlg) < 0.02
tran 1n 400n
let supply = v(vdd)[0]
let half = supply / 2
meas tran accrise when v(accg)=$&half rise=1
meas tran wlrise when v(wlg)=$&half rise=1
meas tran wlrbrise when v(wlrbg)=$&half rise=1
meas tran wlfall when v(wlg)=$&half fall=1
meas tran calwlrise when v(wl0)=$&half rise=1
meas tran calwlrbrise when v(wlrb0)=$&half rise=1
meas tran calwlfall when v(wl0)=$&half fall=1
let t1 = wlrbrise - wlrise
let t2 = wlfall - wlrbrise
let paused = time[length(time) - 1]
if paused > judged - 2n
  echo wlgen's write ended at $&paused s, too late for the judged writes
  quit 1
end

* Delay from acc to a word line through aclk, wlgen, a predecoder and a row driver, as in the macro
let accdelay = wlrise - accrise

* Delays from a source edge to the judged row, from its calibration write. The run pauses after
* write 1 to take them again from its edges, for writes 2 and 3. Write 1 has the long phase 1, whose
* tolerance covers the difference that the bitlines make.
let ondelay = calwlrise - start - edge/2
let p1delay = calwlrbrise - calrise - edge/2
let offdelay = calwlfall - calfall - edge/2

* Judged writes. acc rises 0.2 ns into a write with the write's data, as the registers give both at
* the clock edge, and WL rises accdelay after acc, so the design's precharge, write enable and
* selects lead WL as in the macro. acc falls 1.5 ns after WL falls, and precharge starts once wen
* has fallen, about 3.4 ns later at ss_cold. acc then stays low for 12 ns, where the macro leaves
* more than 25. With 9 ns, a bitline was at 0.704 V when the next write began (nominal, ss_cold,
* 0.75 V), and with the earlier 6 ns and a precharge that did not wait for wen, one was at 0.714 V in
* 168 of 200 samples at ss_cold (clean-clone CI run of commit a0bc54e).
compose phase1 values 1.5 0.6 1
compose phase2 values 1 1 0.6
set plpoints = ( 0 $&supply $&judged $&supply )
set p1points = ( 0 0 $&judged 0 )
set accesspoints = ( 0 0 $&judged 0 )
set evenpoints = ( 0 0 $&judged 0 )
set oddpoints = ( 0 $&supply $&judged $&supply )
let begin = judged
let starts = vector(3)
let evenlevel = 0
let index = 0
while index < 3
  let acc0 = begin + 0.2n
  let acc1 = acc0 + edge
  let wlat = acc0 + edge/2 + accdelay
  let on0 = wlat - edge/2 - ondelay
  let on1 = on0 + edge
  if on0 < acc0
    let which = index + 1
    echo the row's sources would start before acc in judged write $&which
    quit 1
  end
  let rbat = wlat + phase1[index]*t1
  let fallat = rbat + phase2[index]*t2
  let p1off = rbat - p1delay - edge/2
  let p1off1 = p1off + edge
  let wloff = fallat - offdelay - edge/2
  let wloff1 = wloff + edge
  let done = fallat + 1.5n
  let done1 = done + edge
  let lastlevel = evenlevel
  if index > 0
    let evenlevel = supply - evenlevel
  end
  set plpoints = ( $plpoints $&on0 $&supply $&on1 0 $&wloff 0 $&wloff1 $&supply )
  set p1points = ( $p1points $&on0 0 $&on1 $&supply $&p1off $&supply $&p1off1 0 )
  set accesspoints = ( $accesspoints $&acc0 0 $&acc1 $&supply $&done $&supply $&done1 0 )
  let lastodd = supply - lastlevel
  let oddlevel = supply - evenlevel
  set evenpoints = ( $evenpoints $&acc0 $&lastlevel $&acc1 $&evenlevel )
  set oddpoints = ( $oddpoints $&acc0 $&lastodd $&acc1 $&oddlevel )
  let starts[index] = begin
  let begin = done + 12n
  if index = 0
    set plpoints = ( $plpoints $&begin $&supply )
    set p1points = ( $p1points $&begin 0 )
    set accesspoints = ( $accesspoints $&begin 0 )
    set evenpoints = ( $evenpoints $&begin $&evenlevel )
    set oddpoints = ( $oddpoints $&begin $&oddlevel )
    alter @vpl[pwl] = [ $plpoints ]
    alter @vwp1[pwl] = [ $p1points ]
    alter @vacc[pwl] = [ $accesspoints ]
    alter @veven[pwl] = [ $evenpoints ]
    alter @vodd[pwl] = [ $oddpoints ]
    let pause = done1 + 0.3n
    delete all
    stop when time > $&pause
    resume
    meas tran firstrise when v(wl0)=$&half rise=1 td=$&on0
    meas tran firstrbrise when v(wlrb0)=$&half rise=1 td=$&wlat
    meas tran firstfall when v(wl0)=$&half fall=1 td=$&wlat
    let ondelay = firstrise - on0 - edge/2
    let p1delay = firstrbrise - p1off - edge/2
    let offdelay = firstfall - wloff - edge/2
  end
  let index = index + 1
end
let finish = begin
let start1 = starts[0]
let start2 = starts[1]
let start3 = starts[2]
alter @vpl[pwl] = [ $plpoints ]
alter @vwp1[pwl] = [ $p1points ]
alter @vacc[pwl] = [ $accesspoints ]
alter @veven[pwl] = [ $evenpoints ]
alter @vodd[pwl] = [ $oddpoints ]
delete all
stop when time > $&finish
resume

wrdata cell_write_gen.txt v(accg) v(wlg) v(wlrbg)
wrdata cell_write.txt v(wl0) v(wlrb0) v(d0) v(d1) v(d2) v(d3)
+ v(acc) v(preb) v(wen) v(wsel0) v(wsel1) v(wsel2) v(wsel3)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5)
+ v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11)
+ v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
+ v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb)
+ v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb)
+ v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb)
+ v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
print t1 t2 accdelay start1 start2 start3 finish > cell_write_timing.txt
rusage all
.endc
.end
