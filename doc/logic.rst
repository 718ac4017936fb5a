..  ==========================================================================
..  logic.rst                    Lane logic, registers and sequences
..  ==========================================================================

==========
Lane logic
==========

1. Design
=========

The lane logic (``sescan_logic``, SystemVerilog in ``rtl/``) captures the
lane's 20-bit word on clk200, forms the 16-bit data word and the Alexander
votes at 200 MHz, and runs everything else on clk100, which it divides from
clk200. The clk100 side holds the CDR loop filter and the interpolator
decoders, the offset calibration, the bring-up sequencer, the PRBS checker,
the scan counters and the register block. Every flop has an asynchronous
active-low reset that is released synchronously in its own domain, so every
output is known while rst_n is low and after it rises.

2. Ports
========

The ports of ``sescan_logic`` are listed in the following table. Slicer k is
d0, d1, e0, e1, s for k = 0 to 4.

================  =====  ======  ===========================================
Port              Width  Dir     Meaning
================  =====  ======  ===========================================
clk200            1      in      word clock of the lane, 200 MHz
rst_n             1      in      reset, active low, asynchronous
word              20     in      hold registers, word[4k + j], j = 0 oldest
reg_addr          6      in      register address, sampled on clk100
reg_wdata         16     in      write data
reg_we            1      in      write strobe, one clk100 cycle a write
reg_re            1      in      read strobe, one clk100 cycle a read
clk100            1      out     clk200 divided by two, low in reset
data_word         16     out     data bits, bit 0 oldest, d0 on even bits
data_valid        1      out     high from the first clk100 edge after reset
reg_rdata         16     out     read data, valid one clk100 after reg_re
pi_cdr_w          16     out     CDR interpolator thermometer word
pi_cdr_sgn_i      1      out     CDR interpolator I sign
pi_cdr_sgn_q      1      out     CDR interpolator Q sign
pi_scan_w         16     out     scan interpolator thermometer word
pi_scan_sgn_i     1      out     scan interpolator I sign
pi_scan_sgn_q     1      out     scan interpolator Q sign
trim_tp_n         35     out     trim enables, slicer k on bits 7k to 7k + 6
trim_tn_n         35     out     trim enables, slicer k on bits 7k to 7k + 6
dac_code          7      out     scan slicer threshold, 64 is zero
ctle_en           1      out     low during calibration
scan_en           1      out     scan pair and scan slicer clock on
scan_sel          3      out     scan hold register select, {sel2, sel1, sel0}
phase             3      out     sequencer phase (section 5)
cal_fail          1      out     calibration failed
locked            1      out     CDR lock
cdr_code          6      out     code behind pi_cdr_w
scan_code         6      out     code behind pi_scan_w
================  =====  ======  ===========================================

Every output except clk100 is a flop on clk100, and clk100 is a flop on
clk200. The last two ports are additions for the model and the benches. The
interpolator and trim words follow the decodes of the interface note:
quadrant and step are
divmod(code, 16), and a trim code c in -63 to 63 drives m = \|c\| on lines 0 to
3 in binary and on lines 4 to 6 as a thermometer of m[5:4], on tp for c > 0
and on tn for c < 0, all other lines high.

3. Word path and loop latency
=============================

The lane launches word on the falling edge of clk200 and the logic captures
it on the rising edge. In a 4-bit group the serial order is d0[j], e0[j],
d1[j], e1[j], so e0[j] lies between d0[j] and d1[j] and e1[j] between d1[j]
and d0[j + 1]. For each edge between two unequal data bits the vote is early
when the edge sample equals the earlier bit (the clock samples ahead of the
data, so the code must rise) and late when it equals the later bit. Each
4-bit group yields up to 8 votes, the last edge using the previous group's
d1[3] and e1[3].

The edge votes are formed from the word pins ahead of the capture flops,
which leaves two gates in the half period between the launch of word and the
capture. Two groups make one 16-bit word. The older group is copied from the
capture at every clk200 edge, and the pair register loads on the edge at
which clk100 falls, taking the copy made on the edge before, at which clk100
rose. The copy has no load enable, which keeps the 5 ns path of the net vote
short. The pair holds the 8 bits of each of the five
streams, the vote counts of each group and the net vote (early less late) of
each group. The next rising edge of clk100 reads the pair, which is stable
on both sides of that edge. The path from the pair register to the clk100
flops has 5 ns, not 10 ns, so on it the two net votes are only added and the
sum selects one of three interpolator words that were decoded a word clock
earlier (section 4). The clk200 logic takes the phase of clk100 from a
second divider flop, so the clk100 net drives clock pins only.

