.subckt interp_block a b vbp vbn p0 p1 p2 vdd vss
Xpass a a vbp vbn p0 vdd vss dta13 $ both inputs on a, so p0 follows a by T_a
Xthird a b vbp vbn p1 vdd vss dta13
Xtwothirds a b vbp vbn p2 vdd vss dta23
.ends interp_block
