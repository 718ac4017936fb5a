..  ==========================================================================
..  notes_pi.rst                 Interpolator notes and bench results
..  ==========================================================================

=====================================
sescan-rx phase interpolator notes
=====================================

1. Design
=========

Each pi_slice sums 16 unit cells of 50 uA between its I and Q pairs into
1 kohm loads, AC-couples the two summing nodes into inverters biased at their
own trip point by a feedback resistor, AC-couples their outputs into a second
pair of inverters biased the same way, and drives ck and ckb through a third
stage. The quadrant signs select the bus polarity through PMOS pass
pairs whose gate lines have separate drivers with a strong pull-up and a
3 um long pull-down, so the pair being released opens before the other
closes. With en low the tails' common source opens, the first inverters lose
their heads and their outputs are pulled low, the second inverters' inputs
are pulled low and their feedback opened by a transmission gate, so ck and
ckb rest low and the slice draws a few microamperes. The tails' gates stay on vb in both states.

The CDR pair and the scan pair each have their own two iq_buf cells, so a
scan slice's sign pass pairs never touch the buses that feed ck_d and ck_e.
The CDR buffers run from vbn with en tied high, and the scan buffers run
from vbs and stop with scan_en. An iq_buf's enable switch sits between its
input pair and its tail, so it takes its drop from the tail's drain. vbs
comes from a diode of its own, fed with a 100 uA copy of the reference
through a PMOS mirror, so the charge the scan tails draw when scan_en
switches stays on the scan side.

The slice's ports are listed in the following table.

==============================  ==============================================
Port                            Use
==============================  ==============================================
i_p i_n q_p q_n                 quadrature buses from the pair's iq_buf cells
w0 .. w15                       thermometer word, high steers a unit to Q
sgn_i sgn_q                     quadrant signs, 1 crosses the pair
en                              high runs the slice, tied high in the CDR pair
vb                              tail bias, vbn for the CDR pair, vbs for scan
ck ckb                          clock outputs, rail to rail
vdd vss                         supply
==============================  ==============================================

A slice holds 193 transistor instances (200 with each m counted), against
170 (200) before the enable, the sign drivers and the feedback-biased
converter were added. The second converter stage added 6 (a transmission
gate and an input pull-down on each side), two MIM capacitors and two
resistors, and its stage and the drivers went from m copies to single wide
devices. The bench holds 829 instances: four slices, four iq_buf cells of
4, six StrongARM clock loads of 5 and the bias cell's 11. The lane gains 14 with the scan pair's own buffers: 8 in
those buffers, the enable switches of the CDR buffers and 4 in the scan leg
of the bias.

2. Bench
========

benches/pi.sp holds the bias cell, the CDR pair and its iq_buf cells on vbn,
and the scan pair and its iq_buf cells on vbs with scan_en. The scan
buffers have a supply source of their own, so iq_buf_ma stays the CDR
buffers' current. Each clock net is loaded as in the lane: the clocked
devices of a StrongARM on ck_d, ckb_d, ck_e, ckb_e, ck_s and ck_sq, 10 fF
for each deserialiser clock pin (three on each CDR phase, one on ckb_sq and
its copy on ckb_s) and the route estimates of rx_lane.sp. The transient
runs three cases one after the other:

* the code sweep, both pairs together, two windows to settle and one to
  measure at each code, six windows at a sign flip and twelve from the
  operating point to code 0;
* the quadrant crossings, with the CDR code held at 8, eleven windows
  after its jump there, while the scan code steps 15 to 16, 31 to 32, 47 to
  48 and 63 to 0, each CDR edge of the next four periods compared with the
  period before the step;
* scan_en falling and, 20 ns later, rising, with both codes held, each CDR
  edge of the next 16 periods compared with the period before the step.

With pi_code_step set in .spiceinit the deck sweeps every pi_code_step-th
code, writes pi_table.txt and quits without the other cases or any figure.
This is how benches/lane.py runs it. With pi_hold_windows set, each code is
held that many windows instead of three and measured in the last, and the
deck writes the table alone. This is the check that the sweep has settled.

