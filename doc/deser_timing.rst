.. ============================================================================
.. deser_timing.rst            Deserialiser clocking and word timing
.. ============================================================================

Deserialiser timing
===================

1. Design
---------

Every slicer output is retimed by the clock phase three quarters of a period
after its own and shifted 1:4 on that retiming clock. Once a word, a clock
gate passes one high half period of the retiming clock to the stream's hold
register, a latch that closes on the falling gated clock. The hold
registers drive word[19:0] directly. clk200 is ck_d divided by four, and the
logic captures word on its rising edge.

The circuit is written in kit transistors, with junction areas on every
device. It contains the cells listed in the following table.

==============  =====  =========  ===========================================
Cell            Count  Devices    Use
==============  =====  =========  ===========================================
deser_tspc      16     9          retime and shift of d0, d1, e0, e1
deser_delay     12     2          shift stage inputs of d0, d1, e0, e1
deser_tspcs     7      11         load enables, fast TSPC, static output
deser_flop      6      16         scan retime and shift, divider
deser_latch     20     8          hold registers
deser_gate      5      8          clock gates
deser_clkbuf    5      4          local clock pair of each domain
others                 34         decodes, scan select, scan gate clock, clk200
Total                  595
==============  =====  =========  ===========================================

The TSPC flop is used only on ck_d, ckb_d, ck_e and ckb_e, which never stop,
so its dynamic nodes are rewritten every 1.25 ns. Its output stage is
minimum length, and the hold latches read it directly. Each shift stage
takes its input through a long-channel delay inverter, which holds the
input after the clock edge long enough for the shift hold at ff, so every
TSPC stream is held inverted and read from the latch's inverted output.
The scan stream uses static
transmission-gate flops, because ckb_sq rests low while scan_en is low.
Every hold register is a static latch, so word holds for as long as the
clocks stop.

The clock gate is a latch that is open while the port clock is low,
followed by a NAND with the port clock itself. A falling clock blocks the
NAND at the instant it opens the latch, so a new enable cannot reach the
gated clock. The latch closes on the port clock, one buffer delay before
the flops of the same domain launch the next enable. The scan gate is the
exception (section 3).

2. Clocks and loads
-------------------

T is the 1.25 ns period of the 800 MHz clocks, and x is the scan offset in
codes of 19.53 ps. Times are counted in the word frame from the ck_d edge at
which the divider enters state 11. The clocks of each stream are given in
the following table.

=======  =============  =========  ===============  ==================
Stream   Slicer clock   Retiming   Enable launch    Hold load edge
=======  =============  =========  ===============  ==================
d0       ck_d           ckb_e      ckb_e, -0.25 T   ckb_e, 0.75 T
e0       ck_e           ck_d       ck_d, 0 T        ck_d, 1.00 T
d1       ckb_d          ck_e       ck_e, 0.25 T     ck_e, 1.25 T
e1       ckb_e          ckb_d      ckb_d, 0.50 T    ckb_d, 1.50 T
s        ck_s           ckb_sq     set by scan_sel  ckb_sq, 0.75 T + x
=======  =============  =========  ===============  ==================

The divider is a two-bit Johnson counter on ck_d with the states 11, 01, 00
and 10. Every state lies on the cycle, so it needs no reset, and one bit
changes at each edge, so its two-input decodes cannot glitch. Every crossing
between domains in the enable path spans three quarters of a period or a
whole one. The enables are built as follows:

* en_e0 is the decode of state 10 registered on ck_d.
* en_d0 is the same decode registered on ckb_e, and en_e1 is en_d0
  registered on ckb_d.
* en_d1 is the decode of state 00 passed through ckb_e, ckb_d and ck_e.
* en_late is the decode of state 11 registered on ck_d, one cycle after
  en_e0.

The hold latch is open for the half period after its load edge and closes
when the shift register is half a period from either of its changes. It
then holds samples 0 (age 3, word[4k + 3]) back to -3 (age 0, word[4k]) of
the frame, where sample n of every stream is taken in the ck_d cycle that
starts at n T. In time order the bits of one word are d0[0], e0[0], d1[0],
e1[0], d0[1] and so on.

3. Scan load
------------

