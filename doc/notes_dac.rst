..  ==========================================================================
..  notes_dac.rst                Threshold DAC design failures and fixes
..  ==========================================================================

=====================
Threshold DAC notes
=====================

1. Tap ladder too large
=======================

The first DAC selected vth_p and vth_n from 129 taps of one ladder through
two switch trees and their decoders, 828 transistors in all. Any tap ladder
needs at least 129 switches an output for seven bits, so no tap design fits
200 transistors. The DAC is now a replica of the CTLE's second stage with
its input pair replaced by nine code-steered tail fingers feeding an R-2R
ladder on each output, 62 transistors.

2. Switch drivers on vmid
========================

The first cut ran the switch drivers from vmid, so that an on switch had the
gate voltage of the CTLE's second input pair. Every code step drew its gate
charge from vmid and dropped it by 24 mV, and vmid's 50 ns recovery moved
the tails' current. A full-span step at ss then settled in 34 ns and was
still 0.3 LSB off 49 ns after the step. The drivers now run from vdd, and a
cascode on each tail, with its gate at vmid, holds the replica's operating
point. The same steps at ss now move vmid by 2 mV at most.

3. Narrow tail fingers
======================

A 0.88 um tail finger at L = 0.5 um carried 81 %, 78 % and 85 % of the CTLE
tail's current per width at tt, ss and ff, so vmid would have moved against
the CTLE's common mode by several tens of millivolts over corners. A 1.68 um
finger carries 86.2 %, 86.1 % and 86.0 %, and the ladder unit is sized to
that ratio.

4. Operating points of the bench
================================

Every operating point of the dac bench took about 110 Newton iterations at
ss, mostly from the DAC's loop through vmid and the cascode gates, so the
128 codes of the static sweep cost two CPU minutes. A .nodeset of vmid,
vth_p and vth_n at 1.2 V brings them to about 34 iterations. At ff the front
end alone needs gmin stepping at every operating point (about 146
iterations), which no setting of the bench removed. Two DC sweeps of the
code word through behavioural sources, one with a continuous word, needed
gmin stepping at every point as well, so each bit keeps its own DC source.

5. Breakpoints of resting clocks
================================

The resting clocks were flat pulses with a 1.25 ns period. Their corners
are breakpoints all the same, and they held the settling run to 57 ps steps
(2970 time points for 170 ns at ss). The resting pulses now have a 2 us
period, and the same run takes 236 time points at ff.

6. Static sweep in DC runs
==========================

The static sweep was tried as 32 DC runs, each sweeping bits 0 and 1 over
four codes from the previous point. Every figure came out the same, but
every point still needed gmin stepping (152 times a run, as with 128
operating points), and the run took 83, 63 and 102 CPU seconds at tt, ss
and ff against 80, 66 and 114 with operating points. The bench keeps the
operating points.

7. Scan slicer kickback
=======================

Every evaluation of the scan slicer pulls its tail node down by about 1 V,
and the gate capacitance of its threshold pair carries part of that step
onto vth_p and vth_n. At ss and code 127 vth_p fell by up to 11.6 mV and
vth_n by 7.2 mV during each evaluation, both came back at reset, and their
difference swung by 4.6 mV peak to peak within each clock. The two gates
sit about 0.8 V apart at the ends of the code range, so their capacitances
differ and part of the common-mode kick appears between them. At code 64
the difference moved by 0.4 mV at most.

The ladder holds the mean of vth_p - vth_n over a clock period at its
static level, so the level that one clock leaves for the next is the
charge of an evaluation times its share of the period, divided by the
node capacitance. After the scan slicer starts, this level builds up with
the ladder's time constant (about four clocks at ss) and then stays put.
It grows with the code's distance from 64 (at ss 0.02, 1.0 and 2.0 mV at
codes 64, 96 and 127 after 50 ns, and 2.1 mV at code 0 after 200 ns). Runs
of eight high and eight low decisions and alternating decisions left levels
within 0.02 mV of each other, so the level does not depend on the last
decisions. The design review's figure of about 4 mV is close to the swing
within a clock, not to the level at the next edge. The threshold search of
the dac bench takes one decision from rest and never sees this level, so it
is an error of the scan threshold of up to 0.22 LSB at ff while the scan
runs, largest where the amplitude scan reaches for the eye's levels.

The level falls with the node capacitance alone, while the ladder's
impedance only sets the settling. Larger capacitors by themselves could not
halve the level, because the full-span step at ss then settled in 41.7 ns
against the 40 ns row (20 um MIMs). The fix therefore combines both. The
output MIMs grow from 14 to 19.5 um a side (0.4 to 0.76 pF), every tail,
cascode and switch is a quarter wider, and ladder_l is refitted from 13.35
to 10.235 um with the resistor heads, so the ladder's impedance falls by
about a fifth at the same I x R. The DAC's supply current rises from 292 to
372 uA at tt, about 0.09 pJ/bit. The lane bench's mission energy at tt was
8.743 pJ/bit before (commit 26ed4b6) and 8.861 pJ/bit after (commit
12d42cf, with the trims that the logic found through the slicer bench of
the branch wip/slicer at 8b63a1b, run in place of this tree's), and 10.388
pJ/bit at ff, where the stretch row of 10 pJ/bit was already missed. The
refit also brought vmid closer to the CTLE's common mode at ss and ff.

The dac bench's row dac_kick_next runs the scan slicer alone for 24
decisions at codes 0 and 127, 60 mV either side of its flip point (eight
high, eight low, eight alternating), and reads vth_p - vth_n less its
static level 50 ps ahead of every later scan clock edge. The edge's own
feedthrough and the evaluation's kick come after that instant with every
decision, and the threshold search already sees them. The 24 decisions
reach about 96 % of the level of a 200 ns run. The data slicers stay in
reset, because started together with the scan slicer they kick vmid by
9 mV, which recovers over about 100 ns, a start-up that the lane never
sees, and a 200 ns run at ss with them running ended within 0.02 mV of one
without. The row's limit of 2 mV is a trim step of the specification,
taken at the threshold pair, whose gain to the slicer input is about 0.53.
The row dac_kick_pattern counts decisions that did not follow the pattern.

The figures before and after are listed in the following table. They come
from ``signoff sim signoff/lane.toml dac --corner CORNER`` at commit 083b376
(before) and 93fd35c (after), on the schematic DAC with the extracted
slicer. The waveforms above come from scratch copies of the dac bench's ss
deck at commit 26ed4b6, which are not kept.

==============================  ===================  ===================  ===================
Figure (dac bench)              tt, before / after   ss, before / after   ff, before / after
==============================  ===================  ===================  ===================
Kickback at the next edge, mV   2.62 / 1.41          2.01 / 1.07          3.30 / 1.79
Settling after a step, ns       16.4 / 23.9          21.5 / 31.2          12.3 / 17.9
vmid error, mV                  +0.2 / +0.2          +11.0 / +4.9         -11.2 / -3.5
Reach at the slicer input, mV   454 / 459            424 / 426            495 / 503
DAC supply current, uA          292 / 372            232 / 299            371 / 467
==============================  ===================  ===================  ===================