The latency from the capture of the last bit of a word to the change of the
interpolator words is 2 clk200 periods (10 ns, one word clock). The lane adds
at most about 7 ck_d periods (8.75 ns) from the last data sample of a word to its
capture (Deserialiser timing, section 5), so the total stays below the
20 ns allowed. The unit test measures 2 clk200 edges for the newer group and
3 for the older one.

4. CDR loop filter
==================

The phase is held in 16 bits: 6 bits of code, which wrap at 64, and 10
fractional bits. Every word clock with the loop enabled the phase moves by
the following terms:

* a proportional step of +0.5 code when early votes outnumber late ones,
  -0.5 code in the opposite case and nothing on a tie
* the frequency register, a signed 14-bit value in units of 2^-10 code a
  word

The frequency register adds early minus late votes every word, which is an
integral gain of 2^-10 code a word per vote. A frequency offset of 200 ppm
needs 0.1 code a word (about 105 units). The register stops moving outwards
once it passes 4 codes a word (4096 units) in either direction, so it never
wraps. The CDR code is the integer part of the phase.

The accumulator holds the next phase before its proportional step, that is
the present phase plus the frequency. The three codes that the next word
clock can bring (no step, half a code up, half a code down) therefore depend
on registers only. Both interpolator words of each of them are decoded a word
clock ahead, the scan word from the code plus the scan offset modulo 64, and
the votes select one at the edge. Both interpolators move on the same edge,
and the scan code follows the CDR code in the same word clock. The
frequency register integrates the votes one word later than the proportional
step uses them, and the accumulator adds the frequency of the word before.
At this integral gain the extra word of delay is negligible.

Writing CDR_CODE loads the accumulator with that code and no fraction and
clears the frequency register. The interpolators show the loaded code one
word clock after the write. LOOP_HOLD freezes the accumulator, the frequency
and the lock detector. A CDR_CODE write with HOLD (bit 15) set also sets
LOOP_HOLD on the same edge, so a parked code cannot be moved by a vote that
arrives between two writes. The frequency register is also cleared in the
idle and calibration phases, on every restart and while the last lock window
failed the edge test (section 5.2), and the word after a clear or a load is
not integrated, because its votes belong to the earlier phase.

5. Bring-up sequence
====================

After reset the sequencer starts on its own, as if START had been written.
The phases are given in the following table.

=====  =====  ==========================================  =============================
Code   Phase  Lane controls                               Exit
=====  =====  ==========================================  =============================
0      IDLE   as after reset                              to CAL after one word clock
1      CAL    ctle_en low, scan_en high, dac_code 64,     to LOCK when every slicer is
              loop held                                   trimmed
2      LOCK   loop on                                     to RUN when lock is declared
3      SCAN   loop on, scan_en high                       to RUN when SCAN_REQUEST is
                                                          cleared or a count times out
4      RUN    loop on, scan_en low                        to SCAN when SCAN_REQUEST is
                                                          set and no count has timed
                                                          out since it was set
5      FAIL   loop held                                   only by START
=====  =====  ==========================================  =============================

START restarts from CAL, or from LOCK when SKIP_CAL is set. CAL and LOCK
each have a time-out, set in units of 16 word clocks, and a value of 0 turns
it off. A time-out moves the sequencer to FAIL and records the phase in the
fail cause. The scan slicer needs its clock to be trimmed, so scan_en is high
during calibration as well as during a scan.

A host may stay in SCAN for as long as it likes. SCAN_TIMEOUT instead limits
each scan count (section 7). A count that times out sends the sequencer back
to RUN, with scan_en low and the loop tracking, and it stays in RUN until the
host clears SCAN_REQUEST. Setting SCAN_REQUEST again re-enters SCAN. The lane
never goes to FAIL from a scan, because FAIL holds the loop and the data would
drift away from a frozen code.

The scan pair and its buffers load their own bias line when scan_en rises,
and it settles with a time constant of about 11 ns at ss, so nothing is
counted until 8 word clocks after scan_en rises: 5 for 50 ns and 3 for a
sample to reach the counters through the lane and the gearbox.

5.1 Offset calibration
----------------------

