.subckt edge_delay phase delayed vdd vss

* The slow fall of delayed sets the width of the phase's pulse in every sequence.
xp delayed phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ restores delayed while the phase is low, over 100 degrees
xn delayed phase vss vss sg13_lv_nmos w=0.3u l=0.25u  $ narrow and long, the pulse lasts about 300 ps at typical

.ends edge_delay
