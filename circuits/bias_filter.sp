.subckt bias_filter in out bypass vdd vss

* LOW-PASS
* The corner sits near 830 Hz. The resistor's own noise is 4kTR below it and falls as
* 1/(R C^2) above it, which is where the loop leaves most of it in the 10 kHz to 12.5 MHz band.
* The sinks' gate leakage, about 0.1 nA, flows in the resistor and sets bref a few hundred uV
* below iref once the bypass opens, so the band current then slides by a few tenths of a
* per cent over the filter's 190 us.
xr in out vss rhigh w=0.5u l=741u b=0  $ 2.4 MOhm at typical, for 3 ps of rj with 80 pF
xc0 out vss cap_cmim w=115u l=115u  $ four 20 pF plates, 80 pF, as much as the bias state can charge
xc1 out vss cap_cmim w=115u l=115u
xc2 out vss cap_cmim w=115u l=115u
xc3 out vss cap_cmim w=115u l=115u

* BYPASS
* The switch shorts the resistor while the bias starts and the band search runs. A half-size
* dummy on out, driven the other way, takes back the charge that the switch leaves on the
* capacitor at release.
xbypassp bypass_b bypass vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbypassn bypass_b bypass vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch in bypass out vss sg13_lv_nmos w=4u l=0.13u  $ a few hundred ohms, so out follows the bias start
xdummy out bypass_b out vss sg13_lv_nmos w=2u l=0.13u  $ half the switch, source and drain on out
.ends