Every rising edge is searched from 100 ps before the rising ck_i crossing
of its window. ngspice's meas misreads a crossing that lies within the
first two time steps after the start of its search (10 ps early at tt) or
skips it, so a crossing read less than 50 ps after the start is rejected
and searched again from 100 ps earlier. A failed search keeps -1, and an
edge outside -250 ps to one period from its reference voids the run.

The table file is written into the run folder as pi_table.txt. Its first line
is a comment, and each further line holds the code and eight rising edges in
picoseconds after the rising ck_i crossing, modulo 1250, in this order:
d_ck d_ckb e_ck e_ckb s_ck s_ckb sq_ck sq_ckb.

3. Results
==========

All figures below come from the schematic. They were printed by the pi bench
of commit fbefe66, one corner a run, with the following command (ss and ff
alike).

::

   signoff sim signoff/lane.toml pi --corner tt

The figures at each corner are given in the following table, with those of
commit 091db95 (review findings M2 and M3 mended, before the second
converter stage) at tt for comparison.

==========================  ======  ======  ======  =======  ==============
Figure                      tt      ss      ff      tt, old  Row
==========================  ======  ======  ======  =======  ==============
inl_deg                     3.76    3.04    6.43    5.07     at most 15
backward_steps              0       0       0       0        0
dnl_max_deg                 1.85    2.07    2.96    2.26
duty_worst_pct              52.13   51.48   52.46   49.07    45 to 55
quad_error_deg              1.09    1.38    1.04    0.86     at most 10
ckb_spacing_ps              0.8     3.1     1.3     0.78     at most 10
ckb_spacing_scan_ps         20.4    23.9    20.1    16.4
cdr_move_quadrant_ps        0.1     0.2     0.2     0.2      at most 10
cdr_move_scan_en_ps         0.3     0.2     0.3     0.2      at most 10
iq_buf_ma                   0.97    0.96    0.99    0.97
iq_buf_scan_ma              0.97    0.96    0.99    0.97
pi_slice_ma                 5.30    4.89    6.08    4.28
cdr_pair_ma                 2.85    2.62    3.32    2.29
scan_pair_off_ua            6.3     11.3    3.0     6.3
==========================  ======  ======  ======  =======  ==============

The same bench at fbefe66 was also run at two crossed corners, one run
each, with signoff sim sweeps/crossed.toml pi --corner ss_cold (and
ss_rc_low), and met every row there. At ss_cold and ss_rc_low it gave 1.34
and 1.58 deg of quadrature error, no backward steps, 53.5 and 50.9 % ck high
time and 2.5 and 1.7 ps of spacing. The other crossed corners and make
crossed as a whole were not rerun.

At 091db95 the ss and ff figures were 4.70 and 7.58 deg of INL, 1.05 and
0.72 deg of quadrature error and 1.09 and 0.40 ps of spacing. The second
converter stage costs 0.56 mA in the CDR pair at tt (0.85 mA at ff), which
has not yet been carried into the lane's energy figures.

iq_buf_ma is the CDR buffers' supply current and iq_buf_scan_ma the scan
buffers', both during the sweep. pi_slice_ma is the four slices' supply
current during the sweep, cdr_pair_ma the CDR pair's, and scan_pair_off_ua
the scan pair's and its buffers' together with scan_en low. The scan leg of
the bias adds 100 uA at all times.

The same command on commit a9cb470 gave 6.96 deg of INL, 7.61 deg of
quadrature error and 4.04 ps of spacing at tt. Three changes lie between
a9cb470 and 091db95. The scan pair's clock loads were matched (section
5.10), one misread edge no longer sets the quadrature figure, and every
edge is read after it has settled (section 5.11). The table at tt with each
code held eight windows (the same deck run by ngspice in a copy of the tt
run folder, with set pi_hold_windows=8 added to its .spiceinit) agreed with
the bench's table within 0.6 ps on every edge and code at 091db95, and
within 0.8 ps at fbefe66.

The elapsed time of each run (signoff sim, one ngspice run with a core of
its own on a shared machine) is given in the following table.

