crossvt7 cell_write bench: one row written with phase 1 at 60% and 150% of T1 and phase 2 at 60% of T2
.include $ROOT/spice/column.sp

* The deck uses parts of rowdec, colleg and column and never those cells themselves, so signoff would
* not bring in their files. They are included here, so this bench keeps their schematics even once
* a block is drawn.
.include $ROOT/spice/colleg.sp
.include $ROOT/spice/rowdec.sp

* Two transients. In the first, wlgen makes a write through a row of its own, which gives T1 and T2,
* while pulses from the bench sources time the judged row. Its steps are held to 50 ps, because with
* the default step control T2 came out 6% long at tt (2% with 0.1 ns, 0.6% with 50 ps). The second
* starts again from the operating point and makes the three judged writes, with wlgen at rest. Its
* steps are held to 0.1 ns. With the default step control a step of 0.16 to 0.26 ns across a
* selected cell's flip failed Newton in 2 of 1,000 runs, and ngspice then restarts every smaller step
* from the failed iterate, so the run stopped with a time step too small.
.param start=0.2n edge=0.2n

* Plain Newton never converges on this netlist, so the operating point starts with gmin stepping.
.option noopiter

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
* between. aclk stays high after the write, and low through the second transient.
xgen aclk wr 0 genwlen genwp1 sae done vdd vdd 0 wlgen
xwsae sae 0 cparasitic c=10f
xpreg 0 0 0 0 genwlen genwp1 0 gpl0 gpl1 gpl2 gpl3 gph0 gph1 gph2 gph3 gwp1g vdd vdd 0 predecode
xrowg gph0 gpl0 gwp1g 0 wlg wlrbg vdd vdd 0 rowdriver
xcellsg wlg wlrbg vdd 0 rowcells
xloadg gpl0 gwp1g vdd 0 otherdrivers

* judged row: predecoder from the bench sources, row 0 as real cells
xpre 0 0 0 0 wlen wp1 0 pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 wp1g vdd vdd 0 predecode
xrow0 ph0 pl0 wp1g 0 wl0 wlrb0 vdd vdd 0 rowdriver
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

* leg periphery, select 0 on and the others off, read mux off; the read pairs rest at their
* precharge level
xp0 bl0 blb0 preb vdd wsel rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp1 bl1 blb1 preb vdd 0 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp2 bl2 blb2 preb vdd 0 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp3 bl3 blb3 preb vdd 0 rdl0 rdlb0 wdl0 wdlb0 vdd vdd 0 legperiph
xp4 bl4 blb4 preb vdd wsel rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp5 bl5 blb5 preb vdd 0 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp6 bl6 blb6 preb vdd 0 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp7 bl7 blb7 preb vdd 0 rdl1 rdlb1 wdl1 wdlb1 vdd vdd 0 legperiph
xp8 bl8 blb8 preb vdd wsel rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp9 bl9 blb9 preb vdd 0 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp10 bl10 blb10 preb vdd 0 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp11 bl11 blb11 preb vdd 0 rdl2 rdlb2 wdl2 wdlb2 vdd vdd 0 legperiph
xp12 bl12 blb12 preb vdd wsel rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp13 bl13 blb13 preb vdd 0 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp14 bl14 blb14 preb vdd 0 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
xp15 bl15 blb15 preb vdd 0 rdl3 rdlb3 wdl3 wdlb3 vdd vdd 0 legperiph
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

* write drivers, and the write pairs' wire across four legs as in column
xwd0 d0 wen wdl0 wdlb0 vdd vdd 0 wrdriver
xwd1 d1 wen wdl1 wdlb1 vdd vdd 0 wrdriver
xwd2 d2 wen wdl2 wdlb2 vdd vdd 0 wrdriver
xwd3 d3 wen wdl3 wdlb3 vdd vdd 0 wrdriver
xwwdl0 wdl0 0 cparasitic c=3f
xwwdlb0 wdlb0 0 cparasitic c=3f
xwwdl1 wdl1 0 cparasitic c=3f
xwwdlb1 wdlb1 0 cparasitic c=3f
xwwdl2 wdl2 0 cparasitic c=3f
xwwdlb2 wdlb2 0 cparasitic c=3f
xwwdl3 wdl3 0 cparasitic c=3f
xwwdlb3 wdlb3 0 cparasitic c=3f

