* sense amplifier: read-pair precharge, isolation, voltage latch and output latch
.include gates.sp

.subckt senseamp rdl rdlb preb sae iso out vdd vddp vss

* read-pair precharge, n-well on VDD
* The read pair only ever swings a few hundred millivolts and is never written, so small devices
* restore it well within the cycle and it needs no equalizer.
xpdl rdl preb vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xpdlb rdlb preb vddp vdd sg13_lv_pmos w=0.15u l=0.13u

* isolation, open until sae
xisa rdl sae a vdd sg13_lv_pmos w=0.4u l=0.13u
xisb rdlb sae b vdd sg13_lv_pmos w=0.4u l=0.13u

* cross-coupled latch
* The NMOS pair sets the offset. At 0.8u by 0.3u the offset sigma is about 12 mV (9 mV at 1u by
* 0.4u), and both latch nodes, which fall to 0.35 V in every read, carry less charge. The PMOS pair
* only turns on once the nodes have fallen below VDDP minus a threshold, so it is small.
xpa a b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpb b a vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xna a b tail vss sg13_lv_nmos w=0.8u l=0.3u
xnb b a tail vss sg13_lv_nmos w=0.8u l=0.3u
xtail tail sae vss vss sg13_lv_nmos w=0.6u l=0.13u
* The tail is held at VDDP between reads, where it floated and was seen at 0.86 V at ss_cold. While
* SAE rises, this PMOS is off before the tail NMOS conducts, so the tail still floats for a moment.
xtailp tail sae vddp vdd sg13_lv_pmos w=0.15u l=0.13u

* output latch, set and reset only while sae is high
* Both latch nodes fall together to 0.35 to 0.4 V before they part, which is below a plain gate's
* threshold at every corner. Set therefore needs b low and a back high, and reset the opposite, so a
* latch that has not yet decided drives neither. Their PMOS stacks are 0.9u: set runs about 9 fF of
* wire across the drawn amplifier to outb's gate, and at 0.45u it rose 3.2 ns after b fell at
* ss_cold (column_read, nominal), against 0.9 ns for b itself.
xsaeb sae saeb vddp vdd vss inv
xinva a abar vddp vdd vss inv
xinvb b bbar vddp vdd vss inv
xset saeb b abar set vddp vdd vss nor3 wp=0.9u
xrst saeb a bbar rst vddp vdd vss nor3 wp=0.9u
xout rst iso outb out vddp vdd vss nor3 wp=0.6u
xoutb set out outb vddp vdd vss nor2
.ends
