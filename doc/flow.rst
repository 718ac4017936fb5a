..  ==========================================================================
..  flow.rst                     Lane logic through the stock OpenROAD flow
..  ==========================================================================

===============
Lane logic flow
===============

1. Design
=========

The lane logic (``sescan_logic``, every file of ``rtl/``) is taken from
SystemVerilog to a routed block by the stock OpenROAD flow scripts on the
sky130hd platform. ``flow/run.sh`` runs the flow's own Makefile with the
configuration ``flow/config.mk`` into a run folder outside the sources
(``build/flow`` from ``make flow``, ``$SIGNOFF_DIR/flow`` under signoff),
and then prints the figures of section 5 from the flow's reports and
metrics. The run stops after the final report of the routed block, and the
stream-out to GDS is not run, because no row reads the GDS. It is cheap:
KLayout's merge (``make -f $FLOW_HOME/Makefile ... do-gds`` in the run
folder of section 5) took 4 s and 4 CPU seconds.

The flow is a command bench named ``flow`` in ``signoff/lane.toml``. It has
no transistor corner, so its rows sit at tt, and the script times its own
slow and fast corners.

2. Configuration
================

The settings that differ from the platform's defaults are listed in the
following table.

====================================  ======================  ==============================================
Setting                               Value                   Reason
====================================  ======================  ==============================================
SYNTH_HDL_FRONTEND                    slang                   SystemVerilog sources
SYNTH_ARGS                            -noabc                  no ABC pass inside Yosys' own synth script
ADDER_MAP_FILE                        (empty)                 the kit's full adders made slow ripple chains
SWAP_ARITH_OPERATORS                  1                       wide adders as Han-Carlson prefix adders
OPENROAD_HIERARCHICAL                 1                       needed by the wrapped adders
CORNERS                               slow fast               repair at both corners
SLOW_LIB_FILES                        ss_100C_1v60            slowest kit Liberty, bounds 1.71 V and 95 C
FAST_LIB_FILES                        ff_n40C_1v95            fastest kit Liberty, bounds 1.89 V and -40 C
CORE_UTILIZATION                      35 %
PLACE_DENSITY                         0.45                    cells spread evenly, fewer met1 conflicts
TNS_END_PERCENT                       5 %                     repair aimed at the worst endpoints
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT    1 site                  room for pin access on both sides of a cell
CELL_PAD_IN_SITES_DETAIL_PLACEMENT    1 site                  the same in detailed placement
HOLD_SLACK_MARGIN                     0.2 ns                  covers the routed clock tree's shift at ff
SKIP_CTS_REPAIR_TIMING                1                       repair runs in post_cts.tcl instead
POST_SYNTH_TCL                        flow/clock_root.tcl     clk100 root buffer, then the SDC
POST_CTS_TCL                          flow/post_cts.tcl       SDC read on the built tree, repair
POST_FINAL_REPORT_TCL                 flow/final_timing.tcl   slack at each corner, derate read back
FASTROUTE_TCL                         flow/fastroute.tcl      adjustment 0.9 on met1, 0.3 on met2, 0.2 above
PRE_DETAIL_ROUTE_TCL                  flow/pin_access.tcl     router takes the access points of global route
platform derate.tcl                   flow/derate.tcl         5 % early and late in every stage
OR_SEED                               1
NUM_CORES                             4 (FLOW_CORES)
====================================  ======================  ==============================================

The Liberty files are the kit's own, from
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The kit has no slow
view at 1.71 V, so the slow corner is timed at 1.60 V and 100 C, which is
slower than the specification's slow corner.

The stock flow finds the access points of every cell pin twice, once in
global route and again at the start of detailed route, and each search took
about 8 CPU minutes before the cells were padded. ``pin_access.tcl`` wraps
the router's command so that its first call reads the access points that
global route keeps in the database (``-no_pin_access``). Global route
updates them itself for the cells that its repairs add or move. A later
call, after the router's antenna repair has placed diodes, searches again,
because the new diodes have no access points. The fastroute file is read at
the floorplan, and its adjustments travel in the database to global route.

``run.sh`` links the stock platform entry by entry into the run folder and
adds ``flow/derate.tcl`` as its ``derate.tcl``, which the flow sources in
every stage after the SDC. The derate is set in the SDC too, but cannot
travel in it, because the flow's ``write_sdc`` drops ``set_timing_derate``.

