* column: a write of 0 and two reads on the column alone, controls from sources through buffers

.include $ROOT/spice/gates.sp

* KLU, because the operating point with 256 stored bits fails gmin stepping with the default solver
.option klu
* Steps follow the charge that moves, as in the whole-macro decks: the PSP devices have no Newton
* limiting, so a long step across a flipping cell or the sense latch fails for good.
.option chgtol=5e-16 vntol=1e-5

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0

* Edges of 0.1 ns from the sources, buffered by two inverters each
.subckt drive in out vp
xa in mid vp vp 0 inv wn=0.3u wp=0.6u
xb mid out vp vp 0 inv wn=0.6u wp=1.2u
.ends

* write of 0 to row 1 from 10 ns, reads of row 0 from 40 ns and row 1 from 70 ns
* phase 1 (WLRB low) 3 ns, phase 2 3 ns
vpre pre_in 0 pwl(0 0 10n 0 10.1n {vdd} 19n {vdd} 19.1n 0 40n 0 40.1n {vdd} 50.5n {vdd} 50.6n 0 70n 0 70.1n {vdd} 80.5n {vdd} 80.6n 0)
vwr wr_in 0 pwl(0 0 10.5n 0 10.6n {vdd} 18n {vdd} 18.1n 0)
vrs rs_in 0 pwl(0 {vdd} 40.2n {vdd} 40.3n 0 44.5n 0 44.6n {vdd} 70.2n {vdd} 70.3n 0 74.5n 0 74.6n {vdd})
vwl0 wl0_in 0 pwl(0 0 41n 0 41.1n {vdd} 44n {vdd} 44.1n 0)
vwl1 wl1_in 0 pwl(0 0 11n 0 11.1n {vdd} 17n {vdd} 17.1n 0 71n 0 71.1n {vdd} 74n {vdd} 74.1n 0)
vrb1 rb1_in 0 pwl(0 {vdd} 11.2n {vdd} 11.3n 0 14n 0 14.1n {vdd})
vsae sae_in 0 pwl(0 0 43.5n 0 43.6n {vdd} 50n {vdd} 50.1n 0 73.5n 0 73.6n {vdd} 80n {vdd} 80.1n 0)
viso iso_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xpre pre_in preb vddp drive
xwr wr_in wen vddp drive
xws wr_in wsel vddp drive
xrs rs_in rselb vddp drive
xwl0 wl0_in wl0 vddp drive
xwl1 wl1_in wl1 vddp drive
xrb1 rb1_in wlrb1 vdd drive
xsae sae_in sae vddp drive
xiso iso_in iso vdd drive

xcol bl blb wl0 wl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd wlrb1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ preb rselb wsel rdl rdlb wdl wdlb sae wen iso out vss vdd vddp vss column
xq out qn vdd vdd vss inv

* rows 0 and 1 hold 1, every other row 0
.ic v(xcol.xleg.xc0.q)={vdd} v(xcol.xleg.xc0.qb)=0 v(xcol.xleg.xc1.q)={vdd} v(xcol.xleg.xc1.qb)=0
.ic v(xcol.xleg.xc2.q)=0 v(xcol.xleg.xc2.qb)={vdd} v(xcol.xleg.xc3.q)=0 v(xcol.xleg.xc3.qb)={vdd}
.ic v(xcol.xleg.xc4.q)=0 v(xcol.xleg.xc4.qb)={vdd} v(xcol.xleg.xc5.q)=0 v(xcol.xleg.xc5.qb)={vdd}
.ic v(xcol.xleg.xc6.q)=0 v(xcol.xleg.xc6.qb)={vdd} v(xcol.xleg.xc7.q)=0 v(xcol.xleg.xc7.qb)={vdd}
.ic v(xcol.xleg.xc8.q)=0 v(xcol.xleg.xc8.qb)={vdd} v(xcol.xleg.xc9.q)=0 v(xcol.xleg.xc9.qb)={vdd}
.ic v(xcol.xleg.xc10.q)=0 v(xcol.xleg.xc10.qb)={vdd} v(xcol.xleg.xc11.q)=0 v(xcol.xleg.xc11.qb)={vdd}
.ic v(xcol.xleg.xc12.q)=0 v(xcol.xleg.xc12.qb)={vdd} v(xcol.xleg.xc13.q)=0 v(xcol.xleg.xc13.qb)={vdd}
.ic v(xcol.xleg.xc14.q)=0 v(xcol.xleg.xc14.qb)={vdd} v(xcol.xleg.xc15.q)=0 v(xcol.xleg.xc15.qb)={vdd}

.control
save v(vdd) v(out) v(sae) v(rdl) v(rdlb) v(xcol.xleg.xc1.q) v(xcol.xleg.xc1.qb) v(xcol.xleg.xc0.q)
tran 1n 90n
let half = v(vdd)[0] / 2
if v(xcol.xleg.xc0.q)[0] < half
  echo Error: row 0 did not start at 1
end

meas tran sense when v(sae)=$&half rise=1 from=40n
meas tran dl_sense find v(rdl) at=$&sense
meas tran dlb_sense find v(rdlb) at=$&sense
meas tran written find v(xcol.xleg.xc1.q) at=30n
meas tran first find v(out) at=55n
meas tran second find v(out) at=85n
meas tran kept find v(xcol.xleg.xc0.q) at=85n

let dl_split_mv = 1000 * (dl_sense - dlb_sense)
let errors = 0
if written > half
  let errors = errors + 1
end
if first < half
  let errors = errors + 1
end
if second > half
  let errors = errors + 1
end
if kept < half
  let errors = errors + 1
end
echo dl_split_mv = $&dl_split_mv
echo errors = $&errors
rusage everything
.endc

.end
