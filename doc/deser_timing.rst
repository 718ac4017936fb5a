.. ============================================================================
.. deser_timing.rst            Deserialiser clocking and word timing
.. ============================================================================

Deserialiser timing
===================

1. Clocking
-----------

Every slicer output is retimed by the clock phase three quarters of a period
after its own, then shifted 1:4 on that retiming clock. The retiming and shift
flops run from a clock gate (dlclkp_1) with its GATE tied high, and the four
hold flops of the stream run from a second, identical gate whose enable is
launched one cycle before the load edge. Both gates see the same input pin and
similar loads, so the shift-to-hold path keeps its hold margin. The control
flops of each domain run from a clkbuf_2 on the same pin.

The table below gives the clocks of each stream. T is the 1.25 ns period of
the 800 MHz clocks and x is the scan offset (offset x 19.53 ps).

=======  =============  ==========  ===============================
Stream   Slicer clock   Retiming    Hold load edge (word frame)
=======  =============  ==========  ===============================
d0       ck_d           ckb_e       4.75 T
e0       ck_e           ck_d        5.00 T
d1       ckb_d          ck_e        5.25 T
e1       ckb_e          ckb_d       5.50 T
s        ck_s           ckb_sq      4.75 T + x
=======  =============  ==========  ===============================

clk200 is ck_d divided by 4 in a two-bit Johnson counter (00, 10, 11, 01).
Every state lies on the cycle, so the divider needs no reset and starts in any
state. A decode of state 10 is registered into a train of four pulses
(pulse0 to pulse3), one ck_d cycle apart, and every load enable is derived
from that train.

2. Load timing
--------------

Every crossing between clock domains in the enable path spans three quarters
of a period or a full period, never a quarter or a half. The enables are
built as follows:

* en_e0 is pulse1 registered on ck_d.
* en_d0 is pulse1 registered on ckb_e, and en_e1 is en_d0 registered on ckb_d.
* en_d1 is pulse0 passed through ckb_e, ckb_d and ck_e.

The capture registers clock on the rising edge of the inverted clk200, which
is the ck_d edge 7 T into the word frame. The data and edge hold registers
therefore change between 2.25 T and 1.5 T before the capture, and 2.5 T or
more after it.

3. Scan load select
-------------------

The scan hold register loads on ckb_sq, whose phase moves with the scan
offset. Its enable is launched from the ck_d pulse train, either on ck_d
(sel2 low) or on ckb_d through one ckb_e flop (sel2 high), and sel1 and sel0
pick which pulse is used. The ckb_d branch adds 1.5 T to the ck_d branch. The
selected launch places the ckb_sq load edge between 0.55 T and 1.05 T after
the launch edge at every offset, and the load stays between 2.25 T and 1.27 T
ahead of the capture.

The logic must set sel from the scan offset (scan code minus CDR code) as
shown in the following table.

==============  ====  ====  ====  ==========================
Scan offset     sel2  sel1  sel0  Enable launch (word frame)
==============  ====  ====  ====  ==========================
0 to 18         0     0     0     ck_d at 4.0 T
19 to 50        1     1     1     ckb_d at 4.5 T
51 to 63        0     0     1     ck_d at 5.0 T
==============  ====  ====  ====  ==========================

The lane uses offset 0 (sel = 000). With this rule the scan bit j of a word
comes from the same ck_d cycle as the d0 bit j, sampled x later.

4. Word format and timing
-------------------------

word[4k+j] is stream k (0 = d0, 1 = d1, 2 = e0, 3 = e1, 4 = s) and sample j,
where j = 0 is the oldest sample of that stream in the word. In time order the
serial bits of one word are d0[0], e0[0], d1[0], e1[0], d0[1] and so on. The
word is launched on the falling edge of clk200 and is read by the logic on the
next rising edge, so it has half a period of the 5 ns word clock on either
side of that edge. clk200 leaves through a clkbuf_8.

5. Measured figures
-------------------

The figures below come from benches/deser.sp, run as
``signoff sim signoff/lane.toml deser --corner CORNER``. Five StrongARM
slicers are driven with PRBS7 at +-20 mV and +-300 mV differential through
600 ohm, and the scan code ramps one code per cycle through all 64 offsets
with sel following the rule. Setup and hold of dfxtp_1 D and dlclkp_1 GATE are
taken from the kit Liberty at the nearest corner (tt_025C_1v80,
ss_100C_1v60, ff_n40C_1v95) at 0.1 ns clock and 0.15 ns data transition.
Margins count every data-pin crossing, except for 6 ns after each sel change.

The table below lists the results at tt from a 60 ns run of the same deck,
which covers scan offsets 2 to 17 only. The full sweep of 145 ns takes about
20 CPU minutes at tt. The ss and ff corners have not been run.

================================  ========  =================================
Figure                            tt        Note
================================  ========  =================================
setup_margin_ps                   -127.8    scan retime flop, see section 6
hold_margin_ps                    46.8      scan retime flop, see section 6
capture_setup_margin_ps           1989.5
capture_hold_margin_ps            1946.3
control_setup_margin_ps           507.1
control_hold_margin_ps            251.9
gate_setup_margin_ps              -19.0     en_s, scan load select
gate_hold_margin_ps               384.2
word_errors                       0         d0, d1, e0, e1 at 10 cycles
word_delay_min_ps                 225.5
word_delay_max_ps                 293.5
current_ma                        1.07
================================  ========  =================================

6. Open items
-------------

The worst retime margins are reported at the scan retime flop, with its data
crossing within 16 ps of a run_s edge. A direct listing of the first 12 ns
shows the scan decisions 260 ps to 340 ps after ck_s and 770 ps ahead of the
retime edge, so the figure is not yet understood and must be traced before
the rule thresholds are trimmed. The scan gate setup margin of -19 ps shows
that the offsets at which sel changes (19 and 51) need checking at ss and ff.

The scan enable reaches the ckb_sq gate about 0.81 ns after its ck_d or ckb_d
launch edge at tt (clkbuf_2, dfxtp_1 and mux2_1). With launch phases half a
period apart, the load edge must fall inside a window of at least T/2 after
that delay at every corner. The delay spread between ss and ff leaves less
than that once the kit setup time at ss is included, so one rule cannot give
positive gate margins at both corners. Launching the scan enable from flops
clocked directly on the pins, without the mux2_1, or adding the ck_e and ckb_e
launch phases, would close this.