=========================================  ======  ======  ======
Run, minutes                               tt      ss      ff
=========================================  ======  ======  ======
pi bench, full, commit 091db95             6.9     6.5     7.6
pi bench, full, commit fbefe66             6.3     6.0     6.9
pi bench, eight windows a code, 091db95    13
pi bench, eight windows a code, fbefe66    11
=========================================  ======  ======  ======

The coarse table of lane.py (step 4) took 1.7 CPU minutes at tt with the
deck before the scan buffers were added, and it was not run again. It now
holds each code three windows, as the full sweep does.

The ck to ckb spacing of the scan pair is printed apart
(ckb_spacing_scan_ps), because ck_s and ck_sq each drive a slicer's clock
while ckb_s and ckb_sq drive only a deserialiser pin and its route, so the
pair's spacing is set by that load imbalance. Only ck_s and ckb_sq clock
anything.

4. Mismatch run
===============

The spacing under mismatch comes from benches/pi_spacing.sp, which runs code
0 and code 8 for a few periods and prints the signed spacing of each slice.
Code 8 is measured 4.3 ns after its step, where the edges have settled.
Its rows sit in sweeps/pi_spacing.toml, outside CI, and are run with
the following command.

::

   make pi-spacing

The results of three runs (16 samples at tt) are given in the following
table. The first (9.3 CPU minutes) was made with the deck as it was before
the scan pair had its own buffers, the second on commit 69889b9, with the
scan buffers and the low-Vt first converter inverters, and both missed the
rows (finding 5.3). The third and fourth were made on commits 0b1299c and
fbefe66, with the second converter stage of section 5.12 (fbefe66 has that
stage's pfet at twice the width), by the command below, which is make
pi-spacing limited to two ngspice runs at a time (about 5 minutes elapsed).
Both meet the rows.

::

   signoff sim sweeps/pi_spacing.toml pi_spacing --corner tt --samples 16 -j 2

============  ==========  ========  ========  ==================  ==========
Figure        Run         Mean      Sigma     Mean +- 3 sigma     Row
============  ==========  ========  ========  ==================  ==========
spacing_d_ps  first       2.2       15.1      -43.0 to 47.3       -10 to 10
spacing_e_ps  first       0.2       17.1      -51.0 to 51.3       -10 to 10
spacing_d_ps  69889b9     -1.7      8.9       -28.5 to 25.0       -10 to 10
spacing_e_ps  69889b9     3.3       11.3      -30.6 to 37.2       -10 to 10
spacing_d_ps  0b1299c     -0.95     1.79      -6.33 to 4.42       -10 to 10
spacing_e_ps  0b1299c     0.38      2.45      -6.98 to 7.74       -10 to 10
spacing_d_ps  fbefe66     -0.90     1.70      -5.99 to 4.19       -10 to 10
spacing_e_ps  fbefe66     0.44      2.37      -6.66 to 7.55       -10 to 10
============  ==========  ========  ========  ==================  ==========

The scan slices, which have no row, gave -14.3 ps and -18.8 ps of mean
spacing with 3.13 ps and 2.49 ps sigma in the fourth run, because their ck
carries a slicer and their ckb only a deserialiser pin.

5. Failures
===========

5.1 Converter stopped under mismatch
   The replica-biased converter stopped toggling in 12 of 16 slices at tt
   mismatch (four samples of the four slices, the cell as it was before this
   work). Its first stage swung b_ck only from 0.40 V to 1.28 V without
   mismatch, so an offset against the replica left the second stage
   unswitched. The first inverters are now biased at their own trip point
   through a feedback resistor and swing b_ck from 0.22 V to 1.46 V.

5.2 Long first inverters
   First inverters of 0.5 um length, for less Vt mismatch, swung b_ck only
   from 0.03 V to 0.60 V and gave no clock. They stay at 0.15 um.

5.3 ck to ckb spacing under mismatch
   The signed spacing of the CDR slices has a sigma of 15 to 17 ps at tt
   (section 4), against 3.3 ps for the 10 ps at 3 sigma. Trial runs of four
   samples with the first converter stage at 2 and 4 times the old area, and
   with the second stage doubled, gave nearly the same values, so the first
   inverters' trip points do not set it. It was mended by the second
   converter stage of section 5.12.

5.4 Edge search missing a crossing
   At code 34 (tt) d_ck read 1261.5 ps, one period late, because a crossing
   inside the time step that holds the start of a search was skipped. Every
   search now starts 100 ps before its reference.

5.5 Duty cycle read across the next code
   The high time of a late rise ended after the next code's step, and at
   code 63, before the CDR code jumps to 8, the sq slice read 44.2 % at ss. A
   late rise now takes the low time before it.

5.6 scan_en kick through the shared reference
   With the tails switched at their gates, the CDR edges moved 13.1 ps after
   scan_en rose (tt) and recovered over more than 20 ns, because the scan
   tails' gate charge reached vbn through the reference diode that vbn and
   vbs shared. Switching the tails' common source instead left 8.5, 11.0
   and 8.1 ps at tt, ss and ff.

   A cut of the pi bench that runs only the quadrant and scan_en cases was
   run at ss with probes on the bias and the buses. When scan_en rose, vbs
   dipped 32 mV, the reference node 11 mV and vbn 8 mV, and all four CDR
   edges moved late together by up to 11.6 ps. With the scan pair fed from a
   second bias cell with its own 100 uA source, the move fell to 3.8 ps, and
   what was left came from the scan pair's load on the shared buses. vbs now
   has a diode of its own, fed through a PMOS mirror, and vbn no longer
   moves when scan_en switches (under 0.1 mV in the cut bench).

   The attempts and their figures from the pi bench, in picoseconds, are
   given in the following table. Attempt 3 meets the row on its own.

   =======  =============================================  =====  =====  =====
   Attempt  Change                                         tt     ss     ff
   =======  =============================================  =====  =====  =====
   1        enable switches the tails' gates               13.1
   2        source switch under the tails                  8.5    11.0   8.1
   3        vbs on a diode of its own, 25 uA mirror        2.1    2.7    2.4
   3 + 5.7  100 uA mirror, scan pair on its own buffers    0.2    0.3    0.3
   =======  =============================================  =====  =====  =====

   With the 25 uA copy, the diode's own resistance held vbs for a time
   constant of about 30 ns after scan_en rose at ss (cut bench), against
   the 50 ns the logic waits before a scan counts. The copy is now 100 uA,
   which brings it to about 11 ns.

5.7 Quadrant crossing kick
   The break-before-make sign drivers remove the bridging of i_p to i_n, but
   after a scan quadrant crossing the CDR edges still moved by 10.4, 17.1
   and 8.1 ps at tt, ss and ff. The kick grew as the close got faster
   (12.9, 11.0 and 10.4 ps with pull-downs of 0.8, 1.5 and 3 um length at
   tt).

   In the cut bench at ss, the differential voltage of the buses departed
   from the period before the step by 9 to 16 mV for two periods, their
   common mode by at most 6 mV, and vbn and vbs by under 0.5 mV. With the
   scan pair on a separate bias cell the move stayed at 17.4 ps. The kick
   is therefore the charge that a scan slice's gate lines (ia_p, ia_n, qa_p
   and qa_n, each 25 fF of route and 16 pair gates) exchange with the
   shared buses when they change sides, and no timing of the pass pairs
   removes it. The scan pair now has its own two iq_buf cells on vbs, which
   scan_en stops, and the CDR edges stay within 0.3 ps.

   The attempts and their figures from the pi bench, in picoseconds, are
   given in the following table.

   =======  =============================================  =====  =====  =====
   Attempt  Change                                         tt     ss     ff
   =======  =============================================  =====  =====  =====
   1        break-before-make sign drivers                 10.4   17.1   8.1
   2        scan pair on its own iq_buf cells              0.1    0.3    0.1
   =======  =============================================  =====  =====  =====