The five slicers are searched in parallel. Each window first waits for the
settle time in CAL_CONFIG plus 4 word clocks, because a new trim code takes
about 3 word clocks to show in the counted words, and then counts the ones of
each slicer over 2^n words (8 bits a word, 256 bits at the default n = 5).
The first window runs at code 0. If a count is above one half the code steps
up, otherwise down, and it keeps that direction until the count reaches or
crosses one half. Of the last two codes the one whose count lies nearer to one
half is kept. A slicer that reaches +63 or -63 without a crossing ends the
search with cal_fail, and the lowest such slicer is reported in STATUS. The
slicers that did cross keep their chosen code in that case.

After a successful search three more windows count every slicer at the chosen
code less one, at the chosen code and at the chosen code plus one (held to
+-63), and the counts are kept in CAL_COUNT. The residual offset is bounded
from them by the trim step. With the defaults a search takes at most 67
windows of 42 word clocks, about 28 us, against the default time-out of
82 us.

5.2 Lock
--------

The lock detector judges windows of 2^n words (LOCK_CONFIG, default 256).
A window is good when it passes both of the following tests.

* Balance. \|early - late\| is at most (early + late) / 2^s (default s = 3,
  one eighth), and there is at least one vote a word on average, so a lane
  without transitions is never taken for locked.
* Edge agreement. An edge sample taken between two equal data bits must equal
  them, and the window may hold at most one disagreement for every 8 votes
  (early + late). The ratio is fixed in the RTL.

Lock is declared after two good windows in a row and dropped after two in a
row that fail either test. A window is judged two words after its end, and
the disagreements run one word behind the votes. The sequencer accepts lock
from the fourth word of LOCK, because the detector restarts with the phase,
and it stays in RUN when lock is lost. The last window's vote sums are
readable in LOCK_EARLY and LOCK_LATE. LOCK_STATUS.LOCK_NOISE is set while the last
judged window failed the edge test, and it keeps its value while the detector
is stopped, so after a LOCK time-out it tells an input without signal from a
loop that did not settle.

The edge test is needed because slicers that see only noise toggle at random
and their early and late votes balance, so the balance test alone passes
noise. On a locked lane an edge sample between two equal bits lies half a
bit from any crossing and almost never disagrees. On noise a disagreement is
about as likely as a vote, because each needs the edge sample to differ from
a neighbour, and this holds whatever offset the five slicers share. The
disagreements are counted against the votes and not against the equal pairs
for that reason: an offset common to all slicers makes most pairs of noise
equal and agreeing (one in 16 of them disagreed in the offset trial below).
Noise is refused while the calibrated slicers sit within about one noise
sigma of each other. A slicer left far from the others lets noise through,
as the planted trim fault shows (Logic bench, section 4).

While LOCK_NOISE is set, the frequency register is held at zero, and the
proportional path keeps running. On noise the slicers' residual offsets bias
the votes. In a run of signal_lost with outages of 128 windows and the edge
test without the hold (an uncommitted version of the bench and RTL), the
register reached its limit of 4 codes a word during each outage. When the
input returned, the loop went on spinning at that frequency, both tests still
passed, and a third of the checked bits were in error.

A loss of the input in RUN drops lock within 3 windows: the window that holds
the loss can still pass, the next two fail, and the verdict takes 2 words
more (772 words at the default window).

The figures of the lock cases on the logic bench are listed in the following
table. They come from ``tb/logic/run.sh`` on the hand-made lane of
``tests/cases/logic/lane.param`` (model, 1.5 mV rms slicer noise) at commit
ef01586, with the disagreements and votes counted by the bench from the lane's
words.

=============================  ==================  ===========  =================================
Case and input                 Disagreements per   per equal    Result
                               vote                pair
=============================  ==================  ===========  =================================
signal_lost, PRBS7 locked,     0 of 33,024         0            locked
16 windows
noise_only, CTLE off, trims    0.504 of 32,833     0.506        never locked, LOCK time-out after
as calibrated                                                   4,097 words, LOCK_NOISE set
noise_only, as above with      0.397 of 8,808      0.062        never locked, as above
all thresholds 2 steps up
signal_lost, input lost in     0.503 of 393,426    0.504        lock lost after 371 to 563 words,
RUN 4 times for 48 windows                                      regained after 510, no PRBS error
                                                                in 65,552 bits after
=============================  ==================  ===========  =================================

The same bench binary was also run on the parameter files that the model
bench fits to the block benches (``signoff sim signoff/lane.toml model`` at
tt and at ss at commit ef01586, schematic blocks with the extracted slicer,
1.95 and 2.11 mV rms of noise, trim steps of 0.83 and 0.76 mV). At both
corners the locked lane gave 0 disagreements in 33,026 votes. Noise gave
0.503 of the votes with the trims as calibrated, and 0.510 (tt) and 0.511
(ss) with the shared offset, which are 0.283 and 0.333 of the equal pairs.
noise_only and signal_lost passed, with the loss and regain times of the
table. On the same files ``sescan_model train`` locked after 7,505 ns with a
mean CDR code of 54.52 at tt and 47.33 at ss, the same figures as with the
logic of commit a9cb470, before the edge test.

6. PRBS checker
===============

The checker takes PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from
CONTROL, with bit n equal to bit n - 6 xor bit n - 7 (or n - 28 and n - 31)
in the order of data_word, bit 0 first. While hunting it predicts each bit
from the received ones, and after 4 words without an error and with a non-zero
history it switches to its own reference, so that one wrong bit counts
once. It loses sync after 4 words in a row with more than 4 wrong bits, and
on a change of polynomial. Errors and checked bits are counted only in sync,
in 32-bit saturating counters. Reading a low half latches its high half for
the next read. PRBS_CLEAR zeroes both counters.

7. Scan
=======

The host runs one count at a time in the SCAN phase. It writes SCAN_OFFSET,
SCAN_DAC and then SCAN_CONTROL with START, polls STATUS until SCAN_DONE is
set and SCAN_BUSY clear, and then reads SCAN_ERROR in the same STATUS word.
On START the offset and DAC code are applied to the lane, scan_sel follows
the offset on the same edge as pi_scan_w, and the counters wait for the
settle time in SCAN_CONTROL plus 4 word clocks before they count over 2^n
words. The default settle time of 4 word clocks covers a mid-scale step of
the DAC, which settles in about 31 ns at ss.

WINDOW, SETTLE and SCAN_TIMEOUT are latched at START, so a write during a
count applies to the next one. A settle below 4 word clocks runs as 4 and
sets SETTLE_FLOOR, because at 0 the first sample would come about 15 ns after
the DAC code changes, well inside the DAC's settling at ss.

Every count ends with SCAN_DONE set and SCAN_BUSY clear, and SCAN_STATUS says
whether it ran as written. SCAN_ERROR in STATUS is set when any bit of
SCAN_STATUS is set. The cases are listed in the following table. Each
accepted START clears SCAN_STATUS.

=================  =========================================================
Case               Behaviour
=================  =========================================================
count finishes     SCAN_DONE set, SCAN_STATUS 0 (or SETTLE_FLOOR)
count times out    counting stops, SCAN_DONE and TIMEOUT set, sequencer back
                   to RUN; SCAN_DONE stays set after SCAN is left
START outside      ignored, SCAN_DONE and START_OUTSIDE set at once, lane
SCAN               untouched
SCAN left          SCAN_DONE cleared, unless TIMEOUT or START_OUTSIDE is set;
                   a count in progress is dropped
=================  =========================================================

SCAN_TIMEOUT counts in units of 16 word clocks from START to the last word
of the count, and 0 turns it off. The default of 0xFFFF is far longer than
the longest count (about 4,130 word clocks), so a count times out only when
the host has set a shorter limit.

The scan_sel rule is given in the following table.

==============  ========
Scan offset     scan_sel
==============  ========
0 to 12         000
13 to 43        100
44 to 63        001
==============  ========

In a time scan (AMPLITUDE clear) each scan sample s[j] is taken the scan
offset in codes after d0[j], at the threshold in SCAN_DAC (zero at its
default of 64). For an offset below 32 the two data bits around it are d0[j] and
d1[j], and from 32 they are d1[j] and d0[j + 1]. SCAN_COUNT_A counts the
transitions between those two bits and SCAN_COUNT_B how many of them the scan
sample agrees with the later bit, which is the CDF of the edge position at
that offset. SCAN_CODE_START holds the CDR code when the count began, and
SCAN_EXCURSION_MIN and SCAN_EXCURSION_MAX the lowest and highest CDR code
visited during the count, as signed codes from the start code along the
unwrapped path. The seven SCAN_BIN registers count the words of the count by
the CDR code relative to the start code along the same path: -3 or less, -2,
-1, 0, +1, +2, and +3 or more. They add up to 2^n. A host converts each offset
to time from these registers and its own interpolator tables, and an outer
bin can be spread from 3 codes out to the excursion, which is exact for a
steady frequency offset.

