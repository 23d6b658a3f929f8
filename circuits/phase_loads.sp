.subckt phase_loads d0 d45 d90 d135 d180 d225 d270 d315 icopy n0 n1 div_rst div state0 state1
+ state2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd vss
xdta_bias icopy vbp vbn vdd vss dta_bias
xinterp0 d0 d90 vbp vbn p0 p1 p2 vdd vss interp_block
xinterp1 d90 d180 vbp vbn p3 p4 p5 vdd vss interp_block
xinterp2 d180 d270 vbp vbn p6 p7 p8 vdd vss interp_block
xinterp3 d270 d0 vbp vbn p9 p10 p11 vdd vss interp_block
xdivider d0 n0 n1 div_rst div state0 state1 state2 vdd vss divider

* UNUSED PHASES
* The odd phases carry the input load of an interpolator block, so every stage of the
* ring sees the same load.
cload45 d45 vss 15f
cload135 d135 vss 15f
cload225 d225 vss 15f
cload315 d315 vss 15f
.ends