* bench sources, each through 500 ohm with 200 ps edges
vaclk aclk_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
raclk aclk_in aclk 500
rwr vdd wr 500

* While wlgen writes, a pulse on WP1 times the predecoder's share of the WLRB delay, with WL low so
* that no cell opens, and a read of row 0 times WL itself. Both pulses are long, because wp1g and
* the low predecode line must settle for their next edge to match a write's.
vwp1 wp1_in 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} 1.8n {vdd} {1.8n+edge} 0)
rwp1 wp1_in wp1 500
vwlen wlen_in 0 pwl(0 0 2.2n 0 {2.2n+edge} {vdd} 5n {vdd} {5n+edge} 0)
rwlen wlen_in wlen 500

* precharge off for the read and each write, write mux and driver on for each write
vpre pre_in 0 pwl(0 0 1.8n 0 {1.8n+edge} {vdd} 5.8n {vdd} {5.8n+edge} 0)
rpreb pre_in preb 500
vwrite write_in 0 0
rwsel write_in wsel 500
rwen write_in wen 500

* data: bits 0 and 2 write 0 in the first judged write and bits 1 and 3 write 1, then alternate
veven even_in 0 0
vodd odd_in 0 {vdd}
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
save v(vdd) v(wlg) v(wlrbg) v(gwp1g) v(wl0) v(wlrb0) v(wp1g) v(d0) v(d1) v(d2) v(d3)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5)
+ v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11)
+ v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
+ v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb)
+ v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb)
+ v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb)
+ v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
set wr_singlescale
set wr_vecnames

* timing pulses and wlgen's write, until its word line is down
* The first lines repeat edge from the .param line.
let edge = 0.2n
stop when time > 7n when v(wlg) < 0.02
tran 1n 40n 0 0.05n
let supply = v(vdd)[0]
let half = supply / 2
meas tran wlrise when v(wlg)=$&half rise=1
meas tran wlrbrise when v(wlrbg)=$&half rise=1
meas tran wlfall when v(wlg)=$&half fall=1
let t1 = wlrbrise - wlrise
let t2 = wlfall - wlrbrise
wrdata cell_write_gen.txt v(wlg) v(wlrbg)

* Delays from a source edge to the judged row. WL's come from the read. WLRB's is the predecoder's
* share from the WP1 pulse and the row driver's from wlgen's row, whose driver and loads match.
meas tran readrise when v(wl0)=$&half rise=1
meas tran readfall when v(wl0)=$&half fall=1
meas tran wpgfall when v(wp1g)=$&half fall=1
meas tran gwpgfall when v(gwp1g)=$&half fall=1
let ondelay = readrise - 2.2n - edge/2
let offdelay = readfall - 5n - edge/2
let p1delay = wpgfall - 1.8n - edge/2 + wlrbrise - gwpgfall

* The schedule lives in the constant plot, which every later plot can read and update.
setplot const
let t1 = tran1.t1
let t2 = tran1.t2
let supply = tran1.supply
let half = tran1.half
let ondelay = tran1.ondelay
let offdelay = tran1.offdelay
let p1delay = tran1.p1delay
let finish = 0
let start1 = 0
let start2 = 0
let start3 = 0