An amplitude scan (AMPLITUDE set) runs at offset 0 whatever SCAN_OFFSET
holds, and compares s[j] with d0[j] at the threshold in SCAN_DAC. The host
steps SCAN_DAC from 64 towards each level. At SCAN_DAC = 64 the
disagreements are near zero when s[j] and d0[j] come from the same bit,
which checks the alignment of the scan samples. The counts are listed in the
following table.

==============  =======================  ================================
Register        Time scan                Amplitude scan
==============  =======================  ================================
SCAN_COUNT_A    transitions              data ones
SCAN_COUNT_B    transitions where s      data ones read as zero by s
                equals the later bit
SCAN_COUNT_C    0                        data zeros
SCAN_COUNT_D    0                        data zeros read as one by s
==============  =======================  ================================

A window holds at most 2^12 words (32768 bits), so no count can wrap. Outside
the SCAN phase the scan offset is 0 and dac_code is 64.

8. Registers
============

The register block runs on clk100. A write takes effect on the clk100 edge at
which reg_we is high. A read registers its address at the edge at which reg_re
is high and returns on reg_rdata after the next clk100 edge, where it holds
until the next read. An address above 0x36 reads 0 and sets ADDRESS_ERROR, on
the same edge as the read data for a read and on its own edge for a write.
Writes to read-only registers are ignored. The registers are listed in the
following table.

=========  ===================  ======  ======  ==================================
Address    Name                 Access  Reset   Contents
=========  ===================  ======  ======  ==================================
0x00       ID                   RO      0x5E5C  identification
0x01       CONTROL              RW      0x0000  control bits, below
0x02       STATUS               RO      --      status bits, below
0x03       CAL_TIMEOUT          RW      0x0200  CAL time-out, 16 word clocks
0x04       LOCK_TIMEOUT         RW      0x0100  LOCK time-out, 16 word clocks
0x05       SCAN_TIMEOUT         RW      0xFFFF  scan count time-out, 16 word
                                                clocks
0x06       CAL_CONFIG           RW      0x0045  [3:0] window, log2 words (max
                                                12), [7:4] settle, word clocks
0x07       LOCK_CONFIG          RW      0x0038  [3:0] window, log2 words (max
                                                12), [7:4] balance shift s
0x08       CDR_CODE             RW      0x0000  read [5:0] CDR code, [13:8] scan
                                                code, [15] LOOP_HOLD; a write
                                                loads [5:0] and sets LOOP_HOLD
                                                when [15] (HOLD) is set
0x09       CDR_FREQUENCY        RO      0x0000  loop frequency, signed, 2^-10
                                                code a word
0x0A       LOCK_EARLY           RO      0x0000  early votes, last lock window
0x0B       LOCK_LATE            RO      0x0000  late votes, last lock window
0x0C-0x10  TRIM_D0 to TRIM_S    RW      0x0000  [5:0] magnitude, [6] negative
0x11-0x1F  CAL_COUNT            RO      0x0000  0x11 + 3k: slicer k at code - 1,
                                                + 1 at code, + 2 at code + 1
0x20       PRBS_ERRORS_LOW      RO      0x0000  errors [15:0], latches [31:16]
0x21       PRBS_ERRORS_HIGH     RO      0x0000  errors [31:16] as latched
0x22       PRBS_BITS_LOW        RO      0x0000  checked bits [15:0], latches
                                                [31:16]
0x23       PRBS_BITS_HIGH       RO      0x0000  checked bits [31:16] as latched
0x24       SCAN_CONTROL         RW      0x0120  scan control bits, below
0x25       SCAN_OFFSET          RW      0x0000  [5:0] scan offset, codes
0x26       SCAN_DAC             RW      0x0040  [6:0] dac_code during a count
0x27-0x2A  SCAN_COUNT_A to _D   RO      0x0000  scan counts (section 7)
0x2B       SCAN_CODE_START      RO      0x0000  [5:0] CDR code at count start
0x2C       SCAN_EXCURSION_MIN   RO      0x0000  signed codes from start
0x2D       SCAN_EXCURSION_MAX   RO      0x0000  signed codes from start
0x2E       SCAN_STATUS          RO      0x0000  how the last count ran, below
0x2F-0x35  SCAN_BIN             RO      0x0000  [12:0] words of the last count
                                                at CDR code -3 or less (0x2F),
                                                -2 to +2, +3 or more (0x35)
                                                from its start code
0x36       LOCK_STATUS          RO      0x0000  [0] LOCK_NOISE, the last judged
                                                lock window failed the edge test
                                                (section 5.2)
=========  ===================  ======  ======  ==================================

