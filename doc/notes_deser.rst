.. ============================================================================
.. notes_deser.rst             Deserialiser design notes for failures.rst
.. ============================================================================

Deserialiser notes
==================

1. TSPC shift hold
   The first TSPC flop had a clock-to-output delay of 62 ps at tt, so a
   shift stage would have kept about 25 ps of hold margin after the TSPC's
   own hold time. The output stage now has long channels (nfets 0.42/0.7,
   pfet 0.84/0.4), which gives 122 ps at ff and 312 ps at ss (single-cell
   run) and also makes the dip of a high output at each edge shallower.

2. Newton iterations with the slicers loading the flops
   With the five slicers driving the deserialiser, the transient took 21
   Newton iterations a time point, against 4 with either block alone, and a
   6 ns run cost 4 CPU minutes. A symmetric start of the SR latches was not
   the cause. A 1 Tohm shunt from every node to ground
   (``.option rshunt=1e12``) brought it back to 4 iterations a point.

3. Operating point of the front end with the slicers
   The bench's operating point with the front end and today's slicers takes
   about 35,000 iterations when the slicers are not loaded. Loaded by the
   deserialiser it converges in about 160.

4. Hold registers as latches
   Flops clocked by the gated clock would race the shift register, whose
   clock comes through a buffer of the same two stages. The hold register is
   a latch that closes on the falling gated clock, half a period from any
   change of the shift register, so the race is gone.

5. Hold latch short of setup at ss
   With the long-channel TSPC output stage of note 1, the shift register
   settles about 450 ps after its edge at ss, and the hold latch, which
   closes half a period after that edge, kept 3.8 ps of setup in the deser
   bench at ss, with 29 wrong word bits. At tt the same stage falls in
   about 100 ps in the bench, leaving 63.8 ps of hold. Not fixed yet: the
   hold latch needs data that settles earlier than the next stage's hold
   needs it, so the two should come from different nodes or clock phases.

6. Scan enable late in its window
   The first bench run at tt had 4 wrong scan bits at offsets 13 and 44 and
   -5 ps of setup at the scan gate. The enable reached the gate 491 ps after
   its launch edge (122 ps clock buffer, 290 ps long-channel TSPC and
   inverter, 78 ps select), which put the window 0.3 ns off centre. The
   enable flops got a fast TSPC core, and the scan gate closes on its
   domain's buffered clock. The next run had no scan error and 166 ps of
   gate setup at tt.
