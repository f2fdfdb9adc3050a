* column: one leg, the bit's write driver and its sense amplifier, as drawn in layout
.include gates.sp
.include colleg.sp
.include senseamp.sp

* write driver on the write pair, three-state while wen is low
* The stacked 6 um pull-downs act as one of about 3 um. At sf_cold they hold the low bitline within
* 40 mV of ground through the write mux, where 2.4 um left it at 65 mV and slowed a write of 0 that
* already fights PUL. The pull-ups drive the high line through the write mux's PMOS half.
.subckt wrdriver d wen wdl wdlb vdd vddp vss
xdb d db vddp vdd vss inv wn=0.6u wp=1.2u
xwenb wen wenb vddp vdd vss inv wn=0.6u wp=1.2u
xdrv db wen wenb wdl vddp vdd vss tinv wn=6u wp=2.4u
xdrvb d wen wenb wdlb vddp vdd vss tinv wn=6u wp=2.4u
.ends

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel rdl rdlb wdl wdlb sae wen iso out d vdd vddp vss

xleg bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wlrb0 wlrb1 wlrb2 wlrb3 wlrb4 wlrb5 wlrb6 wlrb7 wlrb8 wlrb9 wlrb10 wlrb11 wlrb12 wlrb13 wlrb14 wlrb15
+ preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss colleg

xwd d wen wdl wdlb vdd vddp vss wrdriver
xsa rdl rdlb preb sae iso out vdd vddp vss senseamp

.ends
