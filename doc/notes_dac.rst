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
