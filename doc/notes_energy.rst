..  ==========================================================================
..  notes_energy.rst             Lane supply current and energy per bit
..  ==========================================================================

==================================
sescan-rx energy per bit notes
==================================

1. Measurement
==============

The lane bench states the energy per bit in mission mode as the mean supply
current over its mission window (scan_en low, from 20 ns after the scan path
is turned off to the end of its 290-bit transient) times VDD, divided by
1.6 Gb/s. The stretch row energy_per_bit asks for at most 10 pJ/bit at every
corner. The 100 uA bias reference, which the lane sinks from vdd, is part of
the figure.

The current of each block comes from ``benches/supply_split.py``, which
rebuilds the lane bench's deck from a lane run's corner folder (its corner
header, cell netlists, CDR code and trims) and runs 100 PRBS7 bits with the
scan path off from 2 ns. Every instance of the lane's top level, the bias
reference and the trim drivers get a supply of their own at VDD, and inside
each pi_slice and the bias the devices on vdd are split into the groups
named in section 2. The currents are averaged over the last 32 clock
periods (40 ns, 8 deserialiser words). The sum of the probes came within
0.4 % of the lane bench's own mission current at tt and ff.

2. Current by block
===================

The splits below were run with ``python3 benches/supply_split.py FOLDER``
at commit 01cff67 on the corner folders of ``signoff sim signoff/lane.toml
lane --corner tt`` and ``--corner ff``. The runs before the changes were made
at commit b366fe5, whose circuit is that of the clean-clone run of 365c1c9,
and gave 9.285 mA (10.445 pJ/bit) at tt and 10.375 mA (12.256 pJ/bit) at ff,
as that run did. The runs after the changes were made at commit acef6cc
(section 4). The source is the schematic with the extracted data slicer.

The mission-mode current of each block is listed in the following table, in
mA.

===============================================  ======  ======  ======  ======  ======
Block (instances)                                tt      tt      ff      ff      Plan
                                                 before  after   before  after   at tt
===============================================  ======  ======  ======  ======  ======
rx_term common-mode divider (xterm)              0.021   0.021   0.026   0.026
bias reference, sunk from vdd                    0.100   0.100   0.100   0.100
bias scan leg, on in mission mode (xbias)        0.195   0.195   0.195   0.195
bias tracking leg: set point, sense, amplifier   0.055   0.055   0.068   0.068
ctle_stage, two (xctle1, xctle2)                 2.937   2.356   3.709   2.973   2.9
iq_buf, CDR pair (xbufi, xbufq)                  1.915   0.974   1.949   0.987   1.0
iq_buf, scan pair, off                           0.000   0.000   0.000   0.000
pi_slice d and e: cores (load resistors)         1.273   1.272   1.294   1.294
pi_slice d and e: CML-to-CMOS converters         0.202   0.204   0.306   0.306
pi_slice d and e: clock drivers                  0.707   0.707   0.741   0.737
pi_slice s and sq, off                           0.000   0.000   0.000   0.000
strongarm d0, d1, e0, e1                         0.943   0.950   0.961   0.969
strongarm s, clock off                           0.000   0.000   0.000   0.000
deser                                            0.672   0.685   0.678   0.691
th_dac with its replica                          0.292   0.292   0.371   0.371   0.2
Sum of the probes                                9.313   7.811   10.399  8.717
Lane bench, mission window                       9.285   7.801   10.375  8.684
===============================================  ======  ======  ======  ======  ======

Before the changes, the plan's targets for the interpolator slices (2.6 mA),
the slicers with the deserialiser (1.0 mA) and the bias legs with the
divider (0.25 mA) compared with 2.18, 1.62 and 0.37 mA at tt, so the
quadrature buffers (0.9 mA over their target) and the CTLE were the largest
savings left. The sign switches, enables and weight inverters of the slices
draw nothing between code changes. Of the 1.09 mA by which ff exceeded tt,
0.77 mA was the CTLE, whose tail follows VDD / R of the poly load and so
rose by 26 %.

3. Changes
==========

