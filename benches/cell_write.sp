crossvt7 cell_write bench: selected row with phase 1 at 60% and 150% of T1, and T2 at 60%
.include $ROOT/spice/bitcell7t.sp
.include $ROOT/spice/gates.sp

* The deck uses rowdec's predecode and rowdriver parts and never rowdec itself, so signoff would
* not bring in its file. It is included here, so this bench keeps rowdec's schematic even if rowdec
* is drawn.
.include $ROOT/spice/rowdec.sp

* One transient, paused twice. wlgen makes the first write, which gives T1 and T2. A calibration
* write from the bench sources follows and gives rowdec's delay from their edges, and the six
* judged writes are timed from those figures. A PWL altered in a paused run sets no breakpoint until
* it reaches the next point of its old waveform, so every altered source keeps a point at the time
* it is handed over and stays flat until then.
.param start=2n switch=20n handover=22n edge=0.1n

* Plain Newton never converges on this netlist and costs about a thousand iterations before the
* fallback succeeds, so the operating point starts with gmin stepping.
.option noopiter

vvdd vdd 0 {vdd}

* Write-path periphery of one column, equal to colleg's devices. The read mux is left out, since
* it is off through a write and adds only its drain junction. The other 15 rows are one pass gate
* per line with the drains of 15 separate cells, their far side at the worst level: low in the
* selected columns, so the line that is held high leaks down, and high in the others, so the
* floating lines stay up for the half-selected cells.
.subckt writeleg bl blb preb wsel dl dlb far vdd vss
xpbl bl preb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpblb blb preb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xeq bl preb blb vdd sg13_lv_pmos w=0.15u l=0.13u
xwm bl wsel dl vss sg13_lv_nmos w=2.0u l=0.13u
xwmb blb wsel dlb vss sg13_lv_nmos w=2.0u l=0.13u
xrows bl vss far vss sg13_lv_nmos w=12u l=0.13u ng=15 ad=4.08p as=4.08p pd=34.2u ps=34.2u
xrowsb blb vss far vss sg13_lv_nmos w=9u l=0.13u ng=15 ad=3.06p as=3.06p pd=28.2u ps=28.2u
xwbl bl vss cparasitic c=8f
xwblb blb vss cparasitic c=8f
.ends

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

* write path, select 0 on and the others off
xl0 bl0 blb0 preb wsel dl0 dlb0 0 vdd 0 writeleg
xl1 bl1 blb1 preb 0 dl0 dlb0 vdd vdd 0 writeleg
xl2 bl2 blb2 preb 0 dl0 dlb0 vdd vdd 0 writeleg
xl3 bl3 blb3 preb 0 dl0 dlb0 vdd vdd 0 writeleg
xl4 bl4 blb4 preb wsel dl1 dlb1 0 vdd 0 writeleg
xl5 bl5 blb5 preb 0 dl1 dlb1 vdd vdd 0 writeleg
xl6 bl6 blb6 preb 0 dl1 dlb1 vdd vdd 0 writeleg
xl7 bl7 blb7 preb 0 dl1 dlb1 vdd vdd 0 writeleg
xl8 bl8 blb8 preb wsel dl2 dlb2 0 vdd 0 writeleg
xl9 bl9 blb9 preb 0 dl2 dlb2 vdd vdd 0 writeleg
xl10 bl10 blb10 preb 0 dl2 dlb2 vdd vdd 0 writeleg
xl11 bl11 blb11 preb 0 dl2 dlb2 vdd vdd 0 writeleg
xl12 bl12 blb12 preb wsel dl3 dlb3 0 vdd 0 writeleg
xl13 bl13 blb13 preb 0 dl3 dlb3 vdd vdd 0 writeleg
xl14 bl14 blb14 preb 0 dl3 dlb3 vdd vdd 0 writeleg
xl15 bl15 blb15 preb 0 dl3 dlb3 vdd vdd 0 writeleg

* write drivers: the line of the written value is pulled low, the other held high
* Each data line also carries the sense amplifier's precharge and isolation drains and its wire.
xdl0 wen nd0 dl0 vdd vdd 0 nand2 wn=8u wp=1u
xdlb0 wen d0 dlb0 vdd vdd 0 nand2 wn=8u wp=1u
xdl1 wen nd1 dl1 vdd vdd 0 nand2 wn=8u wp=1u
xdlb1 wen d1 dlb1 vdd vdd 0 nand2 wn=8u wp=1u
xdl2 wen nd2 dl2 vdd vdd 0 nand2 wn=8u wp=1u
xdlb2 wen d2 dlb2 vdd vdd 0 nand2 wn=8u wp=1u
xdl3 wen nd3 dl3 vdd vdd 0 nand2 wn=8u wp=1u
xdlb3 wen d3 dlb3 vdd vdd 0 nand2 wn=8u wp=1u
xwdl0 dl0 0 cparasitic c=10f
xwdlb0 dlb0 0 cparasitic c=10f
xwdl1 dl1 0 cparasitic c=10f
xwdlb1 dlb1 0 cparasitic c=10f
xwdl2 dl2 0 cparasitic c=10f
xwdlb2 dlb2 0 cparasitic c=10f
xwdl3 dl3 0 cparasitic c=10f
xwdlb3 dlb3 0 cparasitic c=10f

