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
launched one cycle before the load edge. Both gates see the same clock and
similar loads, so the shift-to-hold path keeps its hold margin. The control
flops of each domain run from a clkbuf_2 on the same pin.

The table below gives the clocks of each stream. T is the 1.25 ns period of
the 800 MHz clocks, x is the scan offset in codes of 19.53 ps, and times are
counted in the word frame, from the ck_d edge at which the divider enters
state 00.

=======  =============  ===============  ==========================
Stream   Slicer clock   Retiming         Hold load edge
=======  =============  ===============  ==========================
d0       ck_d           ckb_e            4.75 T
e0       ck_e           ck_d             5.00 T
d1       ckb_d          ck_e             5.25 T
e1       ckb_e          ckb_d            5.50 T
s        ck_s           ckb_sq, delayed  4.75 T + x
=======  =============  ===============  ==========================

clk200 is ck_d divided by 4 in a two-bit Johnson counter (00, 10, 11, 01).
Every state lies on the cycle, so the divider needs no reset and starts in any
state. A decode of state 10 is registered into two pulses (pulse0, pulse1),
one ck_d cycle apart, and the data and edge enables are derived from them.

2. Data and edge load timing
----------------------------

Every crossing between clock domains in the enable path spans three quarters
of a period or a full period, never a quarter or a half. The enables are
built as follows:

* en_e0 is pulse1 registered on ck_d.
* en_d0 is pulse1 registered on ckb_e, and en_e1 is en_d0 registered on ckb_d.
* en_d1 is pulse0 passed through ckb_e, ckb_d and ck_e.

The capture registers clock on the rising edge of the inverted clk200, which
is the ck_d edge 7 T into the frame. The data and edge hold registers
therefore change between 2.25 T and 1.5 T before the capture.

3. Scan load
------------

The scan hold register loads on ckb_sq, whose phase moves with the scan
offset, so its enable crosses from the ck_d domain at an interval that
depends on x. The enable is launched on ck_d or on ckb_d, half a period
apart, and must reach the clock gate inside a window of one period less the
spread of its own delay and the gate's setup and hold. Three measures keep
that window wider than the half period between launches at every corner:

* The launch flops (scan_a on ck_d, scan_b on ckb_d) are clocked on the pins
  themselves and drive the gate directly, with no logic in between.
* The scan gates see ckb_sq through a clkdlybuf4s25_1, whose delay follows
  the flop's clock-to-Q over the corners (212 ps against 209 ps at tt, 280 ps
  against 296 ps at ss, 168 ps against 158 ps at ff, the flop taken as the
  mean of rise and fall in a single-cell run). The scan retiming edge moves
  by the same delay.
* Each launch has its own hold register (a and b). sel2 picks one through a
  mux2 ahead of the capture flops, where the path has more than a period of
  slack.

sel1 and sel0 select the divider state that starts the enable. The state is
compared with the divider one gate ahead of a pair of flops (match_a,
match_b), so no decode sits in a timed path. sel2 is registered on the
capture clock before it reaches the mux. When sel changes on a rising edge of
clk200, as the logic drives it, the word in flight is captured from its own
branch and the next word already comes from the new one, so no word is lost.

The logic must set sel from the scan offset (scan code minus CDR code) as
shown in the following table.

==============  ====  ====  ====  =================  ===========
Scan offset     sel2  sel1  sel0  Enable launch      Branch
==============  ====  ====  ====  =================  ===========
0 to 12         0     0     0     ck_d at 4.0 T      a
13 to 43        1     0     0     ckb_d at 4.5 T     b
44 to 63        0     0     1     ck_d at 5.0 T      a
==============  ====  ====  ====  =================  ===========

The lane uses offset 0 (sel = 000). With this rule the scan bit j of a word
comes from the same ck_d cycle as the d0 bit j, sampled x later.