3. Clocks and constraints
=========================

clk200 is the word clock from the deserialiser, 200 MHz. clk100 is divided
from it by a flop in ``sescan_clocks``. After synthesis, ``clock_root.tcl``
moves every clock pin of clk100 behind one buffer (``clk100_root``), and the
SDC creates clk100 on that buffer's output as a clock generated from the
clk200 port, divided by two. The divider flop keeps its own toggle inverter
and the clk100 port.

Both clocks carry 0.10 ns of setup and 0.05 ns of hold uncertainty. The
port budgets of ``flow/sescan_logic.sdc`` are listed in the following table
(ns). Host budgets count from the mean arrival of clk100 at its registers
(``at_mean_arrival``), so the SDC is read again once the tree is built.

=================================================  =======  ======  =====  ==========================================
Ports                                              Clock    Min     Max    Source or reason
=================================================  =======  ======  =====  ==========================================
word[19:0], input                                  clk200   1.898   3.124  Deserialiser timing, section 5.2
reg_addr, reg_wdata, reg_we, reg_re, input         clk100   0.5     4.0    host on clk100, 4 ns of 10 ns each way
data_word, data_valid, reg_rdata, output           clk100   -0.5    4.0    host on clk100, 0.5 ns hold at the host
interpolator, trim, DAC and enable words, output   clk100   0.0     0.0    DC levels of the lane, one period to settle
phase, cal_fail, locked, cdr_code, scan_code       clk100   0.0     0.0    levels that the host synchronises
rst_n, input                                       none     -       5.0    asynchronous, synchronised in each domain
=================================================  =======  ======  =====  ==========================================

The word delays are the least word_launch_min_ps and the greatest
word_launch_max_ps of tt, ss and ff in the deserialiser's results, measured
on the schematic from the rising clk200 at the deserialiser. Inputs are
driven by sky130_fd_sc_hd__buf_2 and every output carries 10 fF.

Two exceptions are set. The pair registers of the gearbox load only at the
clk200 edges at which clk100 falls and are read by the next rising clk100
edge 5 ns later (Lane logic, section 3), so their hold into clk100 is
checked one clk200 period later. The removal check from rst200_n into the
clk100 synchroniser is dropped, because both of its stages hold 0 whichever
edge sees the release.

4. Timing and derate
====================

Every stage times the block at both corners in one session, with clocks
propagated after the tree. A 5 % derate (0.95 early, 1.05 late) applies to
cell and net delays of data and clock paths at both corners. The final
slack is taken after detailed route, from parasitics extracted by OpenRCX
with the platform's rules.

``final_timing.tcl`` writes ``6_final_timing.rpt`` in the run's reports:
the worst setup and hold slack at each corner, and the derate read back
from the timer as the change in delay of the worst register-to-register
path (late at the slow corner, early at the fast one) when the derate is
removed.

5. Results
==========

The figures below come from ``FLOW_RUN=build/flow4 FLOW_CORES=4
flow/run.sh`` at commit e74c71a, with no other bench running on its four
cores. They are from the routed layout. The rows and figures are listed in
the following table.

=========================================  ==================  =========
Figure                                     Value               Limit
=========================================  ==================  =========
route_violations, after detailed route     0                   0
setup_slack_slow_ns (ss, 1.60 V, 100 C)    0.061               >= 0
hold_slack_slow_ns                         0.503               >= 0
setup_slack_fast_ns (ff, 1.95 V, -40 C)    1.361               >= 0
hold_slack_fast_ns                         0.163               >= 0
derate_pct, read back late and early       5.000 and 5.000     >= 5
Cell area                                  136,536 um2
Die area                                   322,652 um2
Instances, taps included                   18,014
Utilisation of the core                    42.9 %
Power, default activity                    6.88 mW
Antenna diodes, antenna violations         52, 0
Wall time on 4 cores                       14.3 min
Processor time (user and system)           36.3 min
=========================================  ==================  =========

The bench in its sign-off form, ``signoff sim signoff/lane.toml flow`` at
commit 5ccfb5c (a comment apart, the configuration of e74c71a), gave the
same six figures, cells and area, and met every flow row, in 34.5 CPU
minutes and 13.5 minutes of wall time.

The script prints derate_pct as the smaller of the late and early values
to 0.01 %. The early value is measured on the worst hold path at the fast
corner and the late one on the worst setup path at the slow corner. Power
is the flow's estimate at its default activity (power_mw).

The processor time of each run is split by stage in the following table, in
CPU minutes (user and system) from the log of each stage. The total is the
make run's own, from ``time.txt``. The first run is the flow bench of the
clean-clone sign-off run of commit 30c7b67, on four cores beside other
benches, and the last that of de0ce65, which merged these changes. The
others ran ``FLOW_RUN=build/flowN FLOW_CORES=n flow/run.sh`` at the commits
named, flow3a and flow3b side by side on two cores each, and flow3b with the
padding of e74c71a set in the environment.

=======  =======  =====  =====  =========  ====  ======  ========  =====  =====
Run      Commit   Cores  Synth  Placement  Tree  Global  Detailed  Final  Total
                                                 route   route
=======  =======  =====  =====  =========  ====  ======  ========  =====  =====
CI       30c7b67  4      1.6    4.1        7.4   17.7    50.1      1.3    82.7
flow2    e40dce7  2      1.6    3.7        1.6   11.3    39.5      1.5    59.8
flow3a   7e97c37  2      1.4    3.1        1.5   11.5    30.2      1.3    49.5
flow3b   7e97c37  2      1.4    3.1        1.4   6.7     29.7      1.2    43.9
flow4    e74c71a  4      1.3    3.4        1.4   6.9     21.7      1.1    36.3
CI       de0ce65  4      1.4    3.2        1.3   7.0     21.0      1.1    35.5
=======  =======  =====  =====  =========  ====  ======  ========  =====  =====

Each change was measured as follows.

* Setup met (attempt 9, below, flow2 against CI). The repair after the tree
  fell from 7.4 to 1.6 CPU minutes, and global route's repair from 165 s to
  47 s of wall time.
* Access points of global route read by the router (flow2 on). This removes
  one of three pin access searches, 8.3 CPU minutes in the CI run. On the
  routed database of that run, the router's first two iterations with it
  gave the same violations, wire length and vias as with its own search.
* Adjustment 0.9 on met1 (flow3a against flow2, whose logic also differs by
  the gearbox and lock detector changes of 76775da). The violations after
  the router's first iteration fell from 5,160 to 3,436 and its first pass
  from 24.6 to 16.3 CPU minutes. On the placed database of the CI run the
  same change, with the antenna margin of section 6.10, gave 3,530
  violations against 5,470, and 21.2 against 25.9 CPU minutes.
* One site of padding (flow3b against flow3a). Each pin access search fell
  from about 7 to 2.3 CPU minutes and the first iteration's violations to
  2,781, but hold at the fast corner then missed by 0.081 ns on a host
  output (data_word[5]). With hold repaired to 0.2 ns in flow4 it has 0.163
  ns.

Every run's router found antenna violations after its first pass (4 in
flow2, 9, 11 and 12 in flow3a, flow3b and flow4), placed diodes, searched
pin access again and routed a second time, which took 6.2 CPU minutes in
flow4 and 13.1 in flow2. flow3b needed a third pass. A margin on the
antenna repair after global route did not spare that pass (section 6.10).

The attempts on the slow setup row are listed in the following table. The
first three ran ``FLOW_RUN=build/flow/dev flow/run.sh`` on the
configuration of commit ba0a865 as it stood before the changes that the
table names. Attempts 5 and 6 changed the logic (commit 8714271) and ran
``FLOW_RUN=build/flow/devN flow/run.sh`` on its configuration. Attempt 7
ran ``flow/run.sh`` on one core at commit 4aecd97, attempt 8
``FLOW_RUN=build/flow8 FLOW_CORES=3 flow/run.sh`` at commit 87cc9ee
(36.5 min of wall time), and attempt 9 ``FLOW_RUN=build/flow2 FLOW_CORES=2
flow/run.sh`` at commit e40dce7.