* rowdec's predecoders and the drivers of row 0, which is addressed, and rows 4, 8 and 12, which
* share its predecode line
xpre 0 0 0 0 wlen wp1 0 pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 wp1g vdd vdd 0 predecode
xr0 ph0 pl0 wp1g 0 wl0 wlrb0 vdd vdd 0 rowdriver
xr4 ph1 pl0 wp1g 0 wl4 wlrb4 vdd vdd 0 rowdriver
xr8 ph2 pl0 wp1g 0 wl8 wlrb8 vdd vdd 0 rowdriver
xr12 ph3 pl0 wp1g 0 wl12 wlrb12 vdd vdd 0 rowdriver

* The other twelve rows only load wp1g, because their predecode lines and word lines stay put.
* Their WLRB gates are merged into one wide device for each of the wp1g PMOS and NMOS and of the NMOS
* that the low word line holds off, so that the charge of the node between the two NMOS is kept.
* Merging with ng instead would drop about 15% of the gate capacitance in the kit's model.
xlwpgp vdd wp1g vdd vdd sg13_lv_pmos w=12u l=0.13u
xlwpgn wpgstack wp1g 0 0 sg13_lv_nmos w=14.4u l=0.13u
xlwlna vdd 0 wpgstack 0 sg13_lv_nmos w=14.4u l=0.13u

* word-line generator, sense enable loaded as by four sense amplifiers
xgen aclk vdd 0 genwlen genwp1 sae done vdd vdd 0 wlgen
xwsae sae 0 cparasitic c=10f

* WLEN and WP1 reach rowdec through transmission gates, from wlgen until the switch and from the
* bench sources after it. Both paths see the same gates.
vgen gen 0 pwl(0 {vdd} {switch} {vdd} {switch+edge} 0)
vgenb genb 0 pwl(0 0 {switch} 0 {switch+edge} {vdd})
xtgen genwlen gen wlen 0 sg13_lv_nmos w=2u l=0.13u
xtgep genwlen genb wlen vdd sg13_lv_pmos w=4u l=0.13u
xtsen srcwlen genb wlen 0 sg13_lv_nmos w=2u l=0.13u
xtsep srcwlen gen wlen vdd sg13_lv_pmos w=4u l=0.13u
xtgpn genwp1 gen wp1 0 sg13_lv_nmos w=2u l=0.13u
xtgpp genwp1 genb wp1 vdd sg13_lv_pmos w=4u l=0.13u
xtspn srcwp1 genb wp1 0 sg13_lv_nmos w=2u l=0.13u
xtspp srcwp1 gen wp1 vdd sg13_lv_pmos w=4u l=0.13u

* bench sources, each through 500 ohm with 100 ps edges
* aclk stays high after wlgen's write, so wlgen rests with WLEN and WP1 low.
vwlen srcwlen_in 0 pwl(0 0 {handover} 0)
rwlen srcwlen_in srcwlen 500
vwp1 srcwp1_in 0 pwl(0 0 {handover} 0)
rwp1 srcwp1_in srcwp1 500
vaclk aclk_in 0 pwl(0 0 {start} 0 {start+edge} {vdd})
raclk aclk_in aclk 500
vaccess access_in 0 pwl(0 0 {start} 0 {start+edge} {vdd} {switch-1n} {vdd} {switch-1n+edge} 0 {handover} 0)
rpreb access_in preb 500
rwsel access_in wsel 500
rwen access_in wen 500

* data: bits 0 and 2 write 1 and bits 1 and 3 write 0 until the judged writes, which alternate
veven even_in 0 pwl(0 {vdd} {handover} {vdd})
vevenb evenb_in 0 pwl(0 0 {handover} 0)
vodd odd_in 0 pwl(0 0 {handover} 0)
voddb oddb_in 0 pwl(0 {vdd} {handover} {vdd})
rd0 even_in d0 500
rnd0 evenb_in nd0 500
rd1 odd_in d1 500
rnd1 oddb_in nd1 500
rd2 even_in d2 500
rnd2 evenb_in nd2 500
rd3 odd_in d3 500
rnd3 oddb_in nd3 500

* stored data: selected cells hold the opposite of the first write, and every bit has
* half-selected cells storing both values
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
save v(vdd) v(wl0) v(wlrb0) v(d0) v(d1) v(d2) v(d3) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q)
+ v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q)
+ v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb)
+ v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
set wr_singlescale
set wr_vecnames

* wlgen's write
stop when time > 20.5n
tran 1n 400n 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let edge = 0.1n
meas tran wlrise when v(wl0)=$&half rise=1
meas tran wlrbrise when v(wlrb0)=$&half rise=1
meas tran wlfall when v(wl0)=$&half fall=1
let t1 = wlrbrise - wlrise
let t2 = wlfall - wlrbrise

