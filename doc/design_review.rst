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
     - Logic bench case phase_step (an 8-code step of the source moves the
       code 1.5 word clocks after the last bit of the stepped word); model
       bench rows jtol_errors and jtol_bits at +200 and -200 ppm, which also
       print the peak phase error.
   * - 2
     - A scan code held still while the CDR tracks 200 ppm smears the edge
       CDF and walks the scan retiming out of its window in about 75 words.
     - major
     - The scan code is the CDR code plus the scan offset, rewritten on the
       same word clock.
     - Model bench row scan_sigma_error (parked codes and +-200 ppm); logic
       bench case frequency_scan (scan code equal to CDR code plus offset on
       every word at +-200 ppm).
   * - 3
     - Interpolator steps vary from 0.68 to 1.29 of nominal, so a sigma read
       in nominal codes errs by up to 43 % at a quadrant boundary.
     - major
     - Codes are converted to time through the scan interpolator's measured
       phase table before the CDF is interpolated.
     - ``test_scan_statistics`` (sine-weighted table, edge on a quadrant
       boundary, sigma 50 ps read as 50 +- 3 ps, nominal codes visibly
       wrong). Model bench scans with the edge at the start and the middle
       of a quadrant (CDR parked at codes 0, 8, 48 and 56).
   * - 4
     - Retiming a slicer on the next edge of its own clock leaves less than
       100 ps of hold at ff with a large input.
     - major
     - Each slicer is retimed by the phase three quarters of a period after
       its own, so the scan interpolator is a quadrature pair too.
     - Rows deser_setup_margin (150 ps) and deser_hold_margin (100 ps) of
       the ``deser`` bench at tt, ss and ff, with +-20 mV and +-300 mV at
       the slicer inputs, and deser_word_errors. The transistor lane
       carries PRBS7 through the same retiming.
   * - 5
     - A mux-based hold register cannot load at 800 MHz in kit cells at ss.
     - blocking
     - Hold registers are clocked through a kit clock gate whose enable is
       launched one cycle early, so every 800 MHz path is flop to flop.
     - Rows deser_setup_margin and deser_hold_margin of the ``deser``
       bench at tt, ss and ff, which take the worst of every retiming,
       shift, hold, gate and control storage cell.
   * - 6
     - One retiming phase for the scan slicer cannot serve every scan offset.
     - major
     - The scan stream is retimed, shifted and held on its own quadrature
       clock, and scan_sel picks the load cycle.
     - Rows deser_scan_errors and deser_scan_bits of the ``deser`` bench
       at tt, ss and ff, at the offsets next to the scan_sel boundaries,
       and ``make deser-sweep`` through all 64 offsets (0 wrong samples at
       tt, ss and ff, recorded in the deserialiser timing note).
   * - 7
     - The model's timing stopped at the clock pin and the slicer input, so
       the aperture delay and the duty cycle of ckb were missing.
     - major
     - The slicer aperture delay comes from the ``resolve`` bench, the phase
       table gives both clock edges, and the eye centres are compared.
     - Row model_eye_centre_error of the ``lane`` bench, which runs with the
       loop's mean code over 1024 words after lock on the model.
   * - 8
     - Calibration with ctle_en low never trims the first CTLE stage's
       offset.
     - minor
     - Revised by finding L13 below: ctle_en low steers the first stage's
       tail into a calibration pair, so only its input pair's offset goes
       unseen, and the voltage budget carries 11.4 mV for it.
     - Row ctle_unseen_offset of the ``ctle`` bench (16 mismatch samples at
       each corner), in place of the make target that was to run the
       calibrated lane with one CTLE mismatch sample. The row prints the
       offset at the slicer inputs in mission mode less the one seen with
       ctle_en low, which is what calibration leaves behind, on 48 samples
       in CI instead of one outside it.
   * - 9
     - The first timing budget left 0.064 UI, and random jitter taken at
       1e-6 gives a 37 % chance of zero errors in 1e6 bits.
     - minor
     - Budget rewritten with random jitter at 5.3 sigma and the tracking
       error as an rms figure.
     - Rows jtol_errors and jtol_bits of the ``model`` bench, stated as
       estimates for the noise and jitter that the model assumes.
   * - 10
     - A scan load enable launched from the ck_d divider on a fixed edge
       meets ck_sq exactly at scan offset 16, so the load slips a cycle at
       random. A scan divider of its own starts in any of four states.
     - major
     - The scan load enable is launched from the ck_d divider on ck_d or
       ckb_d, chosen by a third scan_sel bit, and sel[1:0] picks the cycle.
     - Rows deser_scan_errors, deser_setup_margin and deser_hold_margin of
       the ``deser`` bench, whose offsets sit next to the scan_sel
       boundaries, and ``make deser-sweep`` at all 64 offsets with the
       three-row scan_sel rule (0 wrong samples at tt, ss and ff).
   * - 11
     - The word changes just after the rising clk200 edge that the logic
       samples on, so a late logic clock tree takes a mix of two words.
     - major
     - The word is launched on the falling edge of clk200. Its minimum and
       maximum delay from that edge are measured with a flop load.
     - ``deser`` bench figures word_launch_min_ps and word_launch_max_ps,
       the word's launch after the rising clk200 (least 1.898 ns and
       greatest 3.124 ns over tt, ss and ff, both at ss, on the schematic,
       in the deserialiser timing note, section 5.2). The flow's SDC takes them as the input delays of
       word, and the flow bench's slack rows time the capture against
       them.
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