===  ==========================================================  ============================  ============
No.  Change                                                      Worst slow setup slack        Run
===  ==========================================================  ============================  ============
1    platform adder map, utilisation 40 %                        -3.29 ns after the tree       stopped
2    no adder map                                                -1.21 ns after global route   stopped
3    Han-Carlson adders, density 0.60, TNS_END_PERCENT 100       -0.586 ns after route         64.9 CPU min
4    density 0.45, TNS_END_PERCENT 5                             -0.704 ns after route         ba0a865
5    PRBS sync judged a word later, trims registered, vote       -1.093 ns after route         48.9 CPU min
     pairs summed ahead of the capture
6    register read blocks ORed, lock balance registered          -0.587 ns after route         41.0 CPU min
7    scan count time-out, SCAN_STATUS and code histogram in      -0.870 ns after route         81.9 CPU min
     the read map
8    register read pipeline                                      -0.569 ns after route         90.9 CPU min
9    scan counts registered as each word arrives, histogram      0.214 ns after route          59.8 CPU min
     bin and calibration compares as bit tests
===  ==========================================================  ============================  ============

Attempt 4 missed on the PRBS checker's prediction, mismatch count and sync
judgement (prbs_checker.clean_run), and the gearbox's net vote into its
pair register (clk200, 5 ns) missed by up to 0.4 ns. Attempt 5 moved the
worst path to the host's reg_addr input, through a chain of 24 priority
selects in the register read mux into reg_rdata. After attempt 6 that path
still misses by 0.587 ns, behind its 4 ns input budget and a decode of the
address into some 45 registers, and the gearbox's net vote misses by
0.11 ns in the session with both corners. A register port that registers
the address and returns the data one word clock later would remove the
first. The slow Liberty is at 1.60 V, below the specification's 1.71 V.

Attempt 7 added seven histogram registers, SCAN_STATUS and the scan
time-out to the read map and missed by 0.870 ns on the same path
(reg_addr[4] to reg_rdata[2]). In attempt 8 the register port registers
reg_addr and reg_re at the clk100 edge and loads reg_rdata from the read
mux at the next edge (Lane logic, section 8), and no path from the host's
inputs misses any more. The nearest of them is the CDR code load from
reg_addr into the CDR filter, with 0.19 ns to spare.

The endpoints that still miss were listed by OpenSTA on the final database
and SPEF of each run, at both corners with the derate. The fast corner has
none. At the slow corner, 56 endpoints miss after attempt 8 against 70
after attempt 7. The worst is the scan's count of agreeing transitions
(scan.offset[5] to scan.count_b[15], -0.569 ns), through the select of the
earlier and later bits, the 8-bit population count and the 16-bit add. Next
come 37 endpoints of the calibration's judgement (count into code, down to
-0.41 ns) and the code histogram's bin select (position into histogram,
down to -0.23 ns). Attempt 8 takes 141,573 um2 of cells in 18,939 instances
with taps and fillers (44.5 % utilisation) and 7.25 mW, with no route
violation. Its other slacks are 0.312 ns of hold at the slow corner, and
1.341 ns of setup and 0.105 ns of hold at the fast one.

The gearbox's net vote into its pair register missed by 0.19 ns in attempt
7 and by 0.001 ns in attempt 8 (capture_pairs[1] to first_net[4]), and it
was left as it is. A register stage would add a clk200 period to the loop,
whose 10 ns from capture to interpolator and 8.75 ns in the lane leave 1.25
ns of the 20 ns allowed. The word pins ahead of the capture had 0.22 ns to
spare in attempt 7, and the path from the pair register to clk100 already
holds the add of the two net votes.

A calibration judgement registered in a word of its own (a Decide state
ahead of the update) was also tried on the logic, because the search's
compares and pick were the worst path in the clock tree's repair. It moved
the link model's amplitude scan test from 3.3 mV to 10.3 mV of error for
two seeds of twelve and was taken out before any flow run.

