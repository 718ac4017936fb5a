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

The figures below come from the schematic, with no mismatch. The
frontend, ctle, slicer, resolve, dac and deser figures come from ``make
crossed`` on commit 519fbf2; the pi, model and lane figures from ``signoff
sim sweeps/crossed.toml`` on commit 69889b9, which adds the low-Vt
converter inverters that only those benches contain. The table was
written by ``scripts/crossed_table.py`` from the folders of those runs.
Limits are those of the rows in signoff/lane.toml and the locked limits
(at ss means that the row binds the locked slow corner only).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - Return loss, 10 MHz to 800 MHz (dB)
     - reported
     - 23.02
     - 23.22
     - 22.67
     - 23.27
     - 28.23
     - 27.55
   * - CTLE peaking (dB)
     - at least 12
     - 18.83
     - 13.31
     - 12.45
     - 19.33
     - 16.68
     - 16.24
   * - CTLE output common mode (V)
     - 1.05 to 1.35
     - 1.163
     - 1.15
     - 1.165
     - 1.267
     - 1.208
     - 1.217
   * - CTLE tail headroom (V)
     - at least 0.2
     - 0.3358
     - 0.4582
     - 0.3652
     - 0.5342
     - 0.4976
     - 0.4006
   * - Interpolator INL (deg), backward steps
     - 15, 0
     - 5.27, 0
     - 7.169, 0
     - 6.925, 1
     - 5.645, 0
     - 6.118, 0
     - 7.697, 0
   * - Duty cycle (%), quadrature error (deg)
     - 45 to 55, 10
     - 53.18, 7.344
     - 45.08, 6.538
     - 50.75, 10.68
     - 48.28, 5.098
     - 46.3, 6.25
     - 53.28, 5.818
   * - ck to ckb spacing (ps)
     - 10
     - 4.11
     - 2.8
     - 2.9
     - 4.9
     - 3.6
     - 2.9
   * - CDR edge move: quadrant, scan_en (ps)
     - 10, 10
     - 0.3, 0.5
     - 0.2, 0.3
     - 0.2, 0.2
     - 0.9, 0.6
     - 0.1, 0.2
     - 0.1, 0.3
   * - Trim range, largest step (mV)
     - at least 40, 2
     - 40.75, 1.4
     - 52.11, 1.5
     - 51.96, 1.6
     - 57.89, 1.7
     - 62.08, 1.8
     - 51.33, 1.4
   * - Trim drive offset, step (mV)
     - 0.5, 0.5 (stretch)
     - 0.4125, 0.75
     - 0.1, 0.15
     - 0.3875, 0.4
     - 0.1, 0.1
     - 0.15, 0.25
     - 0.075, 0.1
   * - Decision time for 20 mV (ps)
     - 450 at ss
     - 344.5
     - 267.4
     - 343.9
     - 211
     - 270.6
     - 266.1
   * - DAC mid level (V), error from the CTLE (mV)
     - 1.05 to 1.35, 25
     - 1.176, 12.15
     - 1.14, -10.67
     - 1.177, 12.87
     - 1.254, -12.85
     - 1.204, -4.429
     - 1.222, 4.339
   * - DAC settling (ns), reach (mV), backward steps
     - 40, level, 0
     - 19.97, 470.9, 0
     - 12.98, 473.6, 0
     - 12.53, 426.4, 0
     - 20.68, 614.9, 0
     - 16.33, 535.7, 0
     - 16.32, 472.5, 0
   * - Deser word and scan errors, scan bits
     - 0, 0, 16
     - 0, 0, 16
     - 0, 0, 24
     - 0, 0, 16
     - 0, 0, 24
     - 0, 0, 24
     - 0, 0, 24
   * - Deser setup and hold margins (ps)
     - 150, 100
     - 167.6, 124.3
     - 322.9, 122
     - 209.4, 131.9
     - 347.5, 115.4
     - 286.7, 117
     - 297.6, 126.4
   * - Jitter tolerance errors in 10^6 bits (model)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Peak CDR phase error (UI, model)
     - reported
     - 0.2125
     - 0.2082
     - 0.2197
     - 0.182
     - 0.1779
     - 0.1903
   * - Scan sigma error (%, model)
     - 20
     - 4.384
     - 12.81
     - 3.195
     - 2.467
     - 3.966
     - 7.208
   * - DAC reach margin (mV, model)
     - at least 0
     - 204.6
     - 265.7
     - 184.7
     - 377.8
     - 312.4
     - 230.4
   * - PRBS7 errors, bits compared (lane)
     - 0, 254
     - 0, 270
     - 0, 274
     - 0, 268
     - 0, 274
     - 0, 270
     - 0, 274
   * - Eye height (mV) and width (UI) (lane)
     - 120, 0.55 at ss
     - 359.4, 0.8624
     - 220.1, 0.904
     - 243.6, 0.8912
     - 329.2, 0.8592
     - 290.7, 0.8928
     - 307.8, 0.8912
   * - Energy per bit, mission mode (pJ, lane)
     - 10 (stretch)
     - 8.571
     - 9.863
     - 9.44
     - 10.63
     - 10.07
     - 9.994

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

On the present circuit the lane carries PRBS7 with no error in 268 to
274 compared bits at all six corners, the scan slicer makes no error, and
the model's rows hold there. The following were missed or slim. The
stretch rows gate nothing.

- At ss_rc_low the scan interpolator's ckb_s output stepped back 1.9 ps
  from code 62 to 63, and the quadrature error was 10.7 degrees against
  10. Both came from the scan pair's unequal clock loads and the pi bench's
  edge search (design review findings M2 and M3). After those fixes and the
  converter change of finding M4, the pi bench alone (``signoff sim
  sweeps/crossed.toml pi --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs
  --samples 0`` at commit 2f748e1, schematic) meets every pi row at all six
  corners: quadrature error 0.86 to 1.58 degrees (worst at ss_rc_low), no
  backward step, duty cycle 49.5 to 53.4 %, INL at most 5.04 degrees and
  ck to ckb spacing at most 2.5 ps. The other benches of ``make crossed``
  were not rerun.
- At ss_cold the trim drive step (a stretch row) is 0.75 mV against
  0.5 mV. It is the largest difference between a trim step with the lines
  driven by a kit inverter and the same step driven through 1 kohm.
- The duty cycle at ff_hot_low (45.08 % against 45 %), the CTLE peaking
  at ss_rc_low (12.45 dB against 12 dB) and the trim range at ss_cold
  (40.75 mV against 40 mV) are met with little to spare.
- Energy per bit in mission mode (a stretch row) is 10.63 pJ at ff_rc_high
  and 10.07 pJ at sf against 10 pJ.
