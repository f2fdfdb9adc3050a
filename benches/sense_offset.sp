* sense_offset: sense-amplifier input offset by bisection in one run
.include $ROOT/spice/colleg.sp
.include $ROOT/spice/column.sp

* common mode 150 mV below VDD, as on the read pair at sae in a read
.param vcm=0.15

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* The drawn column: its sense amplifier, leg and 16 cells with their wiring, as extracted. The
* read mux is on and the word lines are off, and the bitlines are set through 20 kohm, so one
* mismatch sample is held across every trial. The other three legs load the read pair with their
* mux devices, and the pair's run across them is estimated as in the array.
vbl sbl 0 dc {vdd-vcm}
vblb sblb 0 dc {vdd-vcm}
rbl sbl bl 20k
rblb sblb blb 20k
xdut bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ preb vss vss dl dlb wdl wdlb sae vss iso out vss vdd vdd vss column
xoff1 vdd vdd vdd vdd vss dl dlb vdd vdd vdd vdd vss legperiph
xoff2 vdd vdd vdd vdd vss dl dlb vdd vdd vdd vdd vss legperiph
xoff3 vdd vdd vdd vdd vss dl dlb vdd vdd vdd vdd vss legperiph
xwdl dl vss cparasitic c=3f
xwdlb dlb vss cparasitic c=3f

* control drivers
vpreb preb_in 0 {vdd}
viso iso_in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
vsae sae_in 0 pwl(0 0 0.4n 0 0.5n {vdd})
xpreb1 preb_in preb_n vdd vdd vss inv
xpreb2 preb_n preb vdd vdd vss inv wn=1.0u wp=2.0u
xiso1 iso_in iso_n vdd vdd vss inv
xiso2 iso_n iso vdd vdd vss inv
xsae1 sae_in sae_n vdd vdd vss inv
xsae2 sae_n sae vdd vdd vss inv wn=0.3u wp=0.6u

xq out qn vdd vdd vss inv

.control
save v(xdut.xsa.a) v(xdut.xsa.b) v(sbl)
set range = 0.064
set lo = -$range
set hi = $range

* first trial at zero split also gives the common-mode level
* Each trial is judged on the latch nodes, because near the offset the latch resolves too late
* for out to follow within the trial and every such trial would read as a 0.
tran 50p 3n
let common = v(sbl)[0]
set common = "$&common"
let result = v(xdut.xsa.a)[length(v(xdut.xsa.a)) - 1] - v(xdut.xsa.b)[length(v(xdut.xsa.b)) - 1]
if result > 0
  set hi = 0
else
  set lo = 0
end

set step = 1
while $step < 9
  let middle = ($lo + $hi) / 2
  set middle = "$&middle"
  let high = $common + $middle / 2
  let low = $common - $middle / 2
  alter vbl dc = $&high
  alter vblb dc = $&low
  destroy all
  tran 50p 3n
  let result = v(xdut.xsa.a)[length(v(xdut.xsa.a)) - 1] - v(xdut.xsa.b)[length(v(xdut.xsa.b)) - 1]
  if result > 0
    set hi = "$middle"
  else
    set lo = "$middle"
  end
  let next = $step + 1
  set step = "$&next"
end

let offset = 500 * ($lo + $hi)
let edge = 1000 * $range - abs(offset)
if edge < 1
  echo Error: offset outside the search range
end
echo offset_mv = $&offset
.endc
