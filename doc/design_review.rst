..  ==========================================================================
..  design_review.rst            Findings against the lane plan
..  ==========================================================================

====================================
sescan-rx design review findings
====================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second reading of the plan added cases 10 to
12. Each finding is kept below with its severity, the fix that the design now
carries, and the bench, test or run that covers it. A finding marked open has
no covering run yet, and the part that will cover it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A one-code proportional step behind four word clocks of loop latency
       dithers by about 4 codes and reaches 0.22 UI peak under the
       jitter-tolerance stimulus at ss.
     - blocking
     - Half-code proportional step in a fractional phase accumulator, votes
       formed at 200 MHz, at most 2 word clocks from the last bit of a word
       to the interpolator's move.
     - Open. The logic bench (an 8-code phase step that must move the code
       within 2 word clocks) and the model's jitter-tolerance runs at
       +200 and -200 ppm come with the logic and the bit-by-bit model.
   * - 2
     - A scan code held still while the CDR tracks 200 ppm smears the edge
       CDF and walks the scan retiming out of its window in about 75 words.
     - major
     - The scan code is the CDR code plus the scan offset, rewritten on the
       same word clock.
     - Open. Model scans at 0 and +-200 ppm (row scan_sigma_error) come with
       the bit-by-bit model.
   * - 3
     - Interpolator steps vary from 0.68 to 1.29 of nominal, so a sigma read
       in nominal codes errs by up to 43 % at a quadrant boundary.
     - major
     - Codes are converted to time through the scan interpolator's measured
       phase table before the CDF is interpolated.
     - ``test_scan_statistics`` (sine-weighted table, edge on a quadrant
       boundary, sigma 50 ps read as 50 +- 3 ps, nominal codes visibly
       wrong). Model scans at two edge positions stay open.
   * - 4
     - Retiming a slicer on the next edge of its own clock leaves less than
       100 ps of hold at ff with a large input.
     - major
     - Each slicer is retimed by the phase three quarters of a period after
       its own, so the scan interpolator is a quadrature pair too.
     - ``deser`` bench (setup and hold margin of every retiming flop with
       +-20 mV and +-300 mV at the slicer inputs), run by hand at tt, ss and
       ff with 142 ps of hold at worst (ss). Its rows are not yet in the
       configuration (pending as deser_rows). The transistor lane carries
       PRBS7 through the same retiming.
   * - 5
     - A mux-based hold register cannot load at 800 MHz in kit cells at ss.
     - blocking
     - Hold registers are clocked through a kit clock gate whose enable is
       launched one cycle early, so every 800 MHz path is flop to flop.
     - ``deser`` bench (worst setup and hold margin of every flop), run by
       hand at tt, ss and ff, 509 ps of setup at worst (ss). Rows pending as
       deser_rows.
   * - 6
     - One retiming phase for the scan slicer cannot serve every scan offset.
     - major
     - The scan stream is retimed, shifted and held on its own quadrature
       clock, and scan_sel picks the load cycle.
     - ``deser`` bench, which steps the scan clock through all 64 offsets
       (figure scan_offset_errors, 0 at tt, ss and ff in runs by hand).
       Pending as deser_rows until the bench runs in the configuration.
   * - 7
     - The model's timing stopped at the clock pin and the slicer input, so
       the aperture delay and the duty cycle of ckb were missing.
     - major
     - The slicer aperture delay comes from the ``resolve`` bench, the phase
       table gives both clock edges, and the eye centres are compared.
     - Row model_eye_centre_error of the ``lane`` bench. The mean code of the
       loop over 1024 words comes with the logic.
   * - 8
     - Calibration with ctle_en low never trims the first CTLE stage's
       offset.
     - minor
     - None to the architecture, because shorting the first stage's inputs
       puts switches in the data path. The voltage budget carries 6 mV.
     - Open. A make target that runs the calibrated lane with a CTLE
       mismatch sample comes with the logic.
   * - 9
     - The first timing budget left 0.064 UI, and random jitter taken at
       1e-6 gives a 37 % chance of zero errors in 1e6 bits.
     - minor
     - Budget rewritten with random jitter at 5.3 sigma and the tracking
       error as an rms figure.
     - Open. The jitter-tolerance rows of the bit-by-bit model.
   * - 10
     - A scan load enable launched from the ck_d divider on a fixed edge
       meets ck_sq exactly at scan offset 16, so the load slips a cycle at
       random. A scan divider of its own starts in any of four states.
     - major
     - The scan load enable is launched from the ck_d divider on ck_d or
       ckb_d, chosen by a third scan_sel bit, and sel[1:0] picks the cycle.
     - ``deser`` bench at all 64 offsets with the three-row scan_sel rule,
       0 scan-offset errors at tt, ss and ff in runs by hand. The gate
       margins next to the rule's boundaries are not all measured (see the
       deserialiser timing note). Pending as deser_rows.
   * - 11
     - The word changes just after the rising clk200 edge that the logic
       samples on, so a late logic clock tree takes a mix of two words.
     - major
     - The word is launched on the falling edge of clk200. Its minimum and
       maximum delay from that edge are measured with a flop load.
     - ``deser`` bench (word_delay_min_ps and word_delay_max_ps, 150 ps at
       ff to 368 ps at ss, in runs by hand). Using them as the flow's input delays comes with the
       OpenROAD flow.
   * - 12
     - Counts kept per scan offset mix every scan code while the CDR code
       rotates at 200 ppm, and at 0 ppm the right table entries depend on
       where the CDR is parked.
     - major
     - The CDR codes visited during each count are recorded, and each offset
       is converted with the mean of scan phase minus CDR phase over them.
     - ``test_scan_statistics`` (CDR parked at codes 0, 7 and 40, and
       drifting over several codes). Model scans at +-200 ppm and at several
       parked codes come with the bit-by-bit model.
