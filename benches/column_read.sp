* column_read: one bit read after a write of opposite data, with real word-line timing

.include $ROOT/spice/gates.sp
.include $ROOT/spice/ctrl.sp

.param tw=10n tr=60n
.csparam tr={tr} late={tr+20n}

* KLU, because with the default solver the operating point fails gmin and source stepping in about
* one mismatch sample in ten, and the fallback transient one loses the cell states.
.option klu

* Tight charge tolerance. With the default, a step crossed the switching flops after the read edge,
* and an sf_cold sample stopped with a time step too small 8.6 ns after the edge.
.option chgtol=5e-16 vntol=1e-5

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* bench inputs: a write of 0 to row 1 at the first edge and a read of row 0 at the second,
* switched at the falling clock edges, with A[5:3] and D held at 0
* The registered address, WE and data settle before the clock edge here, a little earlier than
* behind the real flops.
vclk clk_in 0 pwl(0 0 {tw} 0 {tw+0.1n} {vdd} {tw+25n} {vdd} {tw+25.1n} 0 {tr} 0 {tr+0.1n} {vdd} {tr+25n} {vdd} {tr+25.1n} 0)
viso iso_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vwe we_in 0 pwl(0 0 2n 0 2.1n {vdd} {tw+25n} {vdd} {tw+25.1n} 0)
va2 a2_in 0 pwl(0 {vdd} {tw+25n} {vdd} {tw+25.1n} 0)
xclk1 clk_in clkb vddp vdd vss inv wn=0.3u wp=0.6u
xclk2 clkb ck vddp vdd vss inv wn=0.3u wp=0.6u
xiso1 iso_in isob vdd vdd vss inv
xiso2 isob iso vdd vdd vss inv wn=0.6u wp=1.2u
xwe1 we_in wrb vddp vdd vss inv
xwe2 wrb wr vddp vdd vss inv wn=0.3u wp=0.6u
xa21 a2_in a2b vddp vdd vss inv
xa22 a2b a2 vddp vdd vss inv

* access clock, precharge and enables as ctrl makes them, select 0
xrst done iso rstb vddp vdd vss nor2
xrsti rstb rst vddp vdd vss inv wn=0.3u wp=0.6u
xacc vddp ck rst acc vddp vdd vss dffr
xab acc aclkb vddp vdd vss inv wn=0.3u wp=0.6u
xao aclkb aclk vddp vdd vss inv wn=0.3u wp=0.6u
xpr1 acc wen prebn vddp vdd vss nor2 wn=0.3u wp=1.2u
xpr2 prebn preb vddp vdd vss inv wn=0.6u wp=1.2u
xrd aclkb wr rd vddp vdd vss nor2 wn=0.3u wp=0.6u
xrs vddp rd rselb vddp vdd vss nand2 wn=0.4u wp=0.4u
xwrsel aclkb wrb vddp vss vss vss wen wsel wsel1 wsel2 wsel3 vdd vddp vss wrsel

* loads of the other three bits and the lines across the array
xwpreb preb vss cparasitic c=35f
xwsae sae vss cparasitic c=13f
xwrs rselb vss cparasitic c=6f

