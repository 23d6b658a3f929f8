Crossings
=========

The specification's ranges allow corners beyond the three that CI signs off: slow process at the cold end, fast process at the hot end with the low supply, and the passives at the opposite extreme to the transistors. ``crossings/crossings.toml`` adds these four corners to the sign-off configuration, and ``make crossings`` runs the short benches there outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 °C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.26 V
     - -40 °C
     - wcs

Results
-------

Only the drift bench has been run at the crossings so far, once each, with ``signoff sim crossings/crossings.toml drift --corner NAME`` on the schematic at commit a404490 (second fine DAC, final bias). The drift figures are the worst deviation of the ring frequency at band 16 and fine 8192 over -40, 27 and 125 °C and 1.14, 1.20 and 1.26 V, from its value at 27 °C and the corner's supply. The dac bench, the ring bench and the model bench have not been run there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
     - Ring at 27 °C
     - drift_pct (faster, slower)
     - Band 0, band 31
     - CPU
   * - slow_cold
     - ran, after the bias start-up was mended (below)
     - 180.8 MHz
     - 10.4 % (10.4, 0.0)
     - 12.9 %, 3.8 %
     - 713 s
   * - fast_hot_low
     - ran
     - 292.6 MHz
     - 8.3 % (8.0, 8.3)
     - 2.4 %, 6.3 %
     - 802 s
   * - slow_passives_fast
     - ran
     - 260.9 MHz
     - 21.0 % (21.0, 5.7)
     - 4.4 %, 9.5 %
     - 923 s
   * - fast_passives_slow
     - ran
     - 181.2 MHz
     - 5.8 % (5.8, 0.0)
     - 11.0 %, 4.1 %
     - 893 s

At commit a404490 the run at slow_cold failed: the oscillator's operating point was not found at band 0 and -40 °C (gmin and source stepping failed). The same failure stopped the model bench's fit run at the slow corner's process and supply with -40 °C in the CI run. The cause was a fold in the bias start-up, and the slow_cold row above comes from the mended bias (``signoff sim crossings/crossings.toml drift --corner slow_cold``, schematic, with no stepping failure in any of its 33 operating points). The drift bench at tt on the same bias gave 5.70 % (735 s), as before the change. The 21 % at slow with fast passives is the largest drift seen at any corner. It comes with the bias resistors (rsil and rhigh) at their other extreme against slow transistors, and no run has yet separated the two. The ring bench's reach_margin does not allow for it.