A trim write takes effect only outside calibration, and calibration starts
every slicer from code 0. The bits of CONTROL are given in the following
table. START, PRBS_CLEAR and ERROR_CLEAR act once on the write and read back
as 0. The other bits keep the value written, so every write of CONTROL sets
all of them.

====  ============  ==================================================
Bit   Name          Meaning
====  ============  ==================================================
0     START         restart the sequence
1     SCAN_REQUEST  enter SCAN from RUN and stay while set
2     SKIP_CAL      START goes straight to LOCK with the present trims
3     LOOP_HOLD     freeze the loop filter and the lock detector
4     PRBS31        check PRBS31 instead of PRBS7
5     PRBS_CLEAR    zero the PRBS counters
6     ERROR_CLEAR   clear ADDRESS_ERROR
====  ============  ==================================================

The bits of STATUS are given in the following table.

=======  =============  ===========================================
Bits     Name           Meaning
=======  =============  ===========================================
[2:0]    PHASE          sequencer phase (section 5)
3        LOCKED         CDR lock
4        CAL_FAIL       calibration failed
[7:5]    FAIL_CAUSE     0 none, 1 CAL time-out, 2 cal_fail,
                        3 LOCK time-out
[10:8]   FAIL_SLICER    slicer of cal_fail, 0 to 4 for d0 to s
11       PRBS_SYNC      PRBS checker in sync
12       SCAN_BUSY      a scan count is waiting or counting
13       SCAN_DONE      the last scan count has ended (section 7)
14       ADDRESS_ERROR  an address above 0x36 was accessed
15       SCAN_ERROR     a bit of SCAN_STATUS is set
=======  =============  ===========================================

The bits of SCAN_CONTROL are given in the following table.

=======  =========  ================================================
Bits     Name       Meaning
=======  =========  ================================================
0        START      start one count, reads back as 0
1        AMPLITUDE  amplitude scan instead of time scan
[5:2]    WINDOW     count window, log2 words (max 12), default 8
[9:6]    SETTLE     word clocks of settling before the count, default 4,
                    at least 4
=======  =========  ================================================

The bits of SCAN_STATUS are given in the following table.

=======  =============  ===================================================
Bit      Name           Meaning
=======  =============  ===================================================
0        TIMEOUT        the count outlasted SCAN_TIMEOUT and was stopped
1        START_OUTSIDE  START was written outside SCAN and ignored
2        SETTLE_FLOOR   SETTLE was below 4 and the count ran with 4
=======  =============  ===================================================

9. Verification
===============

The checks below were run on the present RTL. Each shell script builds its
test from ``rtl/`` and prints its result.

==============================================  ==============================
Check                                           Result
==============================================  ==============================
``verilator --lint-only -Wall rtl/*.sv``        no warnings, one waiver
                                                (an unused port) with its
                                                reason
``tb/reset/run.sh`` (Icarus, -g2012)            reset_unknown_outputs = 0
``tb/unit/run.sh`` (Icarus, -g2012)             unit_failures = 0
``tb/logic/run.sh`` (logic on the link model)   failures = 0 in 17 cases
Yosys ``read_slang``, ``synth``, ``stat``       11,330 generic cells,
                                                1,884 flops
==============================================  ==============================

The RTL of commit 5c234d9 gave 11,312 cells and 1,805 flops. The registered
window-less-previous-count of the calibration (90 flops) and the scan's
registered per-word counts, which replace its copies of the last word, make
the difference (Lane logic flow, section 5).

The same Yosys run on the RTL before the lock detector's edge test, the scan
time-out, the code histogram and the scan flags (commit a9cb470) gives 10,215
generic cells and 1,616 flops. Those four added 182 flops, of which the code
histogram takes 91 and the edge test and frequency hold 58, and the register
read pipeline added 7 more. The mapping onto sky130_fd_sc_hd (8,960 cells and
83,700 um2 with the tt Liberty, no placement) was made on an earlier version
and was not repeated.

The reset test holds word at 0x5A3C6, asserts rst_n for 8 clk200 cycles and
runs 40 more, and counts every output bit that is X or Z at any falling edge
of clk200 in that time. The unit test checks both decoders at every code, the
loop latency at both word alignments, and a behavioural lane (PRBS7, 40 ps
of uniform jitter, slicer offsets from -58 to +41 mV on a 2 mV trim step)
through calibration, lock at 0 and +200 ppm, the PRBS7 and PRBS31 counters
with one injected error, time scans on both sides of d1, an amplitude scan,
a lock time-out and a calibration that cannot succeed.