* gates of the other three bits on wen (their drivers' enable pairs and inverters) and on wsel
* (their select-0 write muxes and select inverters)
xweno vss wen vss vss sg13_lv_nmos w=37.8u l=0.13u
xwenop vddp wen vddp vdd sg13_lv_pmos w=3.6u l=0.13u
xwselo vss wsel vss vss sg13_lv_nmos w=12.45u l=0.13u
xwselop vddp wsel vddp vdd sg13_lv_pmos w=0.9u l=0.13u

* gates of the other fifteen columns on the two rows that fire (1.8 fF a cell on WL, 0.75 on WLRB)
xwl0 wl0 vss cparasitic c=27f
xwl1 wl1 vss cparasitic c=27f
xwlrb0 wlrb0 vss cparasitic c=11f
xwlrb1 wlrb1 vss cparasitic c=11f

xwg aclk wr iso wlen wp1 sae done vdd vddp vss wlgen
xrow a2 vss vss vss wlen wp1 iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ vdd vddp vss rowdec

* the bit: its column at select 0
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel rdl rdlb wdl wdlb sae wen iso so vss vdd vddp vss column
* The drawn column brings its bitlines' and its own pairs' wiring; the pairs' run across the other
* three legs is estimated as the array gives it.
xwrdl rdl vss cparasitic c=3f
xwrdlb rdlb vss cparasitic c=3f
xwwdl wdl vss cparasitic c=3f
xwwdlb wdlb vss cparasitic c=3f

* The other three legs of the bit load the read and write pairs with their mux devices only. Their
* cells sit on their own bitlines, which stay near VDDP, so they are left out to keep the run short.
xrmo vddp vddp rdl vdd sg13_lv_pmos w=1.8u l=0.13u ng=3
xrmbo vddp vddp rdlb vdd sg13_lv_pmos w=1.8u l=0.13u ng=3
xwmo vddp vss wdl vss sg13_lv_nmos w=6u l=0.13u ng=3
xwmbo vddp vss wdlb vss sg13_lv_nmos w=6u l=0.13u ng=3
xq so qn vdd vdd vss inv

* Row 0 holds 1 and every other row 0, the worst case for the split.
.ic v(xcol.xleg.xc0.q)={vdd} v(xcol.xleg.xc0.qb)=0 v(xcol.xleg.xc1.qb)={vdd} v(xcol.xleg.xc1.q)=0 v(xcol.xleg.xc2.qb)={vdd} v(xcol.xleg.xc2.q)=0 v(xcol.xleg.xc3.qb)={vdd} v(xcol.xleg.xc3.q)=0
.ic v(xcol.xleg.xc4.qb)={vdd} v(xcol.xleg.xc4.q)=0 v(xcol.xleg.xc5.qb)={vdd} v(xcol.xleg.xc5.q)=0 v(xcol.xleg.xc6.qb)={vdd} v(xcol.xleg.xc6.q)=0 v(xcol.xleg.xc7.qb)={vdd} v(xcol.xleg.xc7.q)=0
.ic v(xcol.xleg.xc8.qb)={vdd} v(xcol.xleg.xc8.q)=0 v(xcol.xleg.xc9.qb)={vdd} v(xcol.xleg.xc9.q)=0 v(xcol.xleg.xc10.qb)={vdd} v(xcol.xleg.xc10.q)=0 v(xcol.xleg.xc11.qb)={vdd} v(xcol.xleg.xc11.q)=0
.ic v(xcol.xleg.xc12.qb)={vdd} v(xcol.xleg.xc12.q)=0 v(xcol.xleg.xc13.qb)={vdd} v(xcol.xleg.xc13.q)=0 v(xcol.xleg.xc14.qb)={vdd} v(xcol.xleg.xc14.q)=0 v(xcol.xleg.xc15.qb)={vdd} v(xcol.xleg.xc15.q)=0

.control
save v(vdd) v(bl) v(blb) v(rdl) v(rdlb) v(sae) v(so) v(xcol.xleg.xc0.qb)
+ v(xcol.xleg.xc0.q) v(xcol.xleg.xc1.q) v(xcol.xleg.xc2.q) v(xcol.xleg.xc3.q) v(xcol.xleg.xc4.q) v(xcol.xleg.xc5.q) v(xcol.xleg.xc6.q) v(xcol.xleg.xc7.q) v(xcol.xleg.xc8.q) v(xcol.xleg.xc9.q) v(xcol.xleg.xc10.q) v(xcol.xleg.xc11.q) v(xcol.xleg.xc12.q) v(xcol.xleg.xc13.q) v(xcol.xleg.xc14.q) v(xcol.xleg.xc15.q)
tran 2n 85n
rusage everything
let half = v(vdd)[0] / 2

* A failed operating point falls back to a transient one that drops the cell states, so check them.
if v(xcol.xleg.xc0.q)[0] < half
  echo Error: row 0 did not start at 1
end
let stray = v(xcol.xleg.xc1.q)[0] + v(xcol.xleg.xc2.q)[0] + v(xcol.xleg.xc3.q)[0] + v(xcol.xleg.xc4.q)[0] + v(xcol.xleg.xc5.q)[0]
let stray = stray + v(xcol.xleg.xc6.q)[0] + v(xcol.xleg.xc7.q)[0] + v(xcol.xleg.xc8.q)[0] + v(xcol.xleg.xc9.q)[0] + v(xcol.xleg.xc10.q)[0]
let stray = stray + v(xcol.xleg.xc11.q)[0] + v(xcol.xleg.xc12.q)[0] + v(xcol.xleg.xc13.q)[0] + v(xcol.xleg.xc14.q)[0] + v(xcol.xleg.xc15.q)[0]
if stray > half
  echo Error: rows 1 to 15 did not all start at 0
end

meas tran sense when v(sae)=$&half rise=1 from=$&tr
meas tran bl_sense find v(bl) at=$&sense
meas tran blb_sense find v(blb) at=$&sense
meas tran dl_sense find v(rdl) at=$&sense
meas tran dlb_sense find v(rdlb) at=$&sense
* the write left BL low, so RDL at the read edge shows what precharge restored through the mux
meas tran dl_edge find v(rdl) at=$&tr
meas tran out_late find v(so) at=$&late
* row 0 holds 1, and ISO left the output low, so the read raises it once
meas tran out_rise when v(so)=$&half rise=1 from=$&tr

* stored 1 in row 0, so Q - Qb stays positive unless the read flips it
let cell = v(xcol.xleg.xc0.q) - v(xcol.xleg.xc0.qb)
meas tran cell_least min cell from=$&tr to=85n
meas tran cell_end find cell at=85n

let split_mv = 1000 * (bl_sense - blb_sense)
let dl_split_mv = 1000 * (dl_sense - dlb_sense)
let sae_ns = 1e9 * (sense - tr)
let out_ns = 1e9 * (out_rise - tr)
let precharge_mv = 1000 * (v(vdd)[0] - dl_edge)
let read_errors = 0
if out_late < half
  let read_errors = 1
end
let disturb_margin_mv = 1000 * cell_least
let disturb_flips = 0
if cell_end < 0
  let disturb_flips = 1
end
echo split_mv = $&split_mv
echo dl_split_mv = $&dl_split_mv
echo sae_ns = $&sae_ns
echo out_ns = $&out_ns
echo precharge_mv = $&precharge_mv
echo read_errors = $&read_errors
echo disturb_flips = $&disturb_flips
echo disturb_margin_mv = $&disturb_margin_mv
.endc
