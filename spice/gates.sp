* crossvt7 logic gates and storage elements
* Ports end with vp (source supply), vb (PMOS n-well) and vss. Periphery gates run from VDDP with
* vb on VDD, so every PMOS body stays on the unswitched supply.
* Minimum L throughout unless noted; default widths give a roughly balanced inverter at 0.75 V.

.subckt inv a y vp vb vss wn=0.15u wp=0.3u
xp y a vp vb sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* delay stage: long channel trades area for delay per stage at low energy
.subckt dly a y vp vb vss wn=0.15u wp=0.3u ld=0.5u
xp y a vp vb sg13_lv_pmos w={wp} l={ld}
xn y a vss vss sg13_lv_nmos w={wn} l={ld}
.ends

.subckt nand2 a b y vp vb vss wn=0.3u wp=0.3u
xpa y a vp vb sg13_lv_pmos w={wp} l=0.13u
xpb y b vp vb sg13_lv_pmos w={wp} l=0.13u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand3 a b c y vp vb vss wn=0.45u wp=0.3u
xpa y a vp vb sg13_lv_pmos w={wp} l=0.13u
xpb y b vp vb sg13_lv_pmos w={wp} l=0.13u
xpc y c vp vb sg13_lv_pmos w={wp} l=0.13u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nor2 a b y vp vb vss wn=0.15u wp=0.6u
xpa n1 a vp vb sg13_lv_pmos w={wp} l=0.13u
xpb y b n1 vb sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nor3 a b c y vp vb vss wn=0.15u wp=0.9u
xpa n1 a vp vb sg13_lv_pmos w={wp} l=0.13u
xpb n2 b n1 vb sg13_lv_pmos w={wp} l=0.13u
xpc y c n2 vb sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* clocked inverter: drives y with not a while en is high
.subckt tinv a en enb y vp vb vss wn=0.15u wp=0.3u
xpa n1 a vp vb sg13_lv_pmos w={wp} l=0.13u
xpe y enb n1 vb sg13_lv_pmos w={wp} l=0.13u
xne y en n2 vss sg13_lv_nmos w={wn} l=0.13u
xna n2 a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* transmission gate, on while en is high
.subckt tgate a y en enb vb vss wn=0.15u wp=0.3u
xn a en y vss sg13_lv_nmos w={wn} l=0.13u
xp a enb y vb sg13_lv_pmos w={wp} l=0.13u
.ends

* latch, transparent while ck is low; q follows d
* Keepers in the latch and flops are clocked inverters with long data devices (l=0.5u), so the
* input gate overrides them while ck and ckb overlap instead of fighting a keeper as strong as
* itself. Short whole-macro runs then went through at twice the charge tolerance.
.subckt latl d ck q vp vb vss
xckb ck ckb vp vb vss inv
xtg d n1 ckb ck vb vss tgate
xi1 n1 n2 vp vb vss inv
xkpa k1 n2 vp vb sg13_lv_pmos w=0.15u l=0.5u
xkpe n1 ckb k1 vb sg13_lv_pmos w=0.15u l=0.13u
xkne n1 ck k2 vss sg13_lv_nmos w=0.15u l=0.13u
xkna k2 n2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xi2 n2 q vp vb vss inv
.ends

* rising-edge master-slave flop; ck and ckb come from a clock inverter shared by a group
.subckt dff d ck ckb q vp vb vss
xtm d m1 ckb ck vb vss tgate
xim m1 m2 vp vb vss inv
xfmpa fm1 m2 vp vb sg13_lv_pmos w=0.15u l=0.5u
xfmpe m1 ckb fm1 vb sg13_lv_pmos w=0.15u l=0.13u
xfmne m1 ck fm2 vss sg13_lv_nmos w=0.15u l=0.13u
xfmna fm2 m2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xts m2 s1 ck ckb vb vss tgate
xis s1 q vp vb vss inv
xfspa fs1 q vp vb sg13_lv_pmos w=0.15u l=0.5u
xfspe s1 ck fs1 vb sg13_lv_pmos w=0.15u l=0.13u
xfsne s1 ckb fs2 vss sg13_lv_nmos w=0.15u l=0.13u
xfsna fs2 q vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends

* rising-edge flop with asynchronous reset r (high); the reset also clears the master so that a
* reset released while ck is still high cannot pass a stored one to q
.subckt dffr d ck r q vp vb vss
xckb ck ckb vp vb vss inv
xrb r rb vp vb vss inv
xtm d m1 ckb ck vb vss tgate
xim m1 rb m2 vp vb vss nand2
xfmpa fm1 m2 vp vb sg13_lv_pmos w=0.15u l=0.5u
xfmpe m1 ckb fm1 vb sg13_lv_pmos w=0.15u l=0.13u
xfmne m1 ck fm2 vss sg13_lv_nmos w=0.15u l=0.13u
xfmna fm2 m2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xts m2 s1 ck ckb vb vss tgate
xis s1 r q vp vb vss nor2
xfspa fs1 q vp vb sg13_lv_pmos w=0.15u l=0.5u
xfspe s1 ck fs1 vb sg13_lv_pmos w=0.15u l=0.13u
xfsne s1 ckb fs2 vss sg13_lv_nmos w=0.15u l=0.13u
xfsna fs2 q vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends
