..  ==========================================================================
..  failures.rst                 Design failures and their fixes
..  ==========================================================================

==============================
sescan-rx design failure notes
==============================

Each note gives what failed, its cause and the fix. They are grouped by
block, in the order in which the blocks were built.

The notes below cover the first lane and, in section 8, the drawn slicer.
The failures met while the blocks were revised for the second lane (tracking CTLE bias, slicer with decoded
trim lines, interpolator with an enable, DAC on a CTLE replica,
hand-written deserialiser) are kept in the Front-end, Slicer, Phase
interpolator, Threshold DAC and Deserialiser notes beside this one, and
those found at the crossed corners (interpolator clocks stopped at slow
and cold, trim range at slow and cold) in the Crossed corners note.

1. Channel
==========

1.1 Loss needing an impossible dielectric
   With 0.6 ns of the delay in the T line and 0.6 ns in the ladder, the
   dielectric half of 14 dB needed a loss tangent near 0.5, and the shunt
   branches held three times the line capacitance. The ladder now carries
   0.9 ns and the T line 0.1 ns.

1.2 Rippled skin fit
   A relative least-squares fit of the square-root law down to 3 MHz gave
   93 % ripple and absurd branch values. The fit is now absolute, over
   10 MHz to 6 GHz, with corners from 60 MHz to 12 GHz.

1.3 Loss check too loose
   A 5 % tolerance on the pulse against the inverse FFT of SDD21 let a 10 ps
   timing slip pass. The tolerance is 1 %, which catches a 5 ps slip.

2. Front end
============

2.1 Tails off
   The enable switch of the CTLE tail was written with its pins out of order,
   and the stage gave -92 dB. Fixed in the netlist.

2.2 Common mode pulled low by an ESD diode
   The kit's pd2nw diode has a series resistance of about 1e-12 ohm. The
   rounding error of that conductance put tens of microamperes into the pad
   node and moved vcm by up to 80 mV, shifting with unrelated netlist
   changes. Every ESD diode now sets rs_int=0, as the kit's own ESD wrappers
   do.

2.3 First stage starved
   With standard-threshold devices the first stage's tail had 0.15 to 0.2 V
   at tt. The input pair is now a 40 um low-threshold pair.

3. Slicer
=========

3.1 Latch loading the regenerative nodes
   A NAND latch hung on the StrongARM's regenerative nodes fed its state back
   through gate capacitance and gave -6 to -19 mV of offset that followed the
   last decision. An isolation inverter and a second inverter now sit
   between them.

3.2 Slow output latch
   A kit nand2 latch took over 100 ps to drive the retiming flop and 15 fF.
   The latch is now built from its own 2 um devices.

3.3 Precharge hidden by the testbench
   0.5 um precharge devices did not restore a 60 fF drain node in half a
   period, which benches starting from an operating point hid. The precharge
   is 3 um and every bench now starts with a full clock cycle.

3.4 Trim range collapsing at ss
   The first trim switched pfet units whose floating sources depended on
   leakage and on their starting state, and its range fell to 18.75 mV at ss.
   Each bit is now a pair of driven nfet varactors, and the range is 49 to
   64 mV across the corners.

3.5 Coarse trim steps
   A minimum pfet unit of about 0.5 fF gave steps of 3.8 mV and more. Each bit
   now puts a large varactor on one drain node and a 0.42 um one on the other,
   so only the width difference counts, and the smallest step is about
   0.9 mV.

3.6 Offset that followed the trim sign
   nand2 drivers pulled the enable lines up through one or two pfets
   depending on the sign, so the drain nodes kicked them unequally and the
   offset at code zero was +-3.7 mV. or2b drivers hold both lines alike, and
   the nominal offset is now below 0.1 mV.

3.7 Bit weights that are not binary
   Each enabled bit adds common-mode load, so the offset grows less than
   linearly and the 31 to 32 step reached 2.6 mV. Refitting bits 3 to 5 gave
   1.85 mV at tt and 1.40 mV at ss, but 2.17 mV remains at ff, which is
   listed as unmet.

4. Interpolators
================

4.1 Slow settling of the AC-coupled converter
   The CML-to-CMOS converter's input coupling (7.5 kohm and 100 fF) settled
   so slowly from the operating point that the first edges were 95 ps off.
   The phase bench sweeps every code in one transient. The inputs were then
   biased from a replica's trip point. They are now biased by feedback
   resistors from each first inverter's output to its input (xr_fb_ck and
   xr_fb_ckb in pi_slice, res_high_po 0.35 um wide and 30 um long, 30.8 kohm
   at tt in an operating point), and the bench holds each code for three
   windows (section 11.2).

4.2 Glitches after a sign flip
   Codes where a sign bit flips gave 5 to 7 degrees of DNL and backward steps
   in the first period after the flip. The converter needs about four periods
   to settle there, so the bench holds codes 16, 32 and 48 for four extra
   periods. In the lane this is a short phase transient whenever the CDR
   crosses a quadrant.

4.3 Weak clock drivers
   30 fF of extra load moved an edge by 27 ps. The last driver stage is now
   12 um and 6 um.

5. Threshold DAC
================

5.1 Codes stuck at zero in transients
   An alter of a pulse source inside a foreach loop was read as a list index
   and set the DC field, so operating points looked right while transients
   ran at code 0. Every code source is now a DC source altered by name.

5.2 Ladder units below the poly head resistance
   One res_high_po head is about 59 ohm on a 5.73 um strip, so a 40 ohm unit
   cannot be one strip. Each unit is three strips in parallel.

6. Deserialiser
===============

6.1 Scan load enable short of setup
   The scan hold register's enable went through a clock buffer, a flop and a
   mux2, about 0.81 ns at tt, and left the clock gate 19 ps short of setup.
   The deserialiser timing note describes the enable path as it now stands.

6.2 Testbench cost
   About 3000 BSIM4 devices cost about 90 ms a time step, so the scan clock
   moves one code a cycle with holds only at the changes of scan_sel.

7. Lane
=======

7.1 Supplies floating beyond the hundredth port
   The first lane was a subcircuit of 112 ports. ngspice connected only the
   first 100 of them and left vdd and vss of every block floating, without a
   message, so every node sat at zero. The lane's top level is now a flat
   netlist that the benches drive by net name.

7.2 Coupling capacitors charged to the first bit
   The source rested at its first bit's level during the operating point, so
   the pads' coupling capacitors held half the swing and every zero sat at the
   threshold. A lane source now rests at zero before its first bit.

7.3 Simulation time
   A first pulse run of the whole lane took 15 CPU minutes for 30 ns, with
   steps held to 2 ps by the transient's print step. The lane now runs with
   KLU and a 20 ps step ceiling, and the PRBS runs two transients side by
   side. Device bypass was used at first and has been removed (7.5).

7.4 Errors on the second bit at ss
   At ss the lane missed the second bit of two of its three runs and the scan
   slicer one, with an eye of 556 mV and 0.88 UI. The source leaves its rest
   level with a half-swing step that no pattern contains, and the channel
   and CTLE have not settled by the second bit. The comparison now starts at
   the same twelfth bit as the eye window.

7.5 Closed eye at ff
   At ff the eye at the slicer inputs was closed in the transistor lane and
   in the pulse-response model alike, and the lane made 71 errors in 219
   bits. The pulse run showed no response at all. Its operating point was
   false, with vbn at 11 mV, the CTLE tails off and 1.7 A drawn from vdd.
   ngspice's device bypass had let gmin stepping settle on it. The same deck
   without bypass finds vbn at 0.886 V and 11.6 mA. Bypass is no longer set
   in any lane deck, and the lane at ff now carries PRBS7 with no error.

7.6 Lane decks killed for memory
   A whole sign-off run in the work tree lost its lane runs to the kernel's
   out-of-memory killer (ngspice exit code -9), and the first CI run failed
   after 67 minutes, most likely for the same reason, although the tail of
   its log does not show the cause. A deck of the whole lane holds about 3.2 GB,
   about 0.7 MB for each of its 4640 kit transistors, and the three corners
   started nine such decks at once on a 24 GB machine. Saving only the probed
   nets did not help, because the waveforms were not what filled it. The lane
   now runs two longer transients a corner instead of three, and every
   whole-lane deck holds one of four lock files while it runs, so at most
   four run at once over all corners. A deck also starts only while 5.8 GB
   is free, and the next one waits until it has taken its memory. The
   clean-clone run of .ci/run then peaked at 20.0 GB and took 85 minutes.
   In that run the ff transients, the longest, waited 20 minutes for a slot
   that tt and ss had taken first, although ff decks had priority while
   they waited: ff was not waiting yet. Two of the four slots are now kept
   for ff, and the slot code is a plain scan over lock files.

7.7 Second CI run failed on a row outside the pending list
   The second CI run ended SIGNOFF FAIL after 104 minutes, and the tail of
   its log held only notes, so the failed row was not shown. The likeliest
   cause is a time-out: signoff gives each run of a deck 30 minutes, and the
   interpolator bench's run took 26 to 27 minutes a corner in the clean-clone
   run here, on a machine that CI's 104 minutes against 85 show to be
   slower. The pi bench now has 60 minutes. After a failed sign-off run,
   make check prints the failed items that are not pending, read from
   signoff's report, and the verdict line again, so the tail names them.
   The lane bench ran the same 64-code interpolator deck (27 to 35 minutes
   a corner) to pick its CDR code, and a pulse run of the whole lane (10 to
   13 minutes). It now sweeps every fourth code and interpolates between
   them (7.6 minutes alone at tt; the measured codes lie within 11 ps of the
   full sweep's, as a four-code step settles less in one period than a
   one-code step), and takes the pulse response from a deck of the front
   end and the five clocked slicers (53 seconds alone at tt; within 2 mV of
   the whole lane's outside the slicers' kickback at their clock edges,
   which lands at other times because the clocks differ). The clean-clone
   run of .ci/run on commit dade37f then ended SIGNOFF OPEN in 75 minutes
   with a peak of 19.2 GB: the lane's coarse sweep took 11 to 14 minutes a
   corner and its pulse deck 2, the pi bench's runs 24 to 28 minutes, and
   the worst model eye errors (height, width, centre) moved from 6.3 %,
   1.1 % and 5.5 ps to 4.5 %, 2.6 % and 6.5 ps. The tt transients still
   waited 28 minutes for a slot that the ss transients had taken, and
   signoff started the pi and DAC benches only 45 minutes into the run, so
   both ended near the lane's last transient. The clean-clone run of commit
   632c79d, after the front end moved into cells/rx_front.sp, gave the same
   figures in 74 minutes with a peak of 19.4 GB, and there the pi bench's
   runs took 28.9, 30.6 and 33.9 minutes at ss, tt and ff: two of the three
   ran longer than the 30 minutes that most likely failed the second CI
   run.

7.8 Stand-in offsets in the top level
   The fixed slicer offsets of the lane deck were five ideal voltage sources
   in cells/rx_lane.sp, between sl_p and each slicer's positive input, so
   every deck that read the top level carried one mismatch sample that no
   chip has, at every corner and load. The benches read the top level as
   their deck and nothing read the product netlists for ideal elements, so
   nothing flagged it. scripts/check_netlists.py now fails make test on any
   source, switch, XSPICE or other ideal element in cells/ and the files it
   includes, and its first run named the five sources. They have moved into
   the lane deck, which simulates a copy of the top level that
   benches/lane.py writes with each slicer's positive input behind its
   source. The lane bench at tt printed the same figures as before and wrote
   the same eye and word waveforms (commits 9a9f69d and 65ec271).

8. Drawn slicer
===============

The data slicer is drawn by layout/strongarm.tcl and every bench of the
lane's configuration now simulates its extraction. The layout's own
failures (placement, DRC, label and via slips) are kept in the Slicer
notes, section 9. Those below moved a row of the specification.

8.1 Decision-time benches raced the latch preset
   On the first extraction the resolve bench and the slicer-alone bench
   found no output edge at ss. Their input stepped at 1.0 ns, about 50 ps
   into the evaluation that should preset the latch the other way, and
   with the drawn drain node load that evaluation was still undecided
   and followed the new input, so the measured one moved neither q nor
   qb. The schematic did the same with 8 fF on each drain node. Both
   benches now step the input at 1.5 ns, in the precharge before the
   measured edge. The schematic's figure at ss did not move (344.7 ps).

8.2 Decision time after extraction
   The first layout resolved 20 mV in 442.7 ps at ss on the slicer-alone
   bench, against 345 ps on the schematic with its estimated wire loads
   and 450 ps allowed. Each drain node bus was about 100 um long over the
   trim array (29 fF), and the latch sat beside the core. Packing the
   varactor rows under the core, keeping metal1 on the device strips only
   where a via lands and shortening the latch and output runs brought the
   drain nodes to 19 fF and the figure to 424.6 ps.

8.3 Offset from uneven input coupling
   The first extracted sweep at ss read -9.6 mV at trim code 0 with no
   mismatch, which took the down side of the trim range to 36.5 mV. The
   drain buses crossed the input rows unevenly (di_p to in_n 0.50 fF,
   di_n to in_p 0.10 fF). The crossings were balanced under a grounded
   shield, and every coupling of the core now matches its mirror within
   0.03 fF.

8.4 Trim span diluted by the drain node wiring
   The drawn wiring on each drain node shrank the whole trim span at ss
   from 103 mV to about 78 mV. Every trim varactor is now 0.2 um long
   instead of 0.15 um, which scales each line's weight by 1.33 and keeps
   the fitted ratios.

8.5 Precharge left short by the drawn load
   With the longer varactors and the wiring the drain nodes ended the
   precharge at ss up to 83 mV below vdd (trim code 36, 1.627 V of 1.71),
   so the start of each evaluation followed the last decision and the
   sweep read steps of up to 3 mV and non-monotonic codes near zero.
   The drain node precharge pfets are now 6 um, in two 3 um fingers. In a
   copy of the extracted netlist they left 3 mV and 0.4 mV, and the ss
   sweep's codes near zero came back in order. The first latch inverters
   grew by half to win back the decision time, which is now 436.5 ps at ss
   on the slicer-alone bench and 431.0 ps on the resolve bench. The steps
   at the first codes of the sweep's chains at ss remain (3.16 mV against
   2 mV in the clean-clone run) and are listed in signoff/pending.

8.6 CPU time of the extracted slicer
   Magic extracts every finger and dummy as a transistor of its own, 72
   a slicer against 57 in the schematic, and each kit transistor costs
   about the same to simulate. The lane's benches take the extraction
   through scripts/merge_fingers.py, which merges the fingers of one
   device and drops dummies whose terminals are all on vss, and keeps
   every capacitor (see 8.8 for the smallest couplings). A search run of
   the slicer bench at ss took 66 s instead of 83 s with it, and the
   resolve bench at ss read 418.9 ps against 420.2 ps on Magic's own
   netlist. The clean-clone CI run of commit 365c1c9 then took 186 CPU
   minutes in all, against 208 before the slicer was drawn.

8.7 Quadrature with the slicer's clock load
   The interpolator bench loads each clock with a copy of a slicer's
   clocked devices. The copy still had 1.5 um drain node precharge pfets
   after the slicer's went to 3 um, and no clock wiring. With the drawn
   slicer's 6 um and its extracted 10 fF of clock wiring in the copy, the
   quadrature error at tt rose from 7.0 to 10.36 deg against 10 deg (9.67
   at ss, 5.76 at ff). It is listed in signoff/pending and not mended yet.

8.8 Time step collapsed in the deser bench at ff
   With the extracted slicer the deser bench's transient stopped at ff
   near 3.8 ns with a time step of 1e-23 s, at a different node in each
   try. The same deck ran through with the schematic slicer, and with
   Magic's couplings under 0.01 fF removed. A 10 ps maximum step, another
   relative tolerance and a 1 Gohm shunt on every node did not help.
   scripts/merge_fingers.py now splits every coupling under 0.01 fF (30
   nets, about 0.16 fF in all) into two capacitors of half its value to
   vss, and the bench runs through at tt, ss and ff with 0 word and scan
   errors.

9. IBIS-AMI model
=================

The AMI model is described in section 12 of the model's README, and the
IBIS model in its own README in ibis/.

9.1 Pulse model read 4 % below the AMI model's eye
   The first reference pulse of the AMI test was cut off at the end of
   its bit, so its falling ramp was a step and the pulse model's eye came
   out at 288.3 mV against 300.5 mV from the AMI model at tt. The
   reference bit is now taken from a three-bit stimulus (0, 1, 0) with
   both ramps, and the two eyes agree within 0.3 mV.

9.2 Clock times lost through pyibisami
   pyibisami's getWave appends every call's whole clock buffer, the -1
   terminator and the unused entries included, and then cuts the list to
   one entry a UI. Clock times read that way are out of place after the
   first call. The test calls getWave once a block and reads each call's
   clock times up to its -1.

9.3 More clock times than the caller's buffer
   A call whose block ends just after a frame boundary can finish one
   more frame than its share, that is eight decisions beyond its bits,
   and pyibisami allocates only eight spare entries. AMI_GetWave now
   returns at most one clock time a UI of its block and keeps the rest
   for the next call, and the floor of that count carries a small margin
   so that a block of a whole number of UI at a sample interval that does
   not divide the UI is not rounded down.

9.4 ESD diodes without series resistance
   The first IBIS clamp sweep reached -9.6e7 A at -1.8 V at tt, because
   rx_term used the kit's plain junction diodes with rs_int=0, which have
   no series resistance under the combined models. The diodes are now the
   kit's ESD devices, which carry 1.1 ohm and scale the area by 1.54, with
   their areas divided by 1.54. The clamp current at -1.8 V is -0.82 A, and
   the return loss moved by less than 0.01 dB.

10. Logic through the OpenROAD flow
===================================

The flow and its constraints are described in the flow note, whose section
6 holds the full list. The main failures are these.

10.1 Ripple adders
   The kit's full adders and then the default mapping made ripple chains
   of the vote, error and accumulator sums (setup 3.3 and 1.2 ns short at
   the slow corner). Wide adders are mapped as Han-Carlson prefix adders.

10.2 clk100 tree and its corners
   A clock buffer as the clk100 root was skipped by the tree builder, and
   with both corners in one session the fast corner's clk100 latency took
   the slow delays up to the divider, which showed false hold misses. The
   root is a plain buffer, the pair registers' hold is checked a clk200
   period later, and the slack is read one corner at a time.

10.3 Derate lost between stages
   write_sdc drops set_timing_derate, so the derate held only in the stage
   that read the SDC. It is now the platform copy's derate.tcl.

10.4 Logic depth at the slow corner
   The PRBS checker's prediction, count and sync judgement, the trim sign
   and magnitude ahead of the register read mux, and the read mux's 24
   chained selects each filled the 10 ns word clock at ss_100C_1v60. The
   sync is judged a word later, the trims are registered, the read blocks
   are ORed, the lock balance is registered and the vote pairs are summed
   ahead of the capture. The read path from reg_addr still misses (signoff
   pending list).

10.5 Stale Verilated build after a logic change
   After the logic changed, an incremental build of the model failed to
   link (an undefined eval function of the Verilated top), in build/model
   and build/logic alike. A fresh build folder built cleanly. CI always
   builds in a fresh clone, so it is not exposed.

