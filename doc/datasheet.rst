..  ==========================================================================
..  datasheet.rst                sescan-rx receiver lane datasheet
..  ==========================================================================

=========================================
sescan-rx 1.6 Gb/s NRZ receiver lane
=========================================

1. Description
==============

sescan-rx is a 1.6 Gb/s NRZ receiver lane on SKY130 for the host-facing
electrical side of an optical module. It takes the differential line from the
pads to a 16-bit word at 100 MHz and recovers its clock with a half-rate
bang-bang CDR. A fifth StrongARM slicer, with its own phase interpolator and
threshold DAC, runs a probabilistic eye scan in the background of live
traffic, from which the host projects the lane's bit-error ratio.

The analog lane is hand-written SPICE on kit devices, and the logic is
SystemVerilog. The data slicer is drawn in Magic and simulated as extracted.
The lane's features are the following:

* on-die 100 ohm termination behind pad and ESD, with an on-die common mode
* two source-degenerated CTLE stages, the first of which is steered into a
  calibration pair while the slicers are trimmed
* four half-rate StrongARM data and edge slicers and one scan slicer, each
  with a 6-bit capacitive offset trim and its sign
* two current-mode I/Q phase interpolators of 64 codes per 1.25 ns, one for
  the CDR and one for the scan
* a resistor-ladder threshold DAC of 7 bits for the scan slicer
* a 1:4 deserialiser to a 20-bit word at 200 MHz, geared to 16 bits at
  100 MHz in the logic
* a second-order digital CDR loop filter, automatic offset calibration, a
  bring-up sequencer with time-outs, a PRBS7 and PRBS31 checker, and the
  scan's counters behind a register block

2. Block diagram
================

The lane is clocked at half rate from 800 MHz quadrature clocks. Every analog
block below is a SPICE subcircuit in ``cells/``, joined by ``cells/rx_lane.sp``.
The logic, ``sescan_logic``, is in ``rtl/``.

::

   pad_p/n - rx_term - ctle_stage - ctle_stage -+- strongarm d0 (ck_d)  -+
             (ESD, 100 ohm, vcm)  (ctle_en)     +- strongarm d1 (ckb_d) -+
                                                +- strongarm e0 (ck_e)  -+- deser - word[19:0], clk200 - sescan_logic - data_word[15:0], clk100
                                                +- strongarm e1 (ckb_e) -+
                                                +- strongarm s  (ck_s)  -+
   ck_i, ck_q -+- iq_buf x2 - pi_slice d, pi_slice e     CDR interpolator on vbn (ck_d, ck_e)
               +- iq_buf x2 - pi_slice s, pi_slice sq    scan interpolator and its buffers on vbs,
                                                         enabled by scan_en (ck_s, ck_sq)
   ibias - bias - vbn, vbs, vbr (CTLE tails and DAC replica)
   th_dac on vbr - vth_p/n to strongarm s, vmid to the other four
   sescan_logic - pi_cdr_w/sgn, pi_scan_w/sgn, trim_tp_n/tn_n (active low),
                  dac_code, ctle_en, scan_en, scan_sel - lane

3. Pins
=======

3.1 Analog lane
---------------

The lane's top level, ``cells/rx_lane.sp``, is flat, and its nets are driven
by name. Its ports are listed in the following table. The control inputs are
driven by ``sescan_logic`` at full CMOS swing.

=============================  =====  ======  ================================================
Port                           Width  Dir     Function
=============================  =====  ======  ================================================
pad_p, pad_n                   2      in      line input, 100 ohm differential, common mode
                                              set on die
ck_i_p, ck_i_n                 2      in      800 MHz clock, I phase, differential
ck_q_p, ck_q_n                 2      in      800 MHz clock, Q phase, differential
ibias                          1      in      100 uA reference current, sunk by the lane
pi_cdr_w0 to pi_cdr_w15        16     in      CDR interpolator thermometer word
pi_cdr_sgn_i, pi_cdr_sgn_q     2      in      CDR interpolator I and Q signs
pi_scan_w0 to pi_scan_w15      16     in      scan interpolator thermometer word
pi_scan_sgn_i, pi_scan_sgn_q   2      in      scan interpolator I and Q signs
trim_K_tp0 to trim_K_tp6       35     in      positive trim enables of slicer K (d0, d1, e0,
                                              e1, s), active low
