.subckt divider clk n0 n1 rst div state0 state1 state2 vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* CLOCK AND RESET PHASES
Xckn clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ eight pass gates and 5 fF of wire
Xckp clkb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ twice n for equal edges
Xrsn rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
Xrsp rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static, minimum
Cclkb clkb vss 5f $ wire to four flops
Crstb rstb vss 3f $ wire to four flops

* STATE REGISTER
Xbit0 next0 clk clkb rst rstb state0 stateb0 vdd vss flop
Xbit1 next1 clk clkb rst rstb state1 stateb1 vdd vss flop
Xbit2 next2 clk clkb rst rstb state2 stateb2 vdd vss flop

* MODULUS DECODE
* The last count is state 5 for n = 00, 6 for n = 01 and 7 for n = 10.
* State 7 also clears at n = 00 and 01, so a change of n never strands the counter.
Xsxn1 six n0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static select, minimum
Xsxn2 six n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static select, minimum
Xsxp1 sixp n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static select, minimum
Xsxp2 six n1 sixp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ static select, minimum

* clear = rst or state2 and (state1 or six) and (state0 or n0)
Xcln1 clearb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one clk period to settle
Xcln2 clearb state2 clna vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ three in series
Xcln3 clna state1 clnb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ three in series
Xcln4 clna six clnb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ three in series
Xcln5 clnb state0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ three in series
Xcln6 clnb n0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ three in series
Xclp1 clpa rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xclp2 clearb state2 clpa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xclp3 clpb state1 clpa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xclp4 clearb six clpb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xclp5 clpc state0 clpa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xclp6 clearb n0 clpc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xcin clear clearb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ three gate loads
Xcip clear clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three gate loads
Cclear clear vss 3f $ wire to three gates

* NEXT STATE
* next0 = not (state0 or clear)
Xn0n1 next0 state0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one flop input
Xn0n2 next0 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one flop input
Xn0p1 n0pa clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
Xn0p2 next0 state0 n0pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* next1 = (state1 xor state0) and not clear
Xn1n1 next1 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one flop input
Xn1n2 next1 state1 n1na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn1n3 n1na state0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn1n4 next1 stateb1 n1nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn1n5 n1nb stateb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn1p1 n1pa clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn1p2 n1pb state1 n1pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn1p3 n1pb state0 n1pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn1p4 next1 stateb1 n1pb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn1p5 next1 stateb0 n1pb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series

* next2 = (state2 or state1 and state0) and not clear
Xn2n1 next2 clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one flop input
Xn2n2 next2 stateb2 n2na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn2n3 n2na stateb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn2n4 n2na stateb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xn2p1 n2pa clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn2p2 next2 stateb2 n2pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn2p3 n2pb stateb1 n2pa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series
Xn2p4 next2 stateb0 n2pb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series

* DIVIDED CLOCK
* div is set by the wrap to state 0 and cleared when state2 rises, so it
* stays low after reset until the first wrap.
Xdnn1 divnext next2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one flop input
Xdnn2 divnext clearb dnna vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xdnn3 dnna divb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xdnp1 dnpa next2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
Xdnp2 divnext clearb dnpa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
Xdnp3 divnext divb dnpa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
Xdiv divnext clk clkb rst rstb div divb vdd vss flop
.ends
