.. ============================================================================
.. crossed.rst                 Blocks and lane at the crossed corners
.. ============================================================================

Crossed corners
===============

1. Corners
----------

The locked corners pair slow transistors with low supply, 95 C and high
passives (ss), and fast transistors with high supply, -40 C and low
passives (ff). The specification's ranges allow other pairings, so
sweeps/crossed.toml adds six corners to the locked three, each of which
changes one pairing of a locked corner or skews the process. The locked
corners are unchanged. The corners are listed in the following table.

==========  =======  ======  =======  ===================  ==================
Corner      Process  Supply  Temp.    Resistors, caps      Crossing
==========  =======  ======  =======  ===================  ==================
ss_cold     ss       1.71 V  -40 C    high                 slow and cold
ff_hot_low  ff       1.71 V  95 C     low                  fast, hot, low supply
ss_rc_low   ss       1.71 V  95 C     low                  passives against ss
ff_rc_high  ff       1.89 V  -40 C    high                 passives against ff
sf          sf       1.80 V  25 C     typical              slow NMOS, fast PMOS
fs          fs       1.80 V  25 C     typical              fast NMOS, slow PMOS
==========  =======  ======  =======  ===================  ==================

``make crossed`` runs each block's shortest bench (frontend, ctle, pi,
slicer, resolve, dac, deser) and the model bench once at each of these
corners, with no mismatch. The lane bench was also run there, with
``signoff sim sweeps/crossed.toml lane --corner ...``, because the lane is
what must carry data at every corner.

2. Results
----------

@TABLE@

3. What failed and what was done
--------------------------------

The first ``make crossed``, on commit 059e9c6 with the rows of that time,
found the following.

- **Interpolator clocks stopped at ss_cold.** The first inverter of each
  CML-to-CMOS converter rested at its trip point with 2.4 uA and a gain
  of 0.9 at 800 MHz, so near code 8 of each quadrant the CDR clocks gave
  runt pulses, and after the scan_en steps they stopped. The first
  inverters are now low-Vt (interpolator notes, finding 5.9). Every pi
  measure is found at ss_cold, and the model and lane benches run there.
- **Trim range 37.9 mV at ss_cold** against at least 40 mV, because the
  input pair's lower overdrive at cold makes each varactor's charge worth
  fewer millivolts. The varactors were widened by 8 % (slicer notes,
  finding 8), and the range is now 40.8 mV there.
- **Deserialiser without cell times.** benches/deser_check.py held setup
  and hold times for tt, ss and ff only and stopped with a clear error.
  The times of the crossed corners come from benches/deser_cells.sp run
  at each of them.
- **Interpolator quadrature and monotonicity at fs and ff_rc_high**
  (12.1 and 10.4 degrees, one backward step each), and CDR edge moves of
  16.6 and 17.3 ps at ss_rc_low. With the scan pair on its own buffers and
  bias (interpolator notes, findings 5.6 and 5.7) and the low-Vt
  inverters, fs and ff_rc_high hold every pi row, and the moves are under
  1 ps at every corner.

On the present circuit the following are still missed or slim. They are
listed in signoff/pending under keys that start with crossed.

- At ss_rc_low the scan interpolator's ckb_s output steps back 1.9 ps from
  code 62 to 63, and the quadrature error is 10.7 degrees against 10. ckb_s
  clocks nothing in the lane, but the row counts every output.
- At ss_cold the trim drive step (a stretch row) is 0.75 mV against
  0.5 mV. It is the largest difference between a trim step with the lines
  driven by a kit inverter and the same step driven through 1 kohm.
- The duty cycle at ff_hot_low (45.1 %), the CTLE peaking at ss_rc_low
  (12.4 dB) and the trim range at ss_cold (40.8 mV) are met with under
  0.5 dB or 1 mV to spare.