2. Findings on the first lane
=============================

The first transistor lane was read against the plan, with a few single-bench
runs, and the plan was revised. The findings are kept below in the same form.
Figures named in the last column come from the benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The slicer, resolve, dac and deser benches drove the StrongARMs off
       the lane's common mode, which moves the threshold weight, the trim
       range and the decision time.
     - major
     - Every bench that drives a StrongARM takes the lane's common mode
       from an operating point of the front end in its own deck.
     - ``slicer``, ``resolve``, ``dac`` and ``deser`` benches and the lane
       bench's pulse deck, each including cells/rx_front.sp; their rows at
       every corner.
   * - L2
     - vmid sat at 2/3 VDD while the eye scaled with the CTLE, so the scanned
       levels carried a 20 to 35 % scale error and the reach fell short at
       tt.
     - major
     - th_dac is a replica of the CTLE's second stage on vbr with code-steered
       tail fingers, so vmid and the step follow the CTLE.
     - ``dac`` rows dac_vmid_track_low and dac_vmid_track_high (within
       25 mV of the CTLE's common mode) and dac_reach per corner; ``model``
       row dac_reach_margin against the eye's long-run level.
   * - L3
     - A fixed reference let the CTLE gain spread from 11 to 17.4 dB and its
       output common mode leave its window at ff.
     - major
     - CTLE tails on vbr, which holds VDD/2 across a string of load strips,
       and the input common mode at 2/3 VDD for more tail headroom.
     - ``ctle`` rows ctle_out_cm_low, ctle_out_cm_high, ctle_tail_headroom
       and ctle_peaking at every corner; the eye rows of the ``lane`` bench.
   * - L4
     - The interpolator's sign pass pairs bridged the shared I and Q buses
       while the scan code crossed a quadrant, moving the CDR clocks.
     - major
     - Each sign line has its own driver that releases fast and closes
       slowly, so the pair being released opens first. The scan pair has
       its own two iq_buf cells on vbs, stopped by scan_en, because the
       charge its pass pairs exchange with the buses still moved the CDR
       clocks by up to 17 ps at ss.
     - ``pi`` row pi_cdr_move_quadrant (at most 10 ps).
   * - L5
     - ck and ckb come from matched chains, so the duty cycle rows say
       nothing of when the odd slicers sample, and converter mismatch moves
       the spacing.
     - major
     - The spacing is measured on its own, and the converter biases its
       first inverters by feedback instead of a replica.
     - ``pi`` row pi_ckb_spacing on the nominal sample; ``make pi-spacing``
       over 16 mismatch samples at tt, met since finding M4 below (3 sigma
       about 45 to 51 ps when first run).
   * - L6
     - The kit's standard-cell netlists carry no junction areas, so the
       deserialiser's margins missed their drain capacitance.
     - major
     - The deserialiser is hand-written TSPC and static cells with junction
       areas, and the trim decoding is in the logic.
     - ``deser`` bench at every corner at the offsets next to the scan_sel
       boundaries, and its 64-offset sweep (``make deser-sweep``, 0 wrong
       samples at tt, ss and ff, recorded in the deserialiser timing note).
   * - L7
     - The scan path drew about 2.7 mA in mission mode.
     - minor
     - scan_en turns the scan interpolator pair, its buffers and its clocks
       off outside scans.
     - ``lane`` bench energy per bit with scan_en low (mission mode) and
       with the scan running; ``pi`` figure scan_pair_off_ua.
   * - L8
     - CI took 535 CPU minutes, with a whole-lane deck of 4,640 transistors.
     - blocking
     - Lane near 2,000 transistors (deserialiser, DAC and trim decoding),
       KLU in every transient deck, one lane transient a corner, lean
       interpolator and slicer decks, no memory slots in lane.py, long
       sweeps as make targets.
     - The README's table of CI cost from the clean-clone run.
   * - L9
     - A mid-scale DAC step settles in 30.8 ns at ss, three word clocks.
     - minor
     - The scan controller waits 4 word clocks after each dac_code change.
     - ``dac`` row dac_settle (at most 40 ns); logic bench case scan_waits.
   * - L10
     - The series resistor to the CTLE gates had no secondary clamp.
     - minor
     - Small diodes at the CTLE side of the series resistors.
     - ``frontend`` return loss with the clamps in.
   * - L11
     - Enable lines driven from afar bounce with the varactors' channel
       charge and move the trim step.
     - major
     - A 0.2 pF MIM on each enable line inside the slicer, and the lines
       driven through a kit inverter and an estimated route in the benches
       and the lane.
     - ``slicer`` stretch rows trim_drive_offset and trim_drive_step (1 kohm
       against a kit inverter's drive) and the trim rows at every corner.
   * - L12
     - Reconnecting the scan pair's tails dipped the shared bias and moved
       the CDR clocks 100 to 170 ps.
     - major
     - The scan pair runs on vbs, which has a diode of its own fed through
       a PMOS mirror, and its enable opens a source switch while its tail
       gates stay biased; the logic waits 50 ns after raising scan_en.
     - ``pi`` row pi_cdr_move_scan_en (at most 10 ps); logic bench case
       scan_waits; the ``lane`` bench drops scan_en mid-run while comparing
       every data bit.
   * - L13
     - With ctle_en low the second stage ran in triode, so most of the CTLE's
       offset was never seen by calibration.
     - major
     - ctle_en low steers the first stage's tail into a calibration pair on
       the same loads.
     - ``ctle`` row ctle_unseen_offset (at most 12 mV, 16 mismatch samples
       at each corner).

3. Findings on the drawn slicer
===============================

Drawing the data slicer and simulating its extraction in every bench gave
the findings below, in the same form. Figures in the last column come from
the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The schematic's estimated wire loads were about five times low on
       the drain nodes (4 fF against 19 to 29 fF drawn), and the first
       layout resolved 20 mV in 443 ps at ss against 345 ps on the
       schematic.
     - major
     - Varactor rows packed under the core, metal1 on the device strips
       only where a via lands, short latch runs, and the first latch
       inverters half again larger.
     - Rows decision_time (slicer-alone configuration) and resolve_ss at
       ss.
   * - D2
     - The drain node wiring diluted the trim varactors, and the whole
       trim span at ss fell from 103 mV to about 78 mV.
     - major
     - Every trim varactor 0.2 um long instead of 0.15 um, which scales
       every line's weight alike.
     - Rows trim_range and trim_step at every corner.
   * - D3
     - The drain buses crossed the input rows unevenly, which gave a
       systematic offset of -9.6 mV at ss and cost the trim range as much.
     - major
     - Crossings balanced under a grounded shield, every coupling between
       core nets within 0.03 fF of its mirror.
     - Slicer bench, untrimmed offset of the nominal slicer at every
       corner.
   * - D4
     - The drain node precharge, sized for the schematic's load, left the
       drawn nodes up to 83 mV short of vdd at ss, so each evaluation
       started from a level set by the last decision.
     - major
     - Drain node precharge pfets 6 um instead of 3 um.
     - Rows trim_step and offset_trimmed at ss (history-dependent steps of
       up to 3 mV before the fix).
   * - D5
     - The interpolator bench's clock load of a slicer still had 1.5 um
       drain node precharge devices and no clock wiring.
     - minor
     - The load copies the slicer's clocked devices as drawn and adds its
       extracted clock wiring (10 fF).
     - Rows of the pi bench at every corner; the lane bench's own
       interpolator table. Quadrature at tt rose to 10.36 deg with it and
       is listed as unmet.
   * - D6
     - The decision-time benches stepped their input inside the
       evaluation that presets the latch, which the slower drawn slicer
       still followed at ss, so no edge was measured.
     - minor
     - Input step in the precharge before the measured edge.
     - resolve and strongarm benches.

4. Findings on the trained lane and the drawn slicer
====================================================

A third reading covered the lane after the logic, the model and the drawn
slicer were in place, with single-change reruns of its slicer, interpolator
and logic benches. Its findings M1 to M12 are kept below in the same form.
Figures in the last column name their bench. Slicer figures come from the
extracted slicer, and the rest of the lane from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The 1 um output precharge left the output that had just fallen
       about 22 mV short of its mirror at the end of reset, so at ss the
       flip point depended on the last decision and the trim sweep read
       the input history (3.16 mV trim_step at ss).
     - major
     - Output precharge 2 um in the schematic and the layout.
     - Row slicer_hysteresis of the ``slicer`` bench at tt, ss and ff
       (0 mV, 2.9 mV at ss on the old circuit), with thresholds read as
       ones counts at fixed inputs; rows trim_step (1.4, 1.2 and 1.6 mV
       at tt, ss and ff) and decision_time of the slicer-alone
       configuration (436.7 ps at ss).
   * - M2
     - The scan pair's clocks carried unequal loads (ck_sq 15 fF, ckb_sq
       25 fF, ckb_s nothing), so sq - s sat about 19 ps off on both edges.
     - major
     - ck_sq carries a copy of the slicer's clock load and ckb_s the
       deserialiser pin and its route, in the lane and in the interpolator
       benches alike.
     - Row pi_quadrature of the ``pi`` bench at tt, ss and ff (1.09,
       1.38 and 1.04 deg at commit fbefe66, against 7.61 deg at tt
       before).
   * - M3
     - The interpolator bench read an edge that fell 7 ps after the start
       of its search 17 ps early, which set the 10.36 deg quadrature figure.
     - major
     - Each code is held three windows and its edges are searched from
       100 ps before the reference. A crossing read less than 50 ps after
       the start of its search is rejected and searched again from 100 ps
       earlier. A search from half a period before the reference read
       edges that had not settled (failure notes, section 12.2).
     - Rows of the ``pi`` bench at every corner. At tt the bench's table
       lies within 0.8 ps of one taken with each code held eight windows
       (interpolator notes).
   * - M4
     - A Vt shift on the converter's second inverter moved ck twice as far
       as one on the first, because its input swung about 1 V around the
       first stage's trip point.
     - major
     - The second converter stage is AC-coupled and biased at its own trip
       point.
     - ``make pi-spacing`` over 16 mismatch samples at tt, attempt 2:
       mean +- 3 sigma of -6.0 to 4.2 ps on the d slice and -6.7 to
       7.6 ps on the e slice, against 10 ps (commit fbefe66).
   * - M5
     - A host that stayed in SCAN past its time-out sent the sequencer to
       FAIL, which froze the CDR code on a live link (328 PRBS errors in
       the next 2,048 words at +200 ppm), and SCAN_DONE stayed clear.
     - blocking
     - SCAN_TIMEOUT times each count. A count that times out ends with
       SCAN_DONE, SCAN_ERROR and TIMEOUT set and returns the sequencer to
       RUN with scan_en low and the loop running.
     - Logic bench case scan_timeout at +200 ppm (no PRBS error in 43,232
       bits through and after the time-out; 359 errors on the old RTL).
   * - M6
     - Noise alone passed the vote-balance test, so lock was declared on
       an input without signal and never lost.
     - blocking
     - Lock also requires the edge samples between two equal data bits to
       agree with them, at most one disagreement in 8 votes, and is lost
       when either test fails. The frequency register is held at zero
       while the edge test fails.
     - Logic bench cases noise_only (never locked, LOCK time-out with
       LOCK_NOISE, 0.50 disagreements a vote) and signal_lost (lock lost
       within 3 windows and 4 words, regained, no PRBS error after).
   * - M7
     - The model's scan figures used the CDR codes on the pins every
       cycle, which a host cannot read.
     - major
     - Each count reports seven bins of the CDR code relative to its start
       code (SCAN_BIN), and the model's scan reads registers alone.
     - Logic bench case scan_histogram (bins within 2 words of the pins);
       row scan_sigma_error of the ``model`` bench (9.72 % at tt).
   * - M8
     - The nominal slicers had no offset worth a code, so the transistor
       lane never ran with a trim other than zero.
     - major
     - Fixed input offsets of +8.4, -6.1, +11.3, -9.7 and -4.6 mV on d0,
       d1, e0, e1 and s, stand-ins for one mismatch sample, in the slicer
       bench's nominal run, the lane deck and the lane bench's slicer decks.
     - Rows prbs7_errors and trained_residual of the ``lane`` bench at tt,
       ss and ff, with the logic's codes from the model (at tt codes 11,
       -7, 14, -11 and -5, residual at most 1.55 mV on the slicer bench).
   * - M9
     - dac_settle had no floor, a START outside SCAN was dropped silently,
       and WINDOW and SETTLE were read live during a count.
     - minor
     - A floor of 4 words with SETTLE_FLOOR, START_OUTSIDE flagged and
       SCAN_DONE cleared on leaving SCAN, WINDOW, SETTLE and SCAN_TIMEOUT
       latched at START.
     - Logic bench cases settle_floor, start_outside and window_shortened.
   * - M10
     - A parked code and loop_hold took two writes, a count with CDR code
       99 was wrapped without error, and ``sescan_measure scan`` could not
       see swapped table columns.
     - minor
     - HOLD (bit 15) in a CDR_CODE write; codes outside 0 to 63 rejected;
       every table column's placement checked as in the parameter file.
     - Logic bench case park_code (codes 8 and 56 read back exactly);
       ctest cases with bad scan counts and swapped columns.
   * - M11
     - The scan slicer's kickback shifted vth_p - vth_n at its next
       decision by up to about 3 mV at ff.
     - minor
     - Output capacitors 0.76 pF instead of 0.4 pF, and a ladder a fifth
       lower in impedance.
     - Row dac_kick_next of the ``dac`` bench at tt, ss and ff (1.41, 1.07
       and 1.79 mV against 2.62, 2.01 and 3.30 mV before).
   * - M12
     - Jitter tolerance was measured at one point, and the model's error
       count could not see a bit slip.
     - minor
     - ``sescan_model jtol`` takes the SJ amplitude and frequency and counts
       the logic's PRBS checker too; ``make jtol`` sweeps the curve.
     - The jitter tolerance note (curve at tt, ss and ff from 100 kHz to
       50 MHz); rows jtol_errors and jtol_bits of the ``model`` bench at
       the specification's point.