The scan hold register loads on ckb_sq, whose phase moves with the scan
offset, so its enable crosses from the ck_d domain by an interval that
depends on x. scan_sel picks one of three enables that are launched half a
period apart, so that the enable reaches the scan gate well inside its
window at every offset. sel2 takes en_e1 (ckb_d). Otherwise sel0 takes
en_late (ck_d, one cycle later) or en_e0 (ck_d). The selects pass through
transmission gates, and sel1 has no load.

An enable reaches the scan gate through a clock buffer, a TSPC flop with an
output inverter and the select, and that delay grows from ff to ss. The
scan gate therefore closes on ckr_s, two minimum inverters after the
domain's ckp_s, so that its clock path grows with the corner as well, and
its latch nfet is driven from a further stage so that it opens only after
the NAND is blocked. The logic must set sel from the scan offset (scan code
minus CDR code) as shown in the following table.

==============  ====  ====  ====  ====================
Scan offset     sel2  sel1  sel0  Enable launch
==============  ====  ====  ====  ====================
0 to 12         0     0     0     en_e0, ck_d at 0 T
13 to 43        1     0     0     en_e1, ckb_d at 0.5 T
44 to 63        0     0     1     en_late, ck_d at 1 T
==============  ====  ====  ====  ====================

With this rule the scan bit j of a word comes from the same ck_d cycle as
the d0 bit j, sampled x later. The lane uses offset 0 (sel = 000).

A change of scan_sel takes effect at the next scan load. The scan bits of
the first two words read after a change of scan offset or of scan_sel must
be discarded, because the phase move and the new load cycle fall inside
them.

4. Word timing
--------------

word[4k + j] is stream k (0 = d0, 1 = d1, 2 = e0, 3 = e1, 4 = s) and age j,
where j = 0 is the oldest sample. clk200 rises one buffer and one flop delay
after the ck_d edge at 3 T of the frame, and word changes between about
1.75 T and 2.75 T after that edge. The interval from the rising clk200 to
each change of word is measured by the bench and given in section 5. The
logic must use it as the input delay of word against clk200.

5. Measured figures
-------------------

5.1 Bench
~~~~~~~~~

benches/deser.sp is run as ``signoff sim signoff/lane.toml deser --corner
CORNER``, and benches/deser_check.py reads its waveforms. The front end
(cells/rx_front.sp) gives the common mode of the slicer inputs from an
operating point at the corner. Five StrongARM slicers at trim code zero are
then driven at that common mode with PRBS7 bits of +-20 mV or +-300 mV
through 600 ohm. The clocks have 60 ps edges through 100 ohm, every word bit
carries 7 fF and clk200 carries 40 fF. The scan offset is 0 for 15 ns, then
12, 13, 43 and 44 for 12.5 ns each, and scan_sel follows the rule from the
instant of each move.

Each margin is taken from every data crossing at the pin of a storage cell
against the edge train of its own clock, less the cell's setup or hold
time. A crossing belongs to the hold of the last edge at least one hold
time before it and to the setup of the next edge, so a violation shows as a
negative setup margin. The edges are the rising ckp of a domain for the
flops, the falling gated clock for the hold latches and the rising clock
pin of each clock gate (the port clock, or ckr_s for the scan gate). The
TSPC shift stages are checked at their inputs behind the delay inverters.
Scan-domain crossings within 6 ns after a move or sel change are skipped.

word_errors counts the d0, d1, e0 and e1 word bits that differ from the
slicer inputs read at each slicer's own clock edge, after a latency search
for each stream. scan_errors counts the scan bits that differ from the scan
slicer's input, in every word whose samples all follow the last move by
1.5 ns and whose load comes before the next one. scan_bits is the number of
scan bits so checked.

The setup and hold times come from benches/deser_cells.sp, which bisects
the data edge against the clock edge of each cell in its own deck
(``python3 benches/deser_sweep.py --cells tt ss ff`` runs it at the three
corners). Setup is met when the output has crossed half the supply within
1.1 times its clock-to-output delay (100 ps after the edge for the latch).
Hold is met when the output stays within 30 % of its rail for 550 ps. The
TSPC under test drives its delay inverter, the next TSPC and a hold latch.
The enable flops' TSPC core is given the times of deser_tspc. The times
used are listed in the following table (ps, worse of rising and falling
data, schematic, from runs of the deck through signoff sim at each
corner).