5.8 Buffer enable under the tail
   The scan buffers' enable switch first sat under the tail, as in
   pi_slice. Its 17 mV drop came off the tail's gate drive and cut each
   buffer's current by 11 % (iq_buf_ma 1.66 mA against 1.87 mA at ss). At tt
   the scan slices then stepped backwards twice (s_ckb from code 63 to 0,
   sq_ck from code 14 to 15), inl_deg read 10.5 degrees and quad_error_deg
   11.7 degrees. The switch now sits between the input pair and the tail. In
   an operating point at tt, ss and ff the buffer's current is then within
   1 % of the buffer without a switch, and every row holds (section 3).

5.9 CDR clocks stopped at ss, 1.71 V and -40 C
   The pi bench at the crossed corner ss_cold (ss, 1.71 V, -40 C, res and
   cap high) was void. With standard-Vt devices the first converter inverter
   rested at its trip point (b_ck 0.79 V). Run alone, it carried 2.4 uA
   there, against 18 uA at ss and 23 uA at tt, and its gain at 800 MHz was
   0.9, against 3.1 at ss. Near code 8 of each quadrant the summing nodes
   swing only 0.26 V, so b_ck swung from 0.63 V to 0.91 V, and the CDR
   drivers, which carry the slicer and deserialiser load, gave runt pulses.
   The lighter scan outputs still switched. The table lost the CDR edges at
   codes 7 to 11, 23 to 27, 39 to 43 and 55 to 58, and with the CDR code held
   at 8 the ck_d peaks after 185 ns were 0.45 V to 1.1 V. The scan_en steps
   only moved these peaks through vbn, which rose by 4 mV when scan_en fell
   at 224 ns and dipped by 6 mV when it rose at 244 ns. No CDR edge crossed
   VDD/2 after 236 ns.

   The first inverters are now low-Vt, with the PMOS at its 0.35 um minimum
   length and the widths unchanged. Run alone at ss_cold, they carry 22 uA
   and gain 5.1 at 800 MHz. In the pi bench at ss_cold b_ck swings from
   0.29 V to 1.34 V at code 8, and successive rising edges of each CDR clock
   are at most 1.47 ns apart over the whole run. The one exception is ckb_e,
   which loses a pulse at the jump from code 63 to 8 (181.25 ns), outside the
   measured windows. The same jump cost ck_e and ckb_e a pulse each at ss
   with the standard-Vt inverters, and none with the low-Vt ones. The
   figures in section 3 were taken with the standard-Vt inverters.

   The figures of the pi bench (signoff sim, schematic) with the low-Vt
   first inverters, on the circuit before the scan buffers of 5.7 and the
   scan diode of 5.6, are given in the following table.

   ==========================  =======  ======  ======  ======
   Figure                      ss_cold  tt      ss      ff
   ==========================  =======  ======  ======  ======
   inl_deg                     5.07     5.82    5.42    6.80
   backward_steps              0        0       0       0
   dnl_max_deg                 3.10     3.64    3.18    4.63
   duty_worst_pct              53.46    49.19   51.00   48.50
   quad_error_deg              7.63     5.96    8.78    5.30
   ckb_spacing_ps              4.27     4.40    4.10    2.47
   ckb_spacing_scan_ps         26.4     23.2    30.3    20.3
   cdr_move_quadrant_ps        10.6     9.4     13.1    7.7
   cdr_move_scan_en_ps         7.0      7.3     8.3     7.6
   pi_slice_ma                 3.58     4.06    3.79    4.37
   cdr_pair_ma                 1.96     2.22    2.06    2.38
   ==========================  =======  ======  ======  ======

   On that circuit the quadrant-crossing row was still missed at ss and
   ss_cold. The duty cycle at ss_cold lies closest to its row, because there
   the low-Vt first stage, run alone, rests at 0.84 V, above the second
   stage's trip point. The mismatch run of section 4 was not repeated.