* calibration write of the stored data, phase 1 at T1 and phase 2 at 0.8 T2
* The data for the first judged write change as the access ends, so that one edge serves both.
* window and calibration repeat switch-1n and handover from the .param line.
let window = 19n
let calibration = 22n
let access0 = calibration + 0.2n
let access1 = access0 + edge
let calon = calibration + 1.5n
let calon1 = calon + edge
let calp1 = calon + t1
let calp11 = calp1 + edge
let caloff = calp1 + 0.8*t2
let caloff1 = caloff + edge
let caldone = caloff + 1.5n
let caldone1 = caldone + edge
let pause = caldone + 1n
let handover = pause + 1.5n
alter @vwlen[pwl] = [ 0 0 $&calon 0 $&calon1 $&supply $&caloff $&supply $&caloff1 0 $&handover 0 ]
alter @vwp1[pwl] = [ 0 0 $&calon 0 $&calon1 $&supply $&calp1 $&supply $&calp11 0 $&handover 0 ]
alter @vaccess[pwl] = [ 0 0 $&access0 0 $&access1 $&supply $&caldone $&supply $&caldone1 0 $&handover 0 ]
alter @veven[pwl] = [ 0 $&supply $&caldone $&supply $&caldone1 0 $&handover 0 ]
alter @vevenb[pwl] = [ 0 0 $&caldone 0 $&caldone1 $&supply $&handover $&supply ]
alter @vodd[pwl] = [ 0 0 $&caldone 0 $&caldone1 $&supply $&handover $&supply ]
alter @voddb[pwl] = [ 0 $&supply $&caldone $&supply $&caldone1 0 $&handover 0 ]
delete all
stop when time > $&pause
resume

* rowdec's delays from the source edges
meas tran calrise when v(wl0)=$&half rise=2
meas tran calrbrise when v(wlrb0)=$&half rise=2
meas tran calfall when v(wl0)=$&half fall=2
let ondelay = calrise - calon - edge/2
let p1delay = calrbrise - calp1 - edge/2
let offdelay = calfall - caloff - edge/2

* Judged writes, two for each condition: phase 1 at 0.6 and 1.5 T1, then phase 2 at 0.6 T2. Each
* flips every selected cell, starting from the pattern written above. In each slot WL rises at 2 ns,
* and precharge, write mux and driver follow WL down 1.5 ns later, with the next slot's data.
let slot = 1.5*t1 + t2 + 7n
let first = handover + 0.5n
compose phase1 values 0.6 0.6 1.5 1.5 1 1
compose phase2 values 1 1 1 1 0.6 0.6
set wlpoints = ( 0 0 )
set p1points = ( 0 0 )
set accesspoints = ( 0 0 )
set evenpoints = ( 0 0 )
set evenbpoints = ( 0 $&supply )
set oddpoints = ( 0 $&supply )
set oddbpoints = ( 0 0 )
let index = 0
while index < 6
  let begin = first + index*slot
  let odd = index - 2*floor(index/2)
  let evenlevel = odd*supply
  let oddlevel = supply - evenlevel
  let on0 = begin + 0.2n
  let on1 = on0 + edge
  let wlat = begin + 2n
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
  set wlpoints = ( $wlpoints $&wlon 0 $&wlon1 $&supply $&wloff $&supply $&wloff1 0 )
  set p1points = ( $p1points $&wlon 0 $&wlon1 $&supply $&p1off $&supply $&p1off1 0 )
  set accesspoints = ( $accesspoints $&on0 0 $&on1 $&supply $&done $&supply $&done1 0 )
  if index < 5
    set evenpoints = ( $evenpoints $&done $&evenlevel $&done1 $&oddlevel )
    set evenbpoints = ( $evenbpoints $&done $&oddlevel $&done1 $&evenlevel )
    set oddpoints = ( $oddpoints $&done $&oddlevel $&done1 $&evenlevel )
    set oddbpoints = ( $oddbpoints $&done $&evenlevel $&done1 $&oddlevel )
  end
  let index = index + 1
end
alter @vwlen[pwl] = [ $wlpoints ]
alter @vwp1[pwl] = [ $p1points ]
alter @vaccess[pwl] = [ $accesspoints ]
alter @veven[pwl] = [ $evenpoints ]
alter @vevenb[pwl] = [ $evenbpoints ]
alter @vodd[pwl] = [ $oddpoints ]
alter @voddb[pwl] = [ $oddbpoints ]
let finish = first + 6*slot
delete all
stop when time > $&finish
resume

print t1 t2 slot first window > cell_write_timing.txt
wrdata cell_write.txt v(wl0) v(wlrb0) v(d0) v(d1) v(d2) v(d3) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb)
+ v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb)
+ v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb)
+ v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
rusage all
.endc
.end