11. Slicer memory
=================

11.1 Last decision held through the output precharge
   At ss the trim sweep's largest step stayed near 3 mV (2.85 mV at
   01cff67, 3.16 mV in the clean-clone run of 365c1c9) after the drain
   node precharge was doubled, and the trim-drive stretch rows missed by
   several times their 0.5 mV. A single extracted slicer at ss, given a
   static input stepped up and then down through its threshold, flipped
   at +1.5 mV going up and at -2.0 mV going down. The 1 um output
   precharge pfets left the output that had just fallen 22 mV below its
   mirror at the end of the 0.5 ns reset, so each evaluation leaned
   towards the last decision. The trim sweep's bisection reached every
   threshold from the side of its last trial input, and its readings
   carried that history. The output precharge (xpr_p, xpr_n) is now 2 um
   in the schematic and the layout. The two outputs then start within
   0.4 mV of each other, the staircase flips up and down within the same
   0.5 mV step, and the decision time at ss moved from 436.5 to 436.7 ps.
   The slicer bench now reads every threshold as a ones count over a
   ramp of fixed inputs and has a hysteresis row (Slicer failure notes,
   sections 10 and 11).

12. Interpolator bench
======================

12.1 Edge misread at the start of its search
   At tt the pi bench of commit a9cb470 read s_ckb at code 3 as 1155.6 ps,
   10 ps earlier than the waveform shows, and that single edge set the
   quadrature figure (7.61 deg, 26.4 ps on sq_ckb against s_ckb). The
   search started 100 ps before the reference, and the edge crossed VDD/2
   5.6 ps after that start. The transient's own points put the crossing
   between 14907.5 and 14927.5 ps, at 14915.6 ps by linear interpolation.
   meas run again on the saved waveform returned 14915.6 ps for a start
   before 14887.5 ps, 14905.6 ps for a start inside the time step before
   the crossing's, and the next period's edge for a start inside the
   crossing's own step. A crossing within the first two time steps after
   td is therefore misread or skipped, which is also how the design review
   found sq_ck at code 18 read 17 ps early on an older deck. A crossing
   read less than 50 ps after the start of its search is now rejected and
   searched again from 100 ps earlier, in the pi and pi_spacing benches.

12.2 Edges read before they settled
   The review proposed to start each search half a period before the
   reference. With that search the bench at tt gave 2.44 deg of quadrature
   error, but read edges as early as 630 ps after a code step. Against a
   table with each code held eight windows, its edges were up to 6.6 ps
   early, and the CDR pair's ck to ckb spacing read 8.86 ps. The error
   against the long table rings out over about 2 ns after a step: -6.1 ps
   on average at 0.5 to 0.75 ns, -2.4 ps at 0.75 to 1 ns, +1.6 ps at 1.25
   to 1.5 ns and at most 1.2 ps after 1.5 ns. The bench of a9cb470, whose
   edges lay 1.15 to 2.4 ns after their step, was up to 3.9 ps off for the
   same reason, and its 4.04 ps of spacing at tt came from it. Each code is
   now held three windows and searched from 100 ps before the reference,
   so every edge is read 2.4 to 3.65 ns after its step.

12.3 Slow start of the two-stage converter at ss
   With the second converter stage AC-coupled and feedback-biased, the pi
   bench of commit 0b1299c missed two rows at ss: 10.46 ps of ck to ckb
   spacing at code 0, the first code read after the operating point, and
   14.7 ps of CDR edge movement in the quadrant-crossing case, which began
   five windows after the CDR code jumped from 63 to 8. Both came from the
   second stage's feedback loop still settling after those large steps. The
   same circuit with twelve windows after the operating point and eleven
   after the jump gave 2.5 ps and 0.2 ps at ss (the deck run by ngspice in a
   copy of the ss run folder). The bench now allows those windows.