In attempt 9 the scan registers each word's counts as the word arrives and
adds only the last bit pair (the next word's d0[0] against d1[7] and s[7])
a word later, so the offset's select and the population count leave the
path into the 16-bit counts. Its histogram bin is decoded one-hot from the
position by bit tests, with one add per bin. The calibration compares each
count with one half by bit tests, since one half is a power of two, and the
sum of the last two counts with a whole window as the count against a
registered window less the previous count. Counts and judgements are the
same word for word: the logic bench's log did not change, and a random
comparison of the old and new modules over 3 million words found no
difference. Setup at the slow corner then held with 0.214 ns to spare, the
nearest endpoints being the word pins into the capture (0.21 ns) and the
gearbox's net vote (0.27 ns). Hold at the fast corner had 0.034 ns.

The gearbox's older half then loads at every clk200 edge (Lane logic,
section 3), which takes the load enable out of the net vote's path, and the
lock detector's count of wrong edges became a tree of adds. Neither changes
behaviour. In flow4 the nearest setup endpoints at the slow corner are the
net vote of the newer half into its pair register (gearbox.pair_net_new,
0.061 ns) and the word pins into the capture (0.19 ns). The nearest in
clk100 is the CDR filter's scan code (0.27 ns), all listed by OpenSTA on the
final database and SPEF.

6. Failures met
===============

The failures met while the flow was brought up are listed below, each with
its cause and fix.

6.1 Ripple adders from the kit's full adders
   With the platform's adder map, the vote counts and the error counts were
   chains of sky130_fd_sc_hd__fa_1 (about 1.1 ns each at the slow corner),
   and setup missed by 3.3 ns after the tree. The adder map is left out.

6.2 Ripple adders from the default mapping
   Without the adder map, the 16-bit CDR accumulator became a ripple chain
   of 12 maj3 cells (8.4 ns at the slow corner), and setup missed by 1.2 ns
   after global route. Wide adders are now wrapped and mapped as
   Han-Carlson prefix adders (SWAP_ARITH_OPERATORS with
   OPENROAD_HIERARCHICAL, which the wrapping needs). The later swap to
   other architectures is refused by the database (ODB-0453, the
   architectures differ in port count), so Han-Carlson stays.

6.3 clk100 tree left unbuilt
   A clock buffer (clkbuf_4) as the clk100 root made the tree builder skip
   the net as already buffered (CTS-0105), which left 1,398 sinks on one
   buffer. The root is a plain buffer (buf_4) marked dont_touch.

6.4 Derate lost between stages
   set_timing_derate in the SDC held only in the stage that read it, because
   write_sdc drops it from the SDC that the next stage reads. The derate is
   now the platform copy's derate.tcl, which every stage sources.

6.5 Corners mixed in the latency of clk100
   With both corners in one session, the fast corner's clk100 latency used
   the slow delays up to the divider, which gave hold misses of 2.7 ns from
   the pair registers into clk100 and 194 delay cells that then cost setup.
   The pair registers are only read 5 ns after they load (section 3), and
   their hold is checked one clk200 period later.

6.6 SPEF of the clk100 root net dropped
   The root buffer and its net had the same name, so the final SPEF's nodes
   of that net (clk100_root:15) were read as pins of the buffer and lost
   (STA-1652). The net is named clk100_tree.

6.7 Slack read as minus the arrival
   In the final stage the slack of a path object from find_timing_paths
   reads as minus its arrival time until required times have been found
   (-14.25 ns for a -0.59 ns path). The slack is read from the path end.

6.8 Detailed route too costly
   At 35 % utilisation with the platform's placement density of 0.60 and
   global route adjustment of 0.2, the first detailed route iteration left
   6,850 violations, 3,552 of them met1 shorts, and the route took 41 CPU
   minutes. A placement density of 0.45 and a global route adjustment of
   0.5 on met1 and 0.3 on met2 left 4,477 violations after the first
   iteration and 27 CPU minutes of detailed route, still the largest part
   of the flow's cost.

6.9 Histogram bin registered from the next position
   With the scan's histogram bin registered from the next position, a word
   ahead of its add, the code step's subtract, the 16-bit position add and
   the bin's compares fell into one path, which missed by 2.40 ns after the
   tree (at commit 612073e, run stopped). The calibration's compares taken
   from the count's next value missed by 1.06 ns in the same run. The bin is
   decoded from the position by bit tests instead, with one add per bin, and
   the calibration compares the final count as section 5 describes.

6.10 Antenna margin after global route
   A second antenna repair with a 20 % ratio margin after the stock one, on
   the placed database of the run of 30c7b67, added 38 diodes, but detailed
   route still found 8 violations. Their nets stood at 3 % to 72 % of their
   limits after global route, and one of them (a side-area ratio of 25 on
   met1) reached 1,012 against 400 after detailed route. The repair was
   taken out, and the router's own repair and second pass remain.
