* sense_offset: sense-amplifier input offset by bisection in one run

* common mode 60 mV below VDD, as on the data lines at sae in a read
.param vcm=0.06

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* data lines from the selected leg, one mismatch sample held across every trial
* The four legs' mux drains add 8 fF per line (AC at 0.74 V), the write driver and wire the rest.
vdl sdl 0 dc {vdd-vcm}
vdlb sdlb 0 dc {vdd-vcm}
rdl sdl dl 20k
rdlb sdlb dlb 20k
xwdl dl vss cparasitic c=12f
xwdlb dlb vss cparasitic c=12f

* control drivers
vpreb preb_in 0 {vdd}
vwen wen_in 0 0
viso iso_in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
vsae sae_in 0 pwl(0 0 0.4n 0 0.5n {vdd})
xpreb1 preb_in preb_n vdd vdd vss inv
xpreb2 preb_n preb vdd vdd vss inv wn=1.0u wp=2.0u
xwen1 wen_in wen_n vdd vdd vss inv
xwen2 wen_n wen vdd vdd vss inv
xiso1 iso_in iso_n vdd vdd vss inv
xiso2 iso_n iso vdd vdd vss inv
xsae1 sae_in sae_n vdd vdd vss inv
xsae2 sae_n sae vdd vdd vss inv wn=0.3u wp=0.6u

xdut dl dlb preb sae iso out vdd vdd vss senseamp
xq out qn vdd vdd vss inv

.control
save v(xdut.a) v(xdut.b) v(sdl)
set range = 0.064
set lo = -$range
set hi = $range

* first trial at zero split also gives the common-mode level
* Each trial is judged on the latch nodes, because near the offset the latch resolves too late
* for out to follow within the trial and every such trial would read as a 0.
tran 50p 3n
let common = v(sdl)[0]
set common = "$&common"
let result = v(xdut.a)[length(v(xdut.a)) - 1] - v(xdut.b)[length(v(xdut.b)) - 1]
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
  alter vdl dc = $&high
  alter vdlb dc = $&low
  destroy all
  tran 50p 3n
  let result = v(xdut.a)[length(v(xdut.a)) - 1] - v(xdut.b)[length(v(xdut.b)) - 1]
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