trim_K_tn0 to trim_K_tn6       35     in      negative trim enables of slicer K, active low
dac_code0 to dac_code6         7      in      scan slicer threshold, code 64 is zero
ctle_en                        1      in      low for calibration, first CTLE stage steered
scan_en                        1      in      scan interpolator, its buffers and the scan
                                              slicer's clock on
scan_sel0 to scan_sel2         3      in      scan hold register select
word0 to word19                20     out     deserialised word, word[4k + j], j = 0 oldest
clk200                         1      out     word clock, 200 MHz
vdd, vss                       2      supply  1.8 V supply and ground
=============================  =====  ======  ================================================

3.2 Lane logic
--------------

The ports of ``sescan_logic`` are listed in the following table. Slicer k is
d0, d1, e0, e1, s for k = 0 to 4. Every output except clk100 is a flop on
clk100. The last two outputs serve the model and the benches.

==============  =====  ===  ======================================================
Port            Width  Dir  Function
==============  =====  ===  ======================================================
clk200          1      in   word clock from the lane
rst_n           1      in   reset, active low, asynchronous
word            20     in   deserialised word from the lane
reg_addr        6      in   register address
reg_wdata       16     in   register write data
reg_we          1      in   write strobe, one clk100 cycle a write
reg_re          1      in   read strobe, one clk100 cycle a read
clk100          1      out  clk200 divided by two, low in reset
data_word       16     out  data bits, bit 0 oldest
data_valid      1      out  high from the first clk100 edge after reset
reg_rdata       16     out  register read data
pi_cdr_w        16     out  CDR interpolator thermometer word
pi_cdr_sgn_i    1      out  CDR interpolator I sign
pi_cdr_sgn_q    1      out  CDR interpolator Q sign
pi_scan_w       16     out  scan interpolator thermometer word
pi_scan_sgn_i   1      out  scan interpolator I sign
pi_scan_sgn_q   1      out  scan interpolator Q sign
trim_tp_n       35     out  positive trim enables, slicer k on bits 7k to 7k + 6
trim_tn_n       35     out  negative trim enables, slicer k on bits 7k to 7k + 6
dac_code        7      out  scan slicer threshold, 64 is zero
ctle_en         1      out  low during calibration
scan_en         1      out  scan path on
scan_sel        3      out  scan hold register select
phase           3      out  sequencer phase
cal_fail        1      out  calibration failed
locked          1      out  CDR lock
cdr_code        6      out  code behind pi_cdr_w
scan_code       6      out  code behind pi_scan_w
==============  =====  ===  ======================================================

4. Operating conditions
=======================

The lane runs from one 1.8 V supply at 1.6 Gb/s. Its conditions are listed in
the following table.

=============================  ==============================================
Condition                      Value
=============================  ==============================================
Data rate                      1.6 Gb/s NRZ
Supply, vdd                    1.71 to 1.89 V (1.8 V +-5 %)
Temperature                    -40 to 95 C
Clocks                         800 MHz, I and Q, differential
Reference current              100 uA into ibias
Word clock of the logic        100 MHz (clk100), from 200 MHz (clk200)
=============================  ==============================================

Every figure of section 5 is given at the three corners of the next table.
The resistors and capacitors of the kit follow the process at ss and ff.

======  =======  =======  ============  ==================
Corner  Process  vdd (V)  Temperature   Passives
======  =======  =======  ============  ==================
tt      tt       1.80     25 C          typical
ss      ss       1.71     95 C          high
ff      ff       1.89     -40 C         low
======  =======  =======  ============  ==================

5. Electrical characteristics
=============================

5.1 Conditions of the figures
-----------------------------

The line is driven by a 100 ohm differential source of 600 mVppd with 60 ps
20-80 % edges, through the project's own RLGC model of a host-card trace,
edge connector and module package (14 dB of loss at 800 MHz, with skin and
dielectric loss). No channel of a standard is modelled and no compliance with
one is claimed.