=======  =========  =========  =========  =========  =========  =========
Cell     tt setup   tt hold    ss setup   ss hold    ff setup   ff hold
=======  =========  =========  =========  =========  =========  =========
tspc     94.1       21.1       109.8      27.0       82.4       17.2
flop     180.1      -88.3      219.1      -109.8     148.8      -74.6
latch    109.8      -66.8      137.1      -84.4      90.2       -55.1
gate     76.6       -16.0      90.2       -18.0      66.8       -16.0
=======  =========  =========  =========  =========  =========  =========

5.2 Results
~~~~~~~~~~~

The results at each corner are listed in the following table. All figures
are from the schematic, in runs of the bench as committed with
benches/deser_check.py (``signoff sim signoff/lane.toml deser --corner
CORNER``). CPU time is the user time of the whole run.

===========================  =========  =========  =========
Figure                       tt         ss         ff
===========================  =========  =========  =========
common_mode_v                1.213      1.158      1.269
word_errors                  0          0          0
scan_errors                  0          0          0
scan_bits                    24         24         24
setup_margin_ps              290.4      209.4      347.5
hold_margin_ps               124.5      135.9      115.4
retime_setup_ps              635.1      549.4      696.0
retime_hold_ps               346.9      361.0      337.5
shift_setup_ps               741.1      565.8      862.8
shift_hold_ps                154.3      210.9      119.0
hold_setup_ps                362.5      255.0      431.8
hold_hold_ps                 477.8      459.4      497.6
gate_setup_ps                290.4      209.4      347.5
gate_hold_ps                 124.5      135.9      115.4
control_setup_ps             480.5      345.0      571.5
control_hold_ps              155.2      217.8      117.4
word_launch_min_ps           1952.4     1897.8     1988.5
word_launch_max_ps           3086.2     3123.8     3072.2
supply_ma                    0.816      0.787      0.843
transistors                  595        595        595
CPU time (min)               4.9        3.9        4.5
===========================  =========  =========  =========

Every deser row is met at the three corners. The worst setup and hold
margins at every corner are the scan gate's, set by the offsets next to a
scan_sel boundary. Its setup and hold margins add up to about 345 to 465 ps
across the corners, so a change to the delay of ckr_s trades hold at ff
against setup at ss.

6. Scan sweep
-------------

``make deser-sweep`` (``python3 benches/deser_sweep.py tt ss ff``) runs
the same bench with the scan code ramped one code every two periods
through all 64 offsets, stopping half a code short of each scan_sel
boundary while sel changes. Its results go to build/deser_sweep/CORNER/
(deser_scan.txt has one row for each offset: samples, wrong samples and
the worst scan gate setup and hold margin at that code).

Each scan sample is checked against the scan slicer's input at the ck_s
edge nearest to the d0 edge plus the commanded offset. The first sweep
paired a sample with the first ck_s edge after the d0 edge less an eighth
of a period, which hands the samples of offsets above about 56 to the next
bit. That rule gave one wrong sample at each of offsets 61, 62 and 63 at
every corner, and the same waveforms at ff gave none with the nearest-edge
rule.

The sweep was run on the present circuit at the three corners in three
clones of commit 662f158, one corner each, on the schematic. Its figures
are given in the following table.

======  ===========  ======  ======  ===============  ==============  ===========
Corner  Scan bits    Wrong   Unseen  Setup margin     Hold margin     CPU
======  ===========  ======  ======  ===============  ==============  ===========
tt      160          0       0       283.8 ps         128.2 ps        8.3 min
ss      160          0       0       203.9 ps         138.5 ps        7.6 min
ff      156          0       1       340.4 ps         112.1 ps        8.9 min
======  ===========  ======  ======  ===============  ==============  ===========

No word bit was wrong at any corner. At ff offset 11 got no checked sample,
because its only samples fell in the word that straddles the sel change at
12.45 and is skipped. Its gate margins were measured (1013.7 ps of setup,
192.3 ps of hold). The deser bench in CI checks the offsets next to the
two scan_sel boundaries at each corner.

7. Make target
--------------

``make deser-sweep`` runs the sweep at the corners in CORNERS (tt, ss and
ff unless set), one after the other.
