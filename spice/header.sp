* crossvt7 periphery header: weak and main PMOS switches, VDDP discharge and decoupling
.include gates.sp
.subckt header psw_weak_n psw_n vddp vdd vss

* gate buffers on VDD
xwb psw_weak_n weakb vdd vdd vss inv
xwg weakb weakg vdd vdd vss inv
xmb psw_n mainb vdd vdd vss inv
xmg mainb maing vdd vdd vss inv wn=2u wp=4u

* weak switch: VDDP to 95% in about 35 ns at ss_cold into the decap and about 1.3 pF of periphery
xsw vddp weakg vdd vdd sg13_lv_pmos w=5u l=0.13u

* main switch: about 120 ohm at ss_cold, 20 mV of droop for 0.4 pC drawn in 2 ns
xsm vddp maing vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12

* discharge while both switches are off
xdis weakb mainb dis vdd vdd vss nor2
xdn vddp dis vss vss sg13_lv_nmos w=1u l=0.13u

* decoupling, 2.4 pF of NMOS gate in inversion, carries the first nanosecond of an access
* A whole-macro run with the kit's MIM capacitor here (55 mohm in series) stopped with a time step
* too small where the same run with a plain capacitor did not, so the decap is a gate capacitor.
xcd vss vddp vss vss sg13_lv_nmos w=50u l=4u ng=10
.ends