Each figure is marked with its source. Schematic figures are ngspice
transients on kit devices, with junction areas and estimated wire loads. The
data slicer is simulated from its extracted layout (Magic, capacitance only,
fingers merged) in every bench that holds it, so the transistor lane is
marked schematic with the extracted slicer. Model figures come from the
bit-by-bit C++ link model around the Verilated logic, whose parameters are
measured by block decks of the same corner in the same run. The model's eye
is compared with the transistor eye at the slicer inputs. The logic bench
closes the logic's loops around the model, and the reset test runs in Icarus.

A transistor run counts a few hundred bits (the bit count is a row of its
own), so its zero error count shows that the lane carries the pattern and
proves no error ratio. ngspice's devices are silent in a transient. A zero
error count on the model is an estimate for the noise and jitter that the
model assumes, and the jitter tolerance row states its jitter. Energy per bit
is the lane's supply current times vdd over 1.6 Gb/s, in mission mode with
scan_en low and while a scan runs.

5.2 Figures
-----------

.. include:: datasheet_figures.rst

6. Plots
========

The channel's loss is drawn below from its RLGC model by
``scripts/plot_channel.py``.

.. figure:: plots/channel_loss.png
   :width: 80 %

   Loss of the host channel model, from the model alone.

The eyes, the training trace and the bathtub below were drawn by
``make plots`` from the lane and model benches at tt of the run of
section 5.2 (the clean-clone sign-off run of commit 0b9f5c6), on the
schematic with the extracted data slicer.

.. figure:: plots/eye_tt.png
   :width: 80 %

   Eye at the slicer inputs at tt, on the transistor lane (schematic with
   the extracted data slicer) and as the model builds it from the lane's
   pulse response.

.. figure:: plots/training_tt.png
   :width: 80 %

   Calibration, lock and mission mode of the logic on the link model at tt,
   with the CDR code and the five trim codes.

.. figure:: plots/bathtub_tt.png
   :width: 80 %

   Bit-error ratio at tt projected from a time scan on the link model, by
   the scan's robust statistics and by the model's own zero crossings. It is
   a projection for the jitter that the model assumes, not a measured ratio.

The drawn data slicer is shown below, as drawn by ``make layout`` from
``layout/strongarm.tcl`` (40.4 um by 78.4 um).

.. figure:: plots/strongarm_layout.png
   :width: 60 %

   Layout of the data slicer.

7. Bring-up sequence
====================

After reset the sequencer runs on its own through calibration and lock to
mission mode, and enters a scan only when the host asks for one. Its phases
are given in the following table. A word clock is one clk100 period (10 ns),
and the time-outs are given at their reset values.

=====  =====  ==================================  ============================  ========
Code   Phase  Lane controls                       Exit                          Time-out
=====  =====  ==================================  ============================  ========
0      IDLE   as after reset                      to CAL after one word clock   none
1      CAL    ctle_en low, scan_en high,          to LOCK when every slicer     81.92 us
              dac_code 64, loop held              is trimmed
2      LOCK   loop on                             to RUN when lock is declared  40.96 us
4      RUN    loop on, scan_en low                to SCAN when SCAN_REQUEST     none
                                                  is set
3      SCAN   loop on, scan_en high               to RUN when SCAN_REQUEST      each count
                                                  is cleared or a count times   10.49 ms
                                                  out
5      FAIL   loop held                           only by START                 none
=====  =====  ==================================  ============================  ========

The host brings the lane up in these steps:

1. Hold rst_n low with clk200 running, then release it. The ID register
   reads 0x5E5C.
2. Calibration searches the five slicers' trims in parallel, with the first
   CTLE stage steered into its calibration pair. With the defaults it takes at most about 28 us.
   A slicer that reaches the end of its trim range sets CAL_FAIL and names
   itself in FAIL_SLICER, and the sequencer moves to FAIL.
