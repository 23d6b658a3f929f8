.subckt toggle clock rst_b out state vdd vss

* A flop of one clock phase whose input is its own output, so state inverts on every
* rising edge of clock. state floats low between edges while the output is high, which
* lasts half an output period at most.

* INPUT STAGE
xpa inner1 clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ settles within the low time of the clock
xpb first state inner1 vdd sg13_lv_pmos w=0.5u l=0.13u
xna first state vss vss sg13_lv_nmos w=0.3u l=0.13u

* EVALUATE
xpc second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ precharge, small so state keeps its level while clock falls
xnd second first inner2 vss sg13_lv_nmos w=2u l=0.13u  $ quick, so a falling output comes as soon as a rising one
xne inner2 clock vss vss sg13_lv_nmos w=2u l=0.13u

* OUTPUT STAGE
xpf state second vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives the output inverter, about 25 fF
* The clock device sits at state. With second there, the fall of state pulled the floating
* second down to 0.66 V and its pmos held state at 0.45 V.
xnh state clock inner3 vss sg13_lv_nmos w=2u l=0.13u  $ one stage less than the rise of state, so narrower
xng inner3 second vss vss sg13_lv_nmos w=2u l=0.13u

* HOLD AND RESET
xpk state out vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak, holds a low output for as long as the output is off
xpr state rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ rst takes the output low at once and holds it there

.ends toggle
