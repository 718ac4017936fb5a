.. ============================================================================
.. notes_deser.rst             Deserialiser design notes for failures.rst
.. ============================================================================

Deserialiser notes
==================

1. TSPC shift hold
   The first TSPC flop had a clock-to-output delay of 62 ps at tt, so a
   shift stage would have kept about 25 ps of hold margin after the TSPC's
   own hold time. The output stage was then given long channels (nfets
   0.42/0.7, pfet 0.84/0.4), which gave 122 ps at ff and 312 ps at ss
   (single-cell run). Note 5 shows why that was dropped.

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
   settled about 450 ps after its edge at ss, and the hold latch, which
   closes half a period after that edge, kept 3.8 ps of setup in the deser
   bench at ss, with 29 wrong word bits. At tt the same stage fell in about
   100 ps in the bench, leaving 63.8 ps of shift hold. One output stage
   could not serve both. The TSPC output stage is now minimum length, the
   hold latches read it directly, and each shift stage takes its input
   through a long-channel delay inverter. With a 0.5 um nfet in it the deser
   bench had no wrong word bit at ss and ff, but only 100.5 ps of shift hold
   at ff, so the nfet is now 0.42/0.8 (pfet 0.84/0.5). With this and note 7
   the bench at ss had 255 ps of hold latch setup and 210.9 ps of shift
   hold, and at ff 119 ps of shift hold.

6. Scan enable late in its window
   The first bench run at tt had 4 wrong scan bits at offsets 13 and 44 and
   -5 ps of setup at the scan gate. The enable reached the gate 491 ps after
   its launch edge (122 ps clock buffer, 290 ps long-channel TSPC and
   inverter, 78 ps select), which put the window 0.3 ns off centre. The
   enable flops got a fast TSPC core, and the scan gate closes on its
   domain's buffered clock. The next run had no scan error and 166 ps of
   gate setup at tt.

7. Scan gate setup at ss
   With the fix of note 5, the deser bench at ss had 3 wrong scan bits at
   offset 44 and 53.7 ps of setup at the scan gate, against 256 ps at ff.
   The enable passes a clock buffer, a TSPC flop, an inverter and two
   transmission gates, while the gate's clock passed only the clock buffer,
   so the enable moved late in the window at ss. The scan gate now closes
   on ckr_s, two inverters after ckp_s, whose delay grows with the corner
   as the enable path does. With two minimum inverters the next runs had
   no wrong scan bit and 223.3 ps of gate setup at ss, but only 103.8 ps of
   gate hold at ff. The second inverter is now 1.5 times minimum, which
   gave 209.4 ps of setup at ss and 115.4 ps of hold at ff.