5.10 Unequal scan pair loads
   ck_s carried a slicer's clocked devices and 10 fF of route, ck_sq 15 fF,
   ckb_sq a deserialiser pin and 15 fF and ckb_s nothing, so sq - s sat
   19.6 ps early on ck and 17.8 ps late on ckb at every code (design review
   finding M2). In the lane ck_sq now drives a dummy slicer with its inputs
   on vmid and its trims off, and ckb_s carries 25 fF for the pin and route
   that ckb_sq has. The pi and pi_spacing benches load ck_sq with a copy of
   the slicer's clocked devices and ckb_s with 10 fF and 15 fF. ck_sq keeps
   5 fF more route than ck_s. ngspice expanded the lane netlist with these
   loads (schematic cells, a listing only) without error, and no lane, model
   or deser bench has been run with them.

5.11 Edge search and settling
   A crossing that lay within two time steps of the start of its search
   was misread by ngspice's meas, and that one edge (s_ckb at code 3 at tt,
   10 ps early) set the quadrature figure of 7.61 deg. With the search
   started half a period before the reference instead, as the design review
   proposed (finding M3), the bench read edges as early as 630 ps after a
   code step, before the converters had settled, and was up to 6.6 ps off a
   table held eight windows a code. Each code is now held three windows and
   every edge searched as described in section 2. Section 11 of the design
   failure notes gives the waveform and the settling figures.