Each setting works over a range wider than its own rows, so the boundaries
were placed near the middle of the overlap of neighbouring settings, from the
gate margins that the bench measures at each offset. The tightest gate
margins fall on the boundaries: hold of the ck_d launch at offset 12 to 13 at
ff, and setup of the later launch just past each boundary at ss.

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
600 ohm, the clocks come through 50 ohm and a clkbuf_4 each, and every word
bit drives a dfxtp_1 D pin and 10 fF. The scan code ramps one code a cycle
through all 64 offsets, and sel follows the rule from three flops clocked on
clk200. The code waits half a code short of each boundary until the new
setting has taken effect, so every offset runs on its own row of the rule.

Setup and hold times of dfxtp_1 D and dlclkp_1 GATE are taken from the kit
Liberty at the nearest corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) at
0.1 ns clock and 0.15 ns data transition, the larger of the rise and fall
values. Each margin is the interval from a data-pin crossing to the clock
edge, less that setup or hold time. A crossing that falls inside a negative
hold time before an edge is counted as hold of that edge. The scan hold
registers and their gates count only while their branch is selected, and skip
5 ns after a sel change. Note that the ss Liberty is characterised at 1.60 V,
below the 1.71 V of the ss corner, so the ss margins are pessimistic.

The results are listed in the following table.

==============================  =========  =========  =========
Figure                          tt         ss         ff
==============================  =========  =========  =========
setup_margin_ps                 692.8      508.8      766.3
hold_margin_ps                  162.2      141.7      169.6
retime_setup_margin_ps          692.8      508.8      766.3
retime_hold_margin_ps           162.2      141.7      169.6
shift_setup_margin_ps           833.9      579.7      938.1
shift_hold_margin_ps            253.6      384.3      177.0
capture_setup_margin_ps         1323.3     1121.8     1407.8
capture_hold_margin_ps          440.2      645.7      322.8
control_setup_margin_ps         527.6      277.9      625.3
control_hold_margin_ps          249.8      377.1      175.6
gate_setup_margin_ps            390.0      211.1      447.3
gate_hold_margin_ps             180.8      276.3      137.4
word_errors                     0          0          0
scan_offset_errors              0          0          0
scan_samples_min                1          1          1
word_delay_min_ps               201.8      298.1      149.7
word_delay_max_ps               261.2      367.6      204.2
current_ma                      1.18       1.10       1.26
CPU time (min)                  19.0       19.1       24.0
==============================  =========  =========  =========

setup_margin_ps and hold_margin_ps are the worst of the retiming, shift and
capture flops. The worst hold is at the scan retiming flop, whose clock comes
through the tracking delay, and the worst setup at a data retiming flop. The
worst gate margins are at the rule boundaries (offsets 13 and 45).

word_errors counts the d0, d1, e0 and e1 bits that differ from the slicer
inputs after a latency search (69 bits a stream). In every stream sample j is
taken in the ck_d cycle that starts 10 - j cycles before the cycle in which
the logic reads the word on the rising edge of clk200. scan_offset_errors
counts the offsets whose scan samples miss the pattern or that got no sample.

The bench also writes deser_scan.txt in the run folder, with one row for each
offset: offset, sel2, sel1, sel0 (from the rule), samples, wrong samples,
and the worst gate setup and hold margin in ps of the crossings at that code
(a dash where none fell).

6. Open items
-------------

The gate margins of the ckb_d launch at offsets 13 to 16 and of the later
ck_d launch at offset 44 are not measured, because their crossings fall in
the 5 ns skipped after each sel change. A straight-line extension of the
measured offsets puts them at about 170 ps and 190 ps of setup at ss, below
the measured worst of 211 ps.

The gate margins use the ss Liberty at 1.60 V. A characterisation of
dlclkp_1 at the ss corner itself would give the true ss gate margins, which
are expected to be larger.

A run takes 19 to 24 CPU minutes. About five minutes of it is ngspice's
subcircuit and parameter expansion, which grows with the square of the
device count (27 s for 1200 kit transistors, 114 s for 2400, 284 s for this
deck of about 3200). The rest is the transient of 120 ns, of which 80 ns is
the sweep itself at one code a cycle.