The changes were tried in the order of the saving that the split promised
for the risk they carried. The pi bench decides the quadrature buffers,
because their edges set the interpolator's linearity, and the ctle, dac and
frontend benches decide the CTLE. Every bench below was run with ``signoff
sim signoff/lane.toml BENCH --corner C`` on the schematic (the lane bench
with the extracted data slicer).

3.1 Quadrature buffers at half current (kept)
---------------------------------------------

Each iq_buf ran 1 mA into two 800 ohm strips a side. It now runs 0.5 mA
(five bias units) into one strip, so the swing and the output common mode
are kept, and its two shaping MIMs were shrunk until its output edge matched
the old one at tt (326 against 322 ps from -160 to +160 mV, peak 254
against 251 mV, crossing 6 ps earlier). That match was made in a scratch
deck of the two CDR buffers driving the d and e slices, with 60 fF on each
clock, which is not kept in the repository. The fixed route and
slice loads keep the MIMs above half their old area: 5.3 um and 7.3 um
squares in place of 7 um and 10 um. The change is in commit 5a3ed8d.

The pi bench's figures before (b366fe5) and after (5a3ed8d) are given in
the following table. The ff figures before are those of the clean-clone run
of 365c1c9, rounded as in its report.

========================  ===============  ===============  ===============
Figure                    tt before/after  ss before/after  ff before/after
========================  ===============  ===============  ===============
inl_deg                   10.03 / 6.96     5.37 / 5.03      8.36 / 7.93
backward_steps            0 / 0            0 / 0            0 / 0
duty_worst_pct            51.19 / 48.90    51.048 / 51.056  48.1 / 48.16
quad_error_deg            10.36 / 7.61     9.67 / 7.83      5.76 / 5.67
ckb_spacing_ps            4.00 / 4.04      4.00 / 3.90      3.3 / 2.94
ckb_spacing_scan_ps       35.0 / 38.3      46.7 / 43.0      (none) / 30.8
cdr_move_quadrant_ps      0.2 / 0.2        0.3 / 0.4        0.2 / 0.2
cdr_move_scan_en_ps       0.2 / 0.3        0.3 / 0.2        0.3 / 0.2
iq_buf_ma (CDR pair)      1.916 / 0.974    1.853 / 0.957    (none) / 0.987
========================  ===============  ===============  ===============

INL and quadrature error fell at every corner, and the quadrature row, which
missed at tt with 10.36 deg, now holds with 7.61 deg. The duty cycle at ss
moved 0.008 % away from 50 %, which is 0.1 ps of a 1.25 ns period and below
the bench's resolution. At tt and ff it moved towards 50 %. The phase tables
were checked for edges read at the edge of their search window: every step
of every output is between 8.7 and 37 ps at every corner, with no wrap.

The lane bench at 5a3ed8d gave the figures below, in pJ/bit for the
energy. The energy at tt met the stretch row.

=====================================  ====================  ====================
Figure                                 tt                    ss
=====================================  ====================  ====================
PRBS7 errors, bits compared            0 in 274              0 in 269
Scan slicer errors                     0                     0
Eye height, width                      298.5 mV, 0.886 UI    355.4 mV, 0.838 UI
Model eye errors: height, width        3.84 %, 0 %           3.52 %, 0.95 %
Model eye error: centre                5.0 ps                10.5 ps
Mission current, energy                8.340 mA, 9.382       7.465 mA, 7.979
Scan running: current, energy          11.606 mA, 13.056     10.559 mA, 11.285
=====================================  ====================  ====================

No ff lane run was made of this change alone. Its ff figures are those of
the next change's run, which carries both.

3.2 CTLE tails of 16 units (kept)
---------------------------------