5.12 Second converter stage under mismatch
   Offsets of 10 mV on single gates (a source in series with the gate, tt,
   pi_spacing deck with the settled windows) moved the d slice's spacing by
   2.6 ps for the second stage's nfet, 1.4 and 2.0 ps for the first stage's
   nfet and pfet, and 0.4 ps for the second stage's pfet and 0.1 ps for
   the driver's nfet (these two with the deck before its code 8 windows were
   moved). The rising ck edge is set by the second stage's nfet alone
   as b_ck rises at about 4 mV/ps, and neither a nfet twice as wide nor
   cross-coupled inverters between c_ck and c_ckb changed its share much.
   An operating point of one sample showed why wider copies did not help:
   the kit's mismatch model scales with w and mult but not with m, so the
   m=2 and m=6 devices drew the Vt spread of a single copy (34 mV on one
   second-stage nfet, 22 mV on one driver pfet).

   The second stage is now AC-coupled from b_ck (75 fF) and biased at its
   own trip point by its own 30 um resistor, which removes the first stage's
   offsets from the edge, and its devices and the drivers are single wide
   devices. With en low a low-Vt transmission gate opens the feedback and a
   pull-down holds the stage's input low, so no current flows and the input
   cannot be pushed above vdd when b_ck rises at the next enable.

   The trial runs (16 samples at tt, copies of the pi_spacing deck run by
   ngspice in build/, the same draws as signoff sim) are given in the
   following table, as sigma of the d and e slices in picoseconds.

   =======  ====================================================  =====  =====
   Attempt  Change                                                d      e
   =======  ====================================================  =====  =====
   a        second stage AC-coupled, devices as before            9.06   8.68
   b        as a, second stage m=4                                8.10   7.72
   c        as a, second stage 4 um, drivers single wide          3.22   2.97
   d        no AC coupling, first stage, second stage and         2.65   5.30
            drivers single wide
   e        as c, second stage 8 um                               2.72   2.28
   f        as e, feedback opened by a minimum nfet               19.98  16.93
   g        as e, feedback opened by a low-Vt transmission gate   1.79   2.45
   =======  ====================================================  =====  =====

   Attempts a to e held the stage off with a foot switch and a pull-up on
   c_ck, which would push its input about 0.6 V above vdd at each enable.
   In attempt f the nfet, passing mid-rail with its source 0.85 V above its
   body, was left barely on, and the loop never settled. Attempt g was
   committed as 0b1299c, and the sign-off run of section 4 gave the same
   figures.

   On 0b1299c the pi bench read a ck high time of 54.5, 54.8 and 54.2 % at
   tt, ss and ff against the 55 % row, because the feedback holds the
   stage's input at the mean of c_ck and its trip point lay below mid-rail
   with equal pfet and nfet widths. The pfet is now 16 um (commit fbefe66).
   That commit's bench also allows the stage's loop to settle after the
   operating point and after the CDR code's jump to 8, which at ss had left
   10.46 ps of spacing at code 0 and 14.7 ps of quadrant-crossing movement
   (section 12.3 of the design failure notes).
