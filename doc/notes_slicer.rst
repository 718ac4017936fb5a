..  ==========================================================================
..  notes_slicer.rst             Slicer design failures and fixes
..  ==========================================================================

=====================
Slicer failure notes
=====================

Each note gives what failed, its cause and the fix. Figures come from the
schematic, run by ``signoff sim`` on the bench and corner named.

1. Drain nodes left short of vdd
================================

With the trim lines driven from outside and every bench at the lane's own
common mode, the step sweep at ss gave steps from -0.45 to 1.75 mV in no
pattern and a trim range of 29.65 mV. At code 48 the drain nodes started
each evaluation at 1.22 V (di_p) and 1.36 V (di_n) instead of 1.71 V,
because the 1.5 um precharge devices could not restore the enabled
varactors in the low phase. The start level then followed the previous
decision. The precharge devices are now 3 um, the drain nodes reach
1.703 V, and the ss sweep gave a range of 42.7 mV with regular steps.

2. Shared clock buffer
======================

One clkbuf_8 for all five slicers gave edges of about 400 ps at ss and cut
the precharge phase short, which hid part of the fault above. Each slicer
has its own clkbuf_4 again, as it has its own clock driver in the lane.

3. Enable lines that settle over several clocks
===============================================

Each enable line carries its 0.2 pF MIM, so a line driven by a kit
inverter of a flop's output strength needs several clock periods to
settle at ss (about 1 ns to fall and 2.5 ns to rise). A search that
changed the code every clock and decided on the next one ended on codes
of +-32 with residuals of 12 to 22 mV, and one settling clock still left
a 6 mV residual. The bench now lets four clocks pass after every code
change before it reads a decision. The logic's search counts ones over
many clocks at each code and is not affected. Once settled, the offsets
on inverter drive and on 1 kohm drive agree within 0.28 mV at every code
from -16 to 16, and their steps within 0.15 mV, at all three corners.

4. Stalled time step with AC-coupled pads
=========================================

The slicer and resolve benches stalled at steps of a few femtoseconds
with the lane's 100 nF coupling capacitors and 50 ohm source at the pads.
The pads are now tied together through 50 ohm a side, which is what the
source at rest amounts to, and the front end only sets the common mode.

5. Trim steps at the carries
============================

Decoding moved into the logic, and lines 4 to 6 became a thermometer of
16 units each (attempt 3 of the trim_step row). Every enabled line adds
common-mode load and shrinks the offset already set, so a carry that
releases lines 0 to 3 and enables one thermometer line gains about three
lines' worth of that loss. With the first widths (lines 0 to 3 at 0.585,
0.775, 1.155 and 1.92 um, lines 4 to 6 at 3.47 um) the sweep gave steps of
2.2 mV at tt and 2.8 mV at ff at the 47 to 48 carry. Lines 0 to 3 were
widened to 0.62, 0.82, 1.275 and 1.93 um, so that they carry more of the
range, and lines 4 to 6 were sized one by one to 3.55, 3.355 and 3.26 um,
smaller the later they are enabled. The table below gives the step sweep of the slicer bench on
the schematic at the lane's common mode.

======  ==============  ============  =============
Corner  Common mode     Trim range    Largest step
======  ==============  ============  =============
tt      1.208 V         54.3 mV       1.50 mV
ss      1.059 V         42.6 mV       1.30 mV
ff      1.378 V         63.2 mV       1.80 mV
======  ==============  ============  =============

The largest step at ff falls at the line 2 carries (3 to 4, 11 to 12 and
their repeats), and the ss range leaves 2.6 mV over the 40 mV limit.

6. Larger time step in the trim search
======================================

A mismatch sample costs about 70 CPU seconds at ss and 80 at ff with a
largest time step of 25 ps and four settling clocks. With 50 ps and three
clocks the ss samples kept their codes within one and their residuals
within 0.4 mV in 40 seconds, but at ff one untrimmed offset read 45.25 mV
instead of 1.25 mV and codes moved by up to six. The bench keeps 25 ps and
four clocks.

7. One settling clock in the trim search
========================================

The mismatch samples cost 40 to 56 CPU seconds with four settling clocks
and 59 clocks a search. With one settling clock after a code that only
enabled lines and two after a code that released one, sample 1 at ss
ended slicer 2 on code 32 with a residual of 3.06 mV instead of code 27
and 0.05 mV. The enabled thermometer lines had not fallen far enough
within 1.9 ns. The search now waits two clocks after every code change and
measures the code still applied at the end of the code search first. It
takes 41 clocks, and samples 1 and 2 at tt, ss and ff gave the same
codes, untrimmed offsets and residuals as the four-clock search. The step
sweep keeps four clocks.

8. Trim range at slow and cold
==============================

At the crossed corner ss_cold (slow transistors, 1.71 V, -40 C, passives
high) the slicer bench gave a trim range of 37.9 mV against the 40 mV
limit, because the lower overdrive of the input pair at cold makes each
varactor's charge worth fewer millivolts. Every varactor's width above
the 0.42 um one on the other node was scaled by 1.08, so that the
weights keep their ratios (lines 0 to 6 at 0.635, 0.85, 1.345, 2.05,
3.8, 3.59 and 3.485 um). The nominal slicer bench then gave the figures
below, on the schematic at the lane's common mode (``signoff sim
signoff/lane.toml slicer`` and ``signoff sim sweeps/crossed.toml slicer``,
no mismatch).

==========  ============  =============
Corner      Trim range    Largest step
==========  ============  =============
tt          57.3 mV       1.60 mV
ss          51.8 mV       1.55 mV
ff          57.9 mV       1.70 mV
ss_cold     40.8 mV       1.40 mV
ff_rc_high  57.9 mV       1.70 mV
sf          62.1 mV       1.80 mV
==========  ============  =============
