* sense amplifier: read-pair precharge, isolation, voltage latch and output latch
.include gates.sp

.subckt senseamp rdl rdlb preb sae iso out vdd vddp vss

* read-pair precharge and equalizer, n-well on VDD
xpdl rdl preb vddp vdd sg13_lv_pmos w=0.4u l=0.13u
xpdlb rdlb preb vddp vdd sg13_lv_pmos w=0.4u l=0.13u
xeq rdl preb rdlb vdd sg13_lv_pmos w=0.3u l=0.13u

* isolation, open until sae
* The read mux is off in a write, so the read pair needs no write isolation.
xisa rdl sae a vdd sg13_lv_pmos w=0.6u l=0.13u
xisb rdlb sae b vdd sg13_lv_pmos w=0.6u l=0.13u

* cross-coupled latch
* The NMOS pair sets the offset, about 8 mV sigma with this area. The PMOS are shorter, because they
* only turn on once the nodes have fallen below VDDP minus a threshold.
xpa a b vddp vdd sg13_lv_pmos w=0.8u l=0.3u
xpb b a vddp vdd sg13_lv_pmos w=0.8u l=0.3u
xna a b tail vss sg13_lv_nmos w=1.2u l=0.5u
xnb b a tail vss sg13_lv_nmos w=1.2u l=0.5u
xtail tail sae vss vss sg13_lv_nmos w=1.0u l=0.13u

* output latch, set and reset only while sae is high
* Both latch nodes fall together to 0.35 to 0.4 V before they part, which is below a plain gate's
* threshold at every corner. Set therefore needs b low and a back high, and reset the opposite, so a
* latch that has not yet decided drives neither. The NOR3 that holds out is wide for its stack.
xsaeb sae saeb vddp vdd vss inv
xinva a abar vddp vdd vss inv
xinvb b bbar vddp vdd vss inv
xset saeb b abar set vddp vdd vss nor3
xrst saeb a bbar rst vddp vdd vss nor3
xout rst iso outb out vddp vdd vss nor3 wp=1.2u
xoutb set out outb vddp vdd vss nor2
.ends
