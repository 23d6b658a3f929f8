Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order they were met.

Logic and model
---------------

d_cosim output vector aliases above bit 31
   The ngspice 45 d_cosim shim shifts a 32-bit integer to reach each bit, so bits 32 and up read back bits 0 and up. A 36-bit test showed bits 35 to 32 copying bits 3 to 0. Fix: the wrapper's vectors are kept at 32 bits, and req, gear and locked stay out of the output vector for now.

vlnggen names its library after the last ``.v`` argument
   With only ``.sv`` sources it wrote a hidden ``.so`` and the build could not find it. Fix: the build links the wrapper into the build folder as ``cayfab_cosim.v``.

Phase error moved in steps of one time step in the behavioural loop
   adc_bridge only sees a crossing at the next time point, so the divided clock's edge moved by up to a time step. Fix: the Verilog-A ring bounds its step to land 0.1 ps past every mid-level crossing.

Reference edges jittered by 8.6 ps in the behavioural loop
   A pulse source with 2 ps edges was sampled coarsely by the threshold bridge. Fix: the model's reference is a second instance of the ring model at 25 MHz, whose step bound places every edge.

Behavioural loop started tens of ns off the requested phase
   Until the logic's codes arrive the ring runs at band 0 and then at the reset codes, which was not accounted for. Fix: the start phase of the ring and the divider's start state are computed from that history.

Interpolators
-------------

Interpolating nodes far from the rails
   The node capacitance was about 300 fF rather than 240 fF and the ring's copy current was too low, so the ramps were slow. Fix: more current and the switches moved.

Ripple of about 50 mV on vbp and vbn
   Long current sources switched at their rail side drop and re-form their channel charge every cycle, and the two kicks do not cancel. More decoupling cannot help because the kick is a fixed share of the same gate capacitance. Fix: the sources are steered rather than switched.

Dips of up to -0.35 V on the interpolating node
   Re-forming the channel of a switched long source drew charge from the node. Fix: steering, as above.

Idle sinks stole charge from the node during the timed ramp
   Fix: the sink switches were moved to the node side.

DTA13 lead branch crossed the trip point before the lag phase arrived
   T_a was too short at the first bias. Fix: less current through the dta_bias leg, which set T_a near 1.1 ns at 200 MHz.

Spacing error of 16 to 20 % between cell types (first cut)
   PMOS steering switches that feed a node near 0 V need their source node above threshold, and the dump diode makes the steered nodes share charge into the interpolating node when they switch. The pass-through cell switches both branches at 0 V and the interpolating cells do not, so a 50 to 70 ps offset is built into that topology. Fix: the cells are being redrawn with charge-neutral steering (second attempt, below).
