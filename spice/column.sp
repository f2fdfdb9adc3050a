* column: one leg, the bit's write driver and its sense amplifier, as drawn in layout
.include gates.sp
.include colleg.sp
.include senseamp.sp

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel dl dlb sae wen iso out d vdd vddp vss

xleg bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel dl dlb vdd vddp vss colleg

* write driver, three-state while wen is low
* The stacked 2.4 um pull-downs act as one of about 1.2 um, next to the 2 um write mux.
xdb d db vddp vdd vss inv
xwenb wen wenb vddp vdd vss inv
xdrv db wen wenb dl vddp vdd vss tinv wn=2.4u wp=0.6u
xdrvb d wen wenb dlb vddp vdd vss tinv wn=2.4u wp=0.6u

xsa dl dlb preb sae wen iso out vdd vddp vss senseamp

* data-line wire across the four legs of the bit, about 15 um
xwdl dl vss cparasitic c=3f
xwdlb dlb vss cparasitic c=3f
.ends