3. Lock is declared after two windows of 256 words in a row in which the
   early and late votes balance and the edge samples between equal data bits
   agree with them (at most one disagreement in 8 votes), and the sequencer
   moves to RUN. LOCKED and PHASE in STATUS show it. Lock is dropped after two
   windows in a row that fail either test, and LOCK_NOISE in LOCK_STATUS tells
   an input without signal.
4. The PRBS counters are cleared by PRBS_CLEAR in CONTROL and read in pairs,
   the low half first.
5. For a scan, SCAN_REQUEST is set in CONTROL. Each count is started by
   writing SCAN_OFFSET, SCAN_DAC and then SCAN_CONTROL with START, and is
   finished when STATUS shows SCAN_DONE set and SCAN_BUSY clear. SCAN_ERROR
   in STATUS then says whether SCAN_STATUS holds a cause, and the seven
   SCAN_BIN registers give the CDR codes of the count relative to its start
   code. Clearing SCAN_REQUEST returns the lane to RUN.

A CAL or LOCK time-out moves the sequencer to FAIL and records the phase in
FAIL_CAUSE. A scan count that outlasts SCAN_TIMEOUT is stopped, sets TIMEOUT
in SCAN_STATUS and returns the sequencer to RUN with the loop running.
Each time-out register counts in units of 16 word clocks, and 0 turns it
off. START in CONTROL restarts from CAL, or from LOCK with the present trims
when SKIP_CAL is set. Nothing is counted until 8 word clocks after scan_en
rises, because the scan pair's bias line settles in about 11 ns at ss. The
sequences, the lock rule and the scan counts are described in full in the
lane logic's description (sections 5 and 7).

8. Register map
===============

The registers are read and written on clk100 through reg_addr, reg_wdata,
reg_we, reg_re and reg_rdata. They are listed in the following table. An
address above 0x36 reads 0 and sets ADDRESS_ERROR, and a write to a
read-only register is ignored.

=========  ===================  ======  ======  ========================================
Address    Name                 Access  Reset   Contents
=========  ===================  ======  ======  ========================================
0x00       ID                   RO      0x5E5C  identification
0x01       CONTROL              RW      0x0000  START, SCAN_REQUEST, SKIP_CAL, LOOP_HOLD,
                                                PRBS31, PRBS_CLEAR, ERROR_CLEAR (bits 0-6)
0x02       STATUS               RO      --      PHASE, LOCKED, CAL_FAIL, FAIL_CAUSE,
                                                FAIL_SLICER, PRBS_SYNC, SCAN_BUSY,
                                                SCAN_DONE, ADDRESS_ERROR, SCAN_ERROR
0x03       CAL_TIMEOUT          RW      0x0200  CAL time-out, 16 word clocks
0x04       LOCK_TIMEOUT         RW      0x0100  LOCK time-out, 16 word clocks
0x05       SCAN_TIMEOUT         RW      0xFFFF  time-out of each scan count, 16 word
                                                clocks
0x06       CAL_CONFIG           RW      0x0045  calibration window and settle time
0x07       LOCK_CONFIG          RW      0x0038  lock window and balance shift
0x08       CDR_CODE             RW      0x0000  CDR and scan codes; a write loads the CDR
                                                code, and with HOLD (bit 15) also sets
                                                LOOP_HOLD
0x09       CDR_FREQUENCY        RO      0x0000  loop frequency register
0x0A       LOCK_EARLY           RO      0x0000  early votes of the last lock window
0x0B       LOCK_LATE            RO      0x0000  late votes of the last lock window
0x0C-0x10  TRIM_D0 to TRIM_S    RW      0x0000  slicer trims, magnitude and sign
0x11-0x1F  CAL_COUNT            RO      0x0000  calibration counts around each trim
0x20-0x23  PRBS_ERRORS, _BITS   RO      0x0000  32-bit error and bit counts, low half
                                                first
