..  ==========================================================================
..  notes_ctle.rst               Front-end design failures and fixes
..  ==========================================================================

========================
Front-end failure notes
========================

These notes continue section 2 of failures.rst. Each gives what failed, its
cause and the fix. The figures come from the ctle bench on the schematic.

2.4 Output common mode above its window at ff
   With a fixed 100 uA reference the output common mode was 1.378 V at ff
   and 1.059 V at ss, because the tail current did not follow the load
   resistor. The bias now holds VDD/2 across 29 copies of the load strip and
   feeds the CTLE tails from that current (vbr), so a load drops about a
   third of VDD at every corner. The output common mode is 1.158 to 1.269 V.

2.5 Tails with wide fingers off the unit ratio
   Tails of five 7.5 um fingers on vbr carried 13 % more current than 20
   times the 1.875 um unit device, because the kit's threshold depends on
   finger width. The tails are now 20 fingers of the unit width.

2.6 Tails below the unit current
   At 0.4 V of drain-source voltage the tails carried 6 % less per unit than
   the unit device at 0.9 V, and the common mode sat 30 mV above its target.
   The sense resistor is 29 strips in place of 30.

2.7 Mismatch of a whole multi-finger device drawn as one finger
   The first runs with 16 mismatch samples gave 6.4 mV rms of offset that
   calibration does not see. The kit scales each device's mismatch by its
   mult parameter, and an instance with only m = 8 got the threshold spread
   of a single 5 um finger on all eight fingers. Every multi-finger device
   in the front end now repeats m in mult, and the figure fell to 3.0 mV rms
   at tt (worst sample 4.6 mV). Cells that use m without mult overstate
   their mismatch by the square root of m.
