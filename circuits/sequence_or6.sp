.subckt sequence_or6 pulse_b0 pulse_b1 pulse_b2 pulse_b3 pulse_b4 pulse_b5 seq seq_b vdd vss

* OR OF ACTIVE-LOW PULSES
* A weak pull-down in place of an nmos stack, so every input sees the same node and no input waits
* on stack charge. It only draws current during a pulse.
xp0 any pulse_b0 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ one pmos per phase carries the rising edge into one inverter
xp1 any pulse_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 any pulse_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp3 any pulse_b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp4 any pulse_b4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp5 any pulse_b5 vdd vdd sg13_lv_pmos w=2u l=0.13u

xnw any vdd vss vss sg13_lv_nmos w=0.3u l=0.3u  $ ends the pulse in about 100 ps, a tenth of a pull-up

* DRIVERS
* The or node alone could not swing fully into four gates and the wire within a short pulse.
xpi seq_b any vdd vdd sg13_lv_pmos w=3u l=0.13u  $ four latch pass gates, the wire and the next driver
xni seq_b any vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo seq seq_b vdd vdd sg13_lv_pmos w=4u l=0.13u  $ four latch gates and 10 fF of wire
xno seq seq_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends sequence_or6