0x24       SCAN_CONTROL         RW      0x0120  START, AMPLITUDE, window, settle time
0x25       SCAN_OFFSET          RW      0x0000  scan offset, interpolator codes
0x26       SCAN_DAC             RW      0x0040  scan threshold code during a count
0x27-0x2A  SCAN_COUNT_A to _D   RO      0x0000  scan counts
0x2B       SCAN_CODE_START      RO      0x0000  CDR code at the start of a count
0x2C-0x2D  SCAN_EXCURSION       RO      0x0000  lowest and highest CDR code in a count
0x2E       SCAN_STATUS          RO      0x0000  TIMEOUT, START_OUTSIDE, SETTLE_FLOOR
0x2F-0x35  SCAN_BIN             RO      0x0000  words of the last count at CDR codes
                                                -3 or less, -2 to +2 and +3 or more
                                                from its start code
0x36       LOCK_STATUS          RO      0x0000  LOCK_NOISE: the last lock window failed
                                                the edge test
=========  ===================  ======  ======  ========================================

The fields of every register are given in the lane logic's description
(section 8).

9. IBIS-AMI model
=================

The lane ships with an IBIS receiver model of its pads and an AMI model of its
equaliser and CDR, for board and package teams. Both are generated from the
lane itself and regenerated by make targets.

9.1 IBIS receiver model
-----------------------

``ibis/sescan_rx.ibs`` (IBIS 5.0) holds component sescan_rx with pad_p and
pad_n on one Input model, sescan_rx_in, paired under [Diff Pin]. Its C_comp
and its [POWER Clamp] and [GND Clamp] tables come from ngspice sweeps of the
front end (pads, ESD, termination and the first CTLE stage behind the gate
isolation resistors) at tt, ss and ff, which fill the typ, min and max
columns. ``make ibis`` runs the sweeps and writes the file, and ``make test``
compares every column with a fresh sweep within 1 %. The figures of the file
are given in the following table.

=================================  ========  ========  ========
Figure                             typ (tt)  min (ss)  max (ff)
=================================  ========  ========  ========
C_comp, fit from 80 to 800 MHz     315.8 fF  352.1 fF  278.2 fF
Differential termination           100.0 Ω   116.6 Ω   84.4 Ω
Common-mode node at rest           1.200 V   1.140 V   1.260 V
[GND Clamp] at -1.8 V              -822 mA   -851 mA   -809 mA
=================================  ========  ========  ========

The 100 ohm termination is carried in the [GND Clamp] tables as each pin's
50 ohm leg to the on-die common-mode node, because IBIS keeps [Rgnd] and
[Rpower] for terminator models. A board model must not add another
termination. The file's header names the run that made it.

9.2 AMI model
-------------

``make ami`` builds ``sescan_rx.so`` with its parameter file
``sescan_rx.ami`` in ``build/model``, and the IBIS file names both under
[Algorithmic Model]. The library is the project's bit-by-bit model: AMI_Init
returns the channel's impulse response through the CTLE of the chosen corner
(Init_Returns_Impulse is True), and AMI_GetWave filters each block with the
same CTLE, samples it with the half-rate data and edge slicers at the
instants that the CDR code gives, and clocks the Verilated lane logic once a
word, whose CDR loop moves the code. Calibration is skipped, because it needs
the transistor lane. Each clock time is a data decision instant less half a
UI, so a tool that samples at clock time plus UI/2 samples where the lane
decides. The CTLE responses are AC runs of the CTLE bench at each corner,
compiled into the library. The model's input parameters are listed in the
following table.

==============  =======  ============  =======================================
Parameter       Type     Range         Meaning
==============  =======  ============  =======================================
corner          String   tt, ss, ff    corner whose CTLE response is used
cdr_code_start  Integer  0 to 63       CDR code at the start (default 0)
==============  =======  ============  =======================================

AMI_Init rejects a missing, empty or garbled parameter string, an unknown
parameter and a bit time more than 1000 ppm from 625 ps with a message, and never
crashes. The CDR locks within 16,000 bits (Ignore_Bits). ``make test`` runs
the library through pyibis-ami on 24,000 bits of PRBS7 through the host
channel at each corner and compares its eye and recovered clock with the
link model's pulse superposition. The host channel itself is supplied as a
Touchstone file, ``channel/host_channel.s4p``, written by ``make
touchstone``. The figures of that test are given in the model's own
document (Section 12 of the measurement library and link model description).