Each CTLE tail drew 20 units of vbr into an 800 ohm load. It now draws 16
units into a 1 kohm load (the same strip, 7.5 um long in place of 5.76 um),
so I x R and the output common mode are kept and the tracking of VDD / R is
unchanged. The degeneration resistor grew from 5 to 6.25 um and its MIM
shrank from 14.5 to 13.7 um square, sized on the ctle bench so that the DC
gain and the peaking of each corner stay close to the old stage's. The bias
leg and the DAC's ladder are unchanged: the DAC steers a fixed share of a
tail's I x R, which the change keeps. The change is in commit acef6cc.
The ctle bench's planted fault, a dropped digit in the degeneration
capacitor, is now typed on the new plate (3.7 um for 13.7 um), and with it
the peaking row fails at every corner (3.9, 5.5 and 2.3 dB against 12 dB on
the ctle bench with ``--samples 0``).

The block benches before (b366fe5) and after (acef6cc) gave the figures in
the following table, the unseen offset over the row's 16 mismatch samples.
The DAC and return-loss figures before are those of the clean-clone run of
365c1c9.

=============================  ================  ================  ================
Figure                         tt before/after   ss before/after   ff before/after
=============================  ================  ================  ================
CTLE supply, mA                2.939 / 2.358     2.352 / 1.889     3.710 / 2.974
Peaking, dB                    16.12 / 16.31     17.88 / 17.85     13.21 / 13.58
Output common mode, V          1.2125 / 1.2120   1.1581 / 1.1563   1.2685 / 1.2692
Tail headroom, V               0.449 / 0.463     0.385 / 0.400     0.517 / 0.531
DC gain, dB                    -2.03 / -1.41     -1.61 / -1.09     -2.28 / -1.63
Bandwidth, GHz                 3.66 / 3.27       2.71 / 2.39       5.03 / 4.56
Unseen offset, mV              8.54 / 9.29       8.62 / 9.33       8.40 / 9.15
DAC mid level error, mV        -0.3 / +0.2       +9.1 / +11.0      -10.5 / -11.2
DAC reach, mV                  454 / 454         421 / 424         496 / 495
Return loss, dB                27.9 / 27.8       20.7 / 20.8       21.0 / 21.0
=============================  ================  ================  ================

Every row holds. The unseen offset grew by 9 %, because the stages' DC gain
rose by 0.6 dB and the offset is read at the slicer inputs, and the DAC's mid
level moved by up to 1.9 mV with the CTLE's common mode. The DAC's replica
tails are sized for the input pair's old current density (0.75 mA on
40 um), and the CTLE tails' drain voltage now sits 14 mV above theirs at
tt. The lower bandwidth narrowed the lane's eye by up to 0.02 UI, while the
larger gain raised its height at every corner (section 4).

The resolve, deser and slicer benches include the front end, so they were
run again at commit 01cff67, whose circuit is that of acef6cc, the slicer
bench with ``--samples 0`` (its nominal sweep and trim drive check, not its
16 mismatch samples). Their figures are given in the following table, with
those of the clean-clone run of 365c1c9.

=================================  ================  ================  ================
Figure                             tt before/after   ss before/after   ff before/after
=================================  ================  ================  ================
Decision time for 20 mV, ps        (none) / 328.1    431.0 / 431.4     (none) / 254.7
Deser setup, hold margin, ps       288, 123 / same   207, 134 / same   345, 117 / same
Deser word and scan errors         0, 0 / 0, 0       0, 0 / 0, 0       0, 0 / 0, 0
Trim range, mV                     52.4 / 52.4       46.8 / 48.1       58.7 / 58.6
Trim step, mV                      1.65 / 1.65       3.16 / 2.85       1.60 / 1.60
Trim drive check: offset, mV       0.51 / 0.51       3.01 / 2.73       0.16 / 0.15
Trim drive check: step, mV         0.65 / 0.65       1.40 / 1.99       0.20 / 0.20
=================================  ================  ================  ================

The decision time at ss rose by 0.4 ps and holds. The trim step at ss, a
row already missed and listed as pending, fell from 3.16 to 2.85 mV. The
drive check's step at ss, a stretch row already missed, rose from 1.40 to
1.99 mV. The trim step's large steps stand at the first codes of the
sweep's chains, whose cause is still open (sections 9.13 and 9.14 of the
slicer failure notes). The change in the drive check was not looked into.

4. Lane at the final commit
===========================