* Judged writes: phase 1 at 1.5 T1, then at 0.6 T1, then phase 2 at 0.6 T2. Each flips every
* selected cell. WL rises 1.5 ns into a write, and precharge, write mux and driver follow WL down
* 1.5 ns later, with the next write's data. Precharge then runs for 5 ns, because 1.2 ns left a
* half-selected bitline at 0.46 V at ss_cold. The run pauses after the first write, whose long phase 1
* takes the error of the delays above, and times the other two from the first one's own edges. A
* PWL altered in a paused run sets no breakpoint until it reaches the next point of its old
* waveform, so every source has a point at the start of the second write and stays flat until then.
compose phase1 values 1.5 0.6 1
compose phase2 values 1 1 0.6
set wlpoints = ( 0 0 )
set p1points = ( 0 0 )
set accesspoints = ( 0 0 )
set evenpoints = ( 0 0 )
set oddpoints = ( 0 $&supply )
let begin = 0.3n
let starts = vector(3)
let evenlevel = 0
let index = 0
while index < 3
  let on0 = begin + 0.2n
  let on1 = on0 + edge
  let wlat = begin + 1.5n
  let rbat = wlat + phase1[index]*t1
  let fallat = rbat + phase2[index]*t2
  let wlon = wlat - ondelay - edge/2
  let wlon1 = wlon + edge
  let p1off = rbat - p1delay - edge/2
  let p1off1 = p1off + edge
  let wloff = fallat - offdelay - edge/2
  let wloff1 = wloff + edge
  let done = fallat + 1.5n
  let done1 = done + edge
  let evenlevel = supply - evenlevel
  let oddlevel = supply - evenlevel
  set wlpoints = ( $wlpoints $&wlon 0 $&wlon1 $&supply $&wloff $&supply $&wloff1 0 )
  set p1points = ( $p1points $&wlon 0 $&wlon1 $&supply $&p1off $&supply $&p1off1 0 )
  set accesspoints = ( $accesspoints $&on0 0 $&on1 $&supply $&done $&supply $&done1 0 )
  set evenpoints = ( $evenpoints $&done $&oddlevel $&done1 $&evenlevel )
  set oddpoints = ( $oddpoints $&done $&evenlevel $&done1 $&oddlevel )
  let starts[index] = begin
  let begin = done + 5n
  if index = 0
    set wlpoints = ( $wlpoints $&begin 0 )
    set p1points = ( $p1points $&begin 0 )
    set accesspoints = ( $accesspoints $&begin 0 )
    set evenpoints = ( $evenpoints $&begin $&evenlevel )
    set oddpoints = ( $oddpoints $&begin $&oddlevel )
    alter @vaclk[pwl] = [ 0 0 1 0 ]
    alter @vwlen[pwl] = [ $wlpoints ]
    alter @vwp1[pwl] = [ $p1points ]
    alter @vpre[pwl] = [ $accesspoints ]
    alter @vwrite[pwl] = [ $accesspoints ]
    alter @veven[pwl] = [ $evenpoints ]
    alter @vodd[pwl] = [ $oddpoints ]
    let pause = done1 + 0.3n
    delete all
    stop when time > $&pause
    tran 1n 400n 0 0.1n
    meas tran firstrise when v(wl0)=$&half rise=1 td=$&on0
    meas tran firstrbrise when v(wlrb0)=$&half rise=1 td=$&wlat
    meas tran firstfall when v(wl0)=$&half fall=1 td=$&wlat
    let ondelay = firstrise - wlon - edge/2
    let p1delay = firstrbrise - p1off - edge/2
    let offdelay = firstfall - wloff - edge/2
  end
  let index = index + 1
end
let finish = begin
let start1 = starts[0]
let start2 = starts[1]
let start3 = starts[2]
alter @vwlen[pwl] = [ $wlpoints ]
alter @vwp1[pwl] = [ $p1points ]
alter @vpre[pwl] = [ $accesspoints ]
alter @vwrite[pwl] = [ $accesspoints ]
alter @veven[pwl] = [ $evenpoints ]
alter @vodd[pwl] = [ $oddpoints ]
delete all
stop when time > $&finish
resume

wrdata cell_write.txt v(wl0) v(wlrb0) v(d0) v(d1) v(d2) v(d3)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5)
+ v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11)
+ v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
+ v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb)
+ v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb)
+ v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb)
+ v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
setplot const
print t1 t2 start1 start2 start3 finish > cell_write_timing.txt
rusage all
.endc
.end