The lane bench was run with ``signoff sim signoff/lane.toml lane --corner
C`` at commit acef6cc, whose circuit is that of the final commit, for tt, ss
and ff, on the schematic with the extracted data slicer. Its figures and
those of the clean-clone run of 365c1c9 are given in the following table.

=====================================  ==================  ==================  ==================
Figure                                 tt                  ss                  ff
=====================================  ==================  ==================  ==================
PRBS7 errors, bits compared            0 in 274            0 in 269            0 in 274
Scan slicer errors at offset 0         0                   0                   0
Eye height, before and after           298 / 329.8 mV      356 / 390.1 mV      214 / 249.5 mV
Eye width, before and after            0.888 / 0.872 UI    0.840 / 0.821 UI    0.912 / 0.909 UI
Model eye errors: height, width        4.77 %, 0.37 %      7.03 %, 0.58 %      6.02 %, 1.06 %
Model eye error: centre                8.0 ps              11.5 ps             5.0 ps
CDR code from the logic, its miss      55, 13.1 ps         15, 12.4 ps         60, 2.3 ps
Mission current, before and after      9.285 / 7.801 mA    8.374 / 7.005 mA    10.375 / 8.684 mA
Energy in pJ/bit, before and after     10.445 / 8.776      8.95 / 7.486        12.256 / 10.258
Scan running: current, pJ/bit          11.059 mA, 12.441   10.096 mA, 10.790   12.120 mA, 14.316
=====================================  ==================  ==================  ==================

The stretch row of 10 pJ/bit is met at tt and ss and missed at ff by
0.26 pJ/bit (0.22 mA). The ss current before is the energy of the
clean-clone run times 1.6 Gb/s over 1.71 V. Every eye row and every model
eye row holds, and the trims that the logic found are 0 on every slicer at
every corner, as before.

The model bench, which fits the link model to the block benches and so
sees both changes, was run with ``signoff sim signoff/lane.toml model
--corner tt,ss,ff -j 1`` at commit 01cff67. Its figures and those of the
clean-clone run of 365c1c9 are given in the following table.

=====================================  ==================  ==================  ==================
Figure                                 tt                  ss                  ff
=====================================  ==================  ==================  ==================
Jitter tolerance errors in 10^6 bits   0 and 0             0 and 0             0 and 0
Peak phase error, before and after     0.193 / 0.184 UI    0.197 / 0.214 UI    0.214 / 0.202 UI
Scan sigma error, before and after     9.43 / 9.89 %       3.33 / 2.10 %       14.00 / 12.66 %
DAC reach margin, before and after     220 / 205 mV        158 / 145 mV        288 / 272 mV
=====================================  ==================  ==================  ==================

Every row holds. The DAC's reach margin fell by 13 to 16 mV, because the
larger CTLE gain raised the eye's long-run level that the DAC must reach.

5. Candidates not tried
=======================

At ff the lane still draws 0.22 mA more than 10 pJ/bit allows. Two blocks
together hold more than that above the plan. The bias's scan leg draws 0.195
mA in mission mode, because vbs keeps its own diode and PMOS mirror on
whatever scan_en is. Feeding the mirror with a quarter of the reference
through a 1:4 PMOS ratio would keep vbs's 100 uA diode and save about 0.075
mA, and turning the leg off with scan_en would save all of it, but vbs would
then settle for tens of nanoseconds after scan_en rises, which the pi
bench's scan_en case must show harmless. The threshold DAC draws 0.29 mA at
tt and 0.37 mA at ff against 0.2 mA planned. The interpolator cores (0.64 mA
a slice) set the slices' linearity, and neither they nor the converters were
changed. None of these candidates was simulated.

6. Failures met
===============

6.1 Ammeters that slowed the transient
   The first supply split put a 0 V source in series between vdd and each
   block's supply pin. Under KLU the lane's transient then ran about ten
   times slower (270 s against 29 s of CPU for the first 10 ns at tt), and
   the first 100-bit run was stopped after 17 CPU minutes. Each probe is now
   a supply of its own at VDD, and the same 10 ns took 30 to 33 s.
