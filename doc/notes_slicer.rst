..  ==========================================================================
..  notes_slicer.rst             Slicer design failures and fixes
..  ==========================================================================

=====================
Slicer failure notes
=====================

Each note gives what failed, its cause and the fix. Figures come from the
schematic, run by ``signoff sim`` on the bench and corner named.

1. Drain nodes left short of vdd
================================

With the trim lines driven from outside and every bench at the lane's own
common mode, the step sweep at ss gave steps from -0.45 to 1.75 mV in no
pattern and a trim range of 29.65 mV. At code 48 the drain nodes started
each evaluation at 1.22 V (di_p) and 1.36 V (di_n) instead of 1.71 V,
because the 1.5 um precharge devices could not restore the enabled
varactors in the low phase. The start level then followed the previous
decision. The precharge devices are now 3 um, the drain nodes reach
1.703 V, and the ss sweep gave a range of 42.7 mV with regular steps.

2. Shared clock buffer
======================

One clkbuf_8 for all five slicers gave edges of about 400 ps at ss and cut
the precharge phase short, which hid part of the fault above. Each slicer
has its own clkbuf_4 again, as it has its own clock driver in the lane.

3. Enable lines that settle over several clocks
===============================================

Each enable line carries its 0.2 pF MIM, so a line driven by a kit
inverter of a flop's output strength needs several clock periods to
settle at ss (about 1 ns to fall and 2.5 ns to rise). A search that
changed the code every clock and decided on the next one ended on codes
of +-32 with residuals of 12 to 22 mV, and one settling clock still left
a 6 mV residual. The bench now lets four clocks pass after every code
change before it reads a decision. The logic's search counts ones over
many clocks at each code and is not affected. Once settled, the offsets
on inverter drive and on 1 kohm drive agree within 0.28 mV at every code
from -16 to 16, and their steps within 0.15 mV, at all three corners.

4. Stalled time step with AC-coupled pads
=========================================

The slicer and resolve benches stalled at steps of a few femtoseconds
with the lane's 100 nF coupling capacitors and 50 ohm source at the pads.
The pads are now tied together through 50 ohm a side, which is what the
source at rest amounts to, and the front end only sets the common mode.

5. Trim steps at the carries
============================

Decoding moved into the logic, and lines 4 to 6 became a thermometer of
16 units each (attempt 3 of the trim_step row). Every enabled line adds
common-mode load and shrinks the offset already set, so a carry that
releases lines 0 to 3 and enables one thermometer line gains about three
lines' worth of that loss. With the first widths (lines 0 to 3 at 0.585,
0.775, 1.155 and 1.92 um, lines 4 to 6 at 3.47 um) the sweep gave steps of
2.2 mV at tt and 2.8 mV at ff at the 47 to 48 carry. Lines 0 to 3 were
widened to 0.62, 0.82, 1.275 and 1.93 um, so that they carry more of the
range, and lines 4 to 6 were sized one by one to 3.55, 3.355 and 3.26 um,
smaller the later they are enabled. The table below gives the step sweep of the slicer bench on
the schematic at the lane's common mode.

======  ==============  ============  =============
Corner  Common mode     Trim range    Largest step
======  ==============  ============  =============
tt      1.208 V         54.3 mV       1.50 mV
ss      1.059 V         42.6 mV       1.30 mV
ff      1.378 V         63.2 mV       1.80 mV
======  ==============  ============  =============

The largest step at ff falls at the line 2 carries (3 to 4, 11 to 12 and
their repeats), and the ss range leaves 2.6 mV over the 40 mV limit.

6. Larger time step in the trim search
======================================

A mismatch sample costs about 70 CPU seconds at ss and 80 at ff with a
largest time step of 25 ps and four settling clocks. With 50 ps and three
clocks the ss samples kept their codes within one and their residuals
within 0.4 mV in 40 seconds, but at ff one untrimmed offset read 45.25 mV
instead of 1.25 mV and codes moved by up to six. The bench keeps 25 ps and
four clocks.

7. One settling clock in the trim search
========================================

The mismatch samples cost 40 to 56 CPU seconds with four settling clocks
and 59 clocks a search. With one settling clock after a code that only
enabled lines and two after a code that released one, sample 1 at ss
ended slicer 2 on code 32 with a residual of 3.06 mV instead of code 27
and 0.05 mV. The enabled thermometer lines had not fallen far enough
within 1.9 ns. The search now waits two clocks after every code change and
measures the code still applied at the end of the code search first. It
takes 41 clocks, and samples 1 and 2 at tt, ss and ff gave the same
codes, untrimmed offsets and residuals as the four-clock search. The step
sweep keeps four clocks.

8. Trim range at slow and cold
==============================

At the crossed corner ss_cold (slow transistors, 1.71 V, -40 C, passives
high) the slicer bench gave a trim range of 37.9 mV against the 40 mV
limit, because the lower overdrive of the input pair at cold makes each
varactor's charge worth fewer millivolts. Every varactor's width above
the 0.42 um one on the other node was scaled by 1.08, so that the
weights keep their ratios (lines 0 to 6 at 0.635, 0.85, 1.345, 2.05,
3.8, 3.59 and 3.485 um). The nominal slicer bench then gave the figures
below, on the schematic at the lane's common mode (``signoff sim
signoff/lane.toml slicer`` and ``signoff sim sweeps/crossed.toml slicer``,
no mismatch).

==========  ============  =============
Corner      Trim range    Largest step
==========  ============  =============
tt          57.3 mV       1.60 mV
ss          51.8 mV       1.55 mV
ff          57.9 mV       1.70 mV
ss_cold     40.8 mV       1.40 mV
ff_rc_high  57.9 mV       1.70 mV
sf          62.1 mV       1.80 mV
==========  ============  =============

9. Layout
=========

The slicer is drawn by ``layout/strongarm.tcl`` from Magic's sky130 device
generators, and ``make layout`` writes ``build/layout/strongarm.gds`` and
``doc/plots/strongarm_layout.png``. The varactor rows are packed by size at
the bottom of the middle column, the core rows sit above them, and the MIM
columns flank both. DRC, LVS and extraction were run with ``signoff run
signoff/strongarm.toml --only drc,lvs,pex``. The notes below give each
failure met while drawing it.

9.1 Devices placed nowhere
--------------------------

In batch mode ``magic::gencell_makecell`` leaves the box tool in the cell
it has just generated, so a ``getcell`` into the top cell placed nothing
("The box is in cell ..., not in the edit cell"). The script now generates
every device cell first and only then loads the top cell and places the
instances.

9.2 Off-grid via centres
------------------------

A varactor placed at the half height its width gives (0.9475 um for
0.635 um) put its ring via off the 5 nm grid. Magic then reported two
problems when it wrote the GDS, and its DRC reported via1 enclosure
errors. The varactors are now placed by the bottom of their guard ring,
read from each cell's FIXED_BBOX, and via centres are rounded to 10 nm.

9.3 Unused gate contacts
------------------------

The generator's gate contact carries 0.067 um2 of metal1, less than the
0.083 um2 of met1.6, so every contact left unwired was a DRC error. Each
one is grown to 0.093 um2 away from the channel. A width written as ``1``
was divided to 0 by Tcl's integer arithmetic and misplaced one of these
fills, so the widths in the script are written as ``1.0``.

9.4 Well notches, wire corners and the MIM's metal3 rule
--------------------------------------------------------

Pfets of different widths left notches in the n-well narrower than the
1.27 um of nwell.2a, so one n-well rectangle now covers both pfet rows.
L-shaped metal3 and metal4 wires left 0.1 um corners (met3.1, met4.1), and
via pads on a 0.4 um bus left 0.27 um notches (met3.2). These wires now
have square ends. The output buses were then widened to their 0.5 um via
pads and have since gone back to 0.3 um, which both decks pass. The
line stacks first stood 0.65 um from a capm edge, where capm.11 asks 1.34 um
for unrelated metal3, so they now stand outside the MIM columns at the
block edges.

9.5 Via pads beside a joined gate
---------------------------------

A 0.32 um metal1 pad on a drain strip came 0.11 um from the metal1 that
joins the two fingers of a precharge pfet (met1.2). Via1 pads on strips
are now 0.26 um across the strip and 0.32 um along it.

9.6 Varactor widths rounded by the generator
--------------------------------------------

The generator centres a device and rounds its width to 10 nm, so the
0.635, 1.345 and 3.485 um varactors came out 5 nm wide. LVS allows 1%, but
the trim weights rest on these widths. After flattening, the script
removes the bottom 5 nm of their diffusion and keeps the gate poly there,
and extraction gives the schematic's w, ad and pd.

9.7 Port labels moved onto vias
-------------------------------

Magic moved the tp and tn labels from metal2 to via2, because they sat on
the line stacks. They now sit on the metal2 segments next to the stacks.

9.8 Lines shorted under the MIM sheets
--------------------------------------

Each line runs on metal2 under its MIM column to the row of its cap. With
the MIM rows closed up to 11.2 um, the cap row of line 2 fell 0.23 um from
the varactor row of line 6, the two metal2 runs overlapped, and LVS
reported tp2 shorted to tp6 and tn2 to tn6. The DRC decks saw one shape and
passed. The cap rows are now offset so that every cap row is at least
0.98 um from every line row, and the script stops with an error below
0.46 um.

9.9 Via centre rounded towards a strip
--------------------------------------

A via centre of 30.905 um was rounded down to 30.90 um by floating-point
error, which brought a large varactor's gate via pad 0.135 um from its
strips (met1.2 in both decks). The gate via row of the large varactors is
now rounded up to 10 nm.

9.10 Decision time on the extracted netlist
-------------------------------------------

The first layout placed one varactor row at each MIM row, which made
each drain node bus about 100 um long, and drew the latch beside the
core, which made q and qb about 25 um long. The varactor rows are now
packed by size under the core, and the drain node buses run on metal4
over them. The latch has two rows of its own above the precharge row,
lined up on the rings beside a 0.7 um channel, and its first inverters
are fed from below their pfets. The clock trunk runs on metal4 above the
src buses, the upper line of a varactor row alternates between tp and
tn, and every net of the core is within 0.2 fF of its counterpart on the
other side. The area is 3168 um2.

In the packed layout much of the wiring capacitance sat in the device
strips rather than in the buses. The generator covers every source and
drain strip with metal1, and a run with the src buses cut apart put
3.3 fF of the 4.3 fF between di_p and src in the input and threshold
rows, where the drain strips face src strips across each gate. A strip
now carries metal1 only over the part that holds its via (``viasrc`` and
``viadrn`` of the generator, the sign anchoring the metal at one end),
and a supply strip is tied to its ring at the end away from the drain
strip's via.
The cross-coupled pairs carry only the gate contact they use, the output
buses are 0.3 um wide, and the large varactors reach the drain node bus
through a second via stack instead of a metal2 strap.

The table below gives the decision time of ``signoff run
signoff/strongarm.toml`` and the wiring capacitance of five nets, which
is the sum of the extracted capacitors on the net. The schematic line is
the same bench on the schematic with its former estimated wire loads.
The first two lines come from the earlier bench, whose input step at
1.0 ns came 50 ps after the preset edge, so at ss the preset already
followed the new input and the measured edge moved neither output.

========================  ======  ======  ======  =======  =======  =======  =======  =======
Netlist                   tt      ss      ff      di_p     ro_p     s_p      q        src
========================  ======  ======  ======  =======  =======  =======  =======  =======
Schematic                 267 ps  346 ps  207 ps  4.0 fF   2.0 fF   1.0 fF   1.0 fF   2.0 fF
First layout              386 ps  none    305 ps  29.0 fF  8.2 fF   3.3 fF   8.4 fF
Packed rows               336 ps  443 ps  262 ps  22.2 fF  7.2 fF   2.2 fF   3.5 fF   17.7 fF
Strip metal at the vias   327 ps  430 ps  256 ps  19.4 fF  6.6 fF   2.1 fF   3.1 fF   14.0 fF
Supply ties at one end    325 ps  427 ps  254 ps  19.2 fF  6.4 fF   2.1 fF   3.0 fF   12.4 fF
One gate contact          324 ps  426 ps  253 ps  19.1 fF  6.2 fF   2.1 fF   3.0 fF   12.4 fF
Drains clear of own gate  323 ps  425 ps  253 ps  19.1 fF  6.1 fF   2.0 fF   2.9 fF   12.4 fF
========================  ======  ======  ======  =======  =======  =======  =======  =======

Capacitance between the input and output of a stage costs several times
its value to ground, because the stage's gain multiplies it. In the ss
deck of the one gate contact layout, removing the 0.32 fF between s and
sb on both sides saved 7 ps, and removing the 1.2 fF between di and ro
saved 9 ps. The latch drains therefore cross the channel 0.28 um off
their strips instead of 0.12 um, away from the gate column of their own
stage.

Two changes were tried and not kept. With the drain node buses on
metal4 through the core, their coupling to the clock trunk rose from
0.42 fF to 1.09 fF and ss rose by 0.6 ps. Moving the src buses 0.3 um
towards the centre took 0.16 fF off di_p and 0.18 fF off di_n, but the
added clock coupling to src raised ss by 0.5 ps.

The table below gives the ss figure with the extracted capacitance of
one group of nets removed at a time. It was run with ngspice on a copy
of the ss deck of the present layout.

=========================  ==========
Capacitance removed        ss
=========================  ==========
None                       424 ps
di_p, di_n                 385 ps
ro_p, ro_n                 400 ps
s_p, s_n                   399 ps
sb_p, sb_n                 405 ps
q, qb                      411 ps
ck                         419 ps
src                        416 ps
All wiring                 321 ps
=========================  ==========

The first inverters are small on purpose (note on the output latch in
``cells/strongarm.sp``), so each femtofarad on s_p or s_n costs about
12 ps at ss, three times as much as on ro_p or ro_n. The first inverters
therefore stay in the latch rows, where ro runs long and s stays short.
A run with the drain node bus cut at the top of the varactor array put
9.6 fF of the wiring on di_p in the array, 5.3 fF of it to vss and
1.3 fF to the same part of di_n. The ss figure is 425 ps against the
450 ps limit.

The wiring also sets part of the slicer's supply current. A copy of the
ss deck with a sense source in the slicer's supply gave the averages
below over the clock period of the measured decision, for the input
polarity that draws more.

==========================  ==========
Netlist                     Current
==========================  ==========
Packed rows                 245 uA
Drains clear of own gate    236 uA
All wiring removed          175 uA
==========================  ==========

9.11 Offset from uneven input coupling
--------------------------------------

The nominal slicer bench at ss on the extracted netlist of the layout
above (``signoff sim signoff/lane.toml slicer --corner ss --samples 0``)
read -9.58 mV at trim code 0, where the schematic reads about 0 mV. The
trim range row then got 36.45 mV on the down side, over a span of -46.0
to +32.3 mV. The search windows also pinned at the chain starts, so codes
3 and 36 read -3.97 and 15.97 mV, out of line, and the trim_step row read
3.86 mV.

The extracted netlist showed the cause. The drain node buses and the src
buses crossed the input row on metal3 over the inner pieces (in_n) only,
and the in_n gate track ran 1.4 um from the di_p track in the row, while
the in_p track had the in_n track between them. Every drain node swing at
evaluation therefore kicked in_n harder than in_p. The clock track between
the regenerative and precharge rows was also flanked by two ro_n wires.
The layout now has the following changes.

* A vss metal3 sheet, joined to the MIM bottom plates, covers the gate
  tracks of both pair rows, and the drain node buses and src cross the
  pair rows on metal4.
* A vss metal2 track runs on either side of each pair of gate tracks, so
  that each gate track has one gate track and one vss track beside it.
* The drain node and src tracks inside the pair rows span every piece.
  Each via stack that joins them to a bus over an inner piece is repeated
  over an outer piece at the same place, and metal4 runs over the outer
  pieces as the buses do over the inner ones.
* The inner input pieces are flipped vertically. Their drain metal is at
  the top, and the flip puts their long gate strap at the bottom, away from
  it, as in the outer pieces.
* A 0.6 um metal1 src strip stands beside the gate loop of each outer input
  piece, because the inner loops face a src strip of the outer pieces.
* The di_n track is widened to 0.51 um over the outer input pieces, which
  brought di_n to in_p up to di_p to in_n.
* The cross-coupled pfets use their other gate contacts, so ro_p and ro_n
  each have one gate wire beside the clock track, which sits midway
  between them. The clock trunk leaves from the tail's gate contacts
  instead of a stack beside the in_p gate track.

The table below gives the couplings of the extracted netlist before and
after these changes, each beside its mirror (p and n swapped).

==================  ==================  ================  ================
Coupling            Mirror              Before            After
==================  ==================  ================  ================
di_p to in_n        di_n to in_p        0.498, 0.098 fF   0.241, 0.245 fF
di_n to in_n        di_p to in_p        0.482, 0.292 fF   0.378, 0.355 fF
in_n to src         in_p to src         0.748, 0.569 fF   0.634, 0.634 fF
ck to ro_n          ck to ro_p          0.488, 0.323 fF   0.403, 0.403 fF
di_n to th_n        di_p to th_p        0.244, 0.107 fF   0.037, 0.029 fF
ro_p to th_p        ro_n to th_n        0.104, 0.002 fF   0.017, 0.000 fF
ck to in_p          ck to in_n          0.081, 0.038 fF   0.001, 0.005 fF
in_p to vss         in_n to vss         2.098, 1.492 fF   3.084, 2.641 fF
==================  ==================  ================  ================

The untrimmed offset was followed with the bench's search alone
(``set slicer_search_only`` in a ``.spiceinit``) on a copy of the ss run
folder with the new extracted netlist. It read 7.75 mV with the longer
varactors of section 9.12 alone, 1.75 mV with the shields, and 0.25 mV
with the balanced stacks, src strips and clock track. The full sweep of
that layout then read -2.18 mV at code 0 and chose code 2, where the
search alone had chosen code 1, so the search alone is only a guide to
within about 2 mV at ss. The figures of section 9.13 come from full
sweeps.

Couplings that still differ from their mirror by more than 0.03 fF are
listed below. They remain in the layout that gave the figures of
section 9.13. The line couplings alternate in sign from row to row with
the upper line of each varactor row, and the sum over the seven lines is
within 0.02 fF on each drain node. The lines are held by their
decoupling, so they only load the nodes. The total wiring capacitance of
di_p and di_n differs by 0.013 fF.

======================  ================  ================  ==============
Net pair                Value             Mirror            Difference
======================  ================  ================  ==============
in_p, vss               3.084 fF          2.641 fF          0.443 fF
ro_p, vss               1.822 fF          1.614 fF          0.208 fF
ro_n, vdd               2.138 fF          2.011 fF          0.127 fF
qb, vdd                 1.280 fF          1.186 fF          0.094 fF
qb, vss                 0.692 fF          0.646 fF          0.046 fF
di_p, vss               9.037 fF          8.995 fF          0.042 fF
di_p, tp line           0.27 to 0.44 fF   0.26 to 0.45 fF   up to 0.130 fF
tp line, vss            14.5 to 19.1 fF   14.8 to 19.3 fF   up to 0.337 fF
tp line, next tp line   0.98 to 3.22 fF   0.82 to 3.25 fF   up to 0.164 fF
======================  ================  ================  ==============

9.12 Trim span diluted by the drain node wiring
-----------------------------------------------

The trim span of the same run was about 78 mV, against 103 mV on the
schematic, because about 19 fF of drain node wiring on each side dilutes
the varactors' change of capacitance. A line's weight is
(w_large - w_small) * l * Cox, so every trim varactor, all 28 of them, is
now 0.2 um long instead of 0.15 um in both the schematic and the layout.
This scales every weight by 1.33 and keeps the fitted ratios. The
varactor columns moved out to 0.815 and 2.445 um, and the drain node
buses to 1.63 um, to fit the longer gates. The generator keeps the
junction areas, so the schematic's ad, as, pd and ps are unchanged.

9.13 Figures of the balanced layout
-----------------------------------

``signoff run signoff/strongarm.toml`` passes DRC, LVS, extraction and
the fault check. The table below gives its decision time and the wiring
capacitance of the nets of section 9.10.

========================  ======  ======  ======  =======  =======  =======  =======  =======
Netlist                   tt      ss      ff      di_p     ro_p     s_p      q        src
========================  ======  ======  ======  =======  =======  =======  =======  =======
Balanced, l = 0.2 um      338 ps  445 ps  264 ps  21.7 fF  6.2 fF   2.0 fF   2.9 fF   17.4 fF
========================  ======  ======  ======  =======  =======  =======  =======  =======

The longer varactors and the metal4 buses over the sheet added about
2.6 fF to each drain node, which leaves 5 ps below the 450 ps limit at
ss. The table below gives the nominal slicer bench on the extracted
netlist (``signoff sim signoff/lane.toml slicer --corner C --samples 0``)
at each corner, before and after the di_n track was widened.

=================  ======  ==========  ============  ==========  ==========
Layout             Corner  Range       Largest step  Untrimmed   Residual
=================  ======  ==========  ============  ==========  ==========
Before widening    tt      53.7 mV     2.10 mV       0.32 mV     0.32 mV
Before widening    ss      45.9 mV     4.00 mV       2.18 mV     0.03 mV
Before widening    ff      60.3 mV     1.80 mV       0.18 mV     0.18 mV
Widened di_n       tt      53.3 mV     2.15 mV       0.72 mV     0.72 mV
Widened di_n       ss      46.8 mV     3.00 mV       2.02 mV     0.02 mV
Widened di_n       ff      60.3 mV     1.70 mV       0.46 mV     0.46 mV
=================  ======  ==========  ============  ==========  ==========

The trim range now meets its 40 mV limit at every corner, but the trim
step row and the untrimmed offset at ss are still open. At tt the sweep
steps alternate between about 1.8 mV and 0.3 to 0.6 mV on the codes that
move line 0, and the largest steps (2.10 and 2.15 mV) fall at codes -44 to
-43 and 35 to 36. At ss the chain slicers' readings are not monotonic.
Before widening, codes 14 to 17 read 14.67, 14.17, 13.62 and 13.12 mV and
code 36 read 4.0 mV above code 35. After widening, codes -1 to 4 read
0.02, 2.02, 2.47, 2.87, 0.47 and 2.02 mV. The slicer on 1 kohm drive walks
codes -16 to 16 in regular steps of about 1 mV and reads -1.57 mV (before)
and -2.57 mV (after) at code 0, so the nominal slicer keeps an offset of
about 2 mV at ss that the balanced couplings above do not explain.

9.14 Drain node precharge left short by the drawn load
------------------------------------------------------

At ss the drain nodes of the extracted layout were again not restored to
vdd in the low phase of the clock (note 1). With trim code 36 on slicer 0
of the slicer bench and a constant 50 mV input, di_p ended the precharge
at 1.627 V, 83 mV below the 1.71 V supply, and di_n 36 mV below it. The
3 um precharge pfets (xpd_p, xpd_n) had been sized for the schematic's
4 fF, while each drawn drain node carries about 19 fF of wiring and the
longer varactors of section 9.12. The shortfall depends on the last
decision and on the trim code, as do the readings at ss in section 9.13
that are out of order near code 0 and the 3 to 4 mV steps at the chain
starts. In a copy of the extracted netlist, doubling the
precharge width left 3 mV on di_p and 0.4 mV on di_n.

The wider precharge loads di_p and di_n with more junction and gate
overlap capacitance, so the same copy was used to choose one change that
wins back the decision time. The table below gives the ss decision time
of ``benches/strongarm.sp`` run with ngspice on that copy.

===============================================  ==========
Change to the extracted netlist                  ss
===============================================  ==========
None                                             443.9 ps
Precharge x2                                     449.7 ps
Precharge x2, first inverters x1.5               434.4 ps
Precharge x2, tail x1.3                          433.4 ps
Precharge x2, tail x1.4                          429.6 ps
Precharge x2, tail x1.5                          426.4 ps
Precharge x2, tail x1.2, first inverters x1.3    427.0 ps
===============================================  ==========

The input pair at 1.25 times its width, and the second inverters at 1.5
times, gave no gain. The first inverters were chosen because their
larger pfets fit the latch rows without moving a row. Now xpd_p and
xpd_n are 6 um wide in two 3 um fingers. They are centred 0.75 um below
the precharge row, so they keep its top ring line, and the n-well is
extended under them. The first inverters (xiap, xian) are 0.63 um (nfet)
and 1.89 um (pfet) wide. Their pfets reach 0.63 um further down, and the
output buses meet their gates there. Every coupling of the extracted
netlist stays within 0.01 fF of its former difference to its mirror, and
the precharge adds 0.043 fF from ck and 0.18 fF from vdd to each drain
node.

``signoff run signoff/strongarm.toml`` passes DRC, LVS, extraction and
the fault check, and the table below gives its decision time.

========================  ======  ======  ======
Netlist                   tt      ss      ff
========================  ======  ======  ======
Balanced, l = 0.2 um      338 ps  445 ps  264 ps
Precharge x2, inverters   331 ps  437 ps  256 ps
========================  ======  ======  ======

The table below gives the nominal slicer bench on the extracted netlist
(``make extracted``, then ``signoff sim signoff/lane.toml slicer --corner
C --samples 0``) at each corner.

======  ==========  ==========================  ==========  ========  ============  ==========
Corner  Range       Largest step                Untrimmed   Residual  Drive offset  Drive step
======  ==========  ==========================  ==========  ========  ============  ==========
tt      52.39 mV    1.75 mV, codes -12 to -11   0.58 mV     0.47 mV   0.56 mV       0.65 mV
ss      46.76 mV    3.06 mV, codes 35 to 36     1.27 mV     0.02 mV   3.01 mV       1.40 mV
ff      58.61 mV    1.55 mV, codes -28 to -27   0.48 mV     0.48 mV   0.15 mV       0.20 mV
======  ==========  ==========================  ==========  ========  ============  ==========

At ss the readings near code 0 are now in order (codes -1 to 4 read
-2.37, -1.27, -0.22, -0.02, 1.97 and 2.12 mV), and the untrimmed offset
fell from 2.02 to 1.27 mV. The chain starts still stand out. Code 3 reads
1.99 mV above code 2, and code 36 reads 30.03 mV between 26.97 mV
(code 35) and 28.78 mV (code 37), so the trim step row still fails at ss.
On 1 kohm drive the ss sweep moves in uneven steps, from about 0.1 mV
(codes -7 to -4) to 2.2 mV (codes 11 to 12), and at code 16 it reads
3.01 mV above the inverter drive. The cause of both is not found yet.

10. Memory of the last decision
===============================

After section 9.14 the ss sweep still stepped by about 3 mV at the chain
starts, and on 1 kohm drive it moved in uneven steps. A copy of one
extracted slicer at ss, with its trim lines off and a static input
stepped from -6 to +6 mV and back in 0.5 mV steps of four clocks, showed
the cause. Going up it flipped at +1.5 mV, going down at -2.0 mV. At the
end of the 0.5 ns reset the output that had fallen (ro_p after a one)
stood at 1.696 V and its mirror at 1.717 V, so each evaluation started
21.6 mV in favour of the last decision. The 1 um output precharge pfets
cannot lift a fallen output in that time at ss. The trim sweep's
bisection approached each threshold from the side of its last trial, so
its readings carried that history.

The output precharge pfets (xpr_p, xpr_n) are now 2 um wide in the
schematic and the layout. Each is drawn as one taller finger on the same
row bottom, and the strap from its source to the ring moved up with the
top of the strip. In the same copy at ss the outputs now end the reset
0.4 mV apart and the staircase flips between -0.5 and 0 mV in both
directions. ``signoff run signoff/strongarm.toml`` at commit c52258a ends
SIGNOFF PASS (DRC, LVS, extraction, the layout fault), and the table
below gives its decision time.

========================  ======  ======  ======
Netlist                   tt      ss      ff
========================  ======  ======  ======
Precharge x2, inverters   331 ps  437 ps  256 ps
Output precharge 2 um     332 ps  437 ps  258 ps
========================  ======  ======  ======

The table below gives the nominal slicer bench, still the bisection of
section 9.13, on the extracted netlist of commit c52258a (``signoff sim
-j 1 --samples 0 signoff/lane.toml slicer --corner C``). It is attempt 3
on the trim step row, which is now met at every corner and has left the
pending list. The trim-drive stretch rows are met too.

======  ==========  ==========================  ==========  ========  ============  ==========
Corner  Range       Largest step                Untrimmed   Residual  Drive offset  Drive step
======  ==========  ==========================  ==========  ========  ============  ==========
tt      52.24 mV    1.35 mV, codes -28 to -27   0.36 mV     0.36 mV   0.125 mV      0.10 mV
ss      47.84 mV    1.15 mV, codes 11 to 12     0.32 mV     0.32 mV   0.125 mV      0.15 mV
ff      57.91 mV    1.60 mV, codes 51 to 52     0.49 mV     0.49 mV   0.075 mV      0.15 mV
======  ==========  ==========================  ==========  ========  ============  ==========

11. Thresholds read as ones counts
==================================

The calibration logic counts ones over a fixed number of clocks at a
fixed input and steps the trim code. The slicer bench now reads a
threshold the same way: a ramp of fixed input levels, one clock a level,
and the threshold is the top level plus half a level less the ones
count in levels. Every ramp is entered after at least one clock 10 mV
beyond its first level, so the decision before the first counted level
is the same whatever the slicer decided earlier. Levels lie on a grid of
the ramp's spacing, and a bisection over the input only chooses which
levels are used. A ramp whose count is all zeros or all ones is read
again at six times the spacing about the same centre, and then at the
first spacing about what that gave. A count still at an edge is added to
``ramp_edge_hits``, which the row slicer_ramp_edges holds at zero.

The ramps of each run are listed in the table below.

==============================  =========================  =======  ========
Reading                         Levels about               Levels   Spacing
==============================  =========================  =======  ========
Sweep, each code                last reading + last step   12       0.2 mV
Hysteresis, up then down        threshold at code 0        31       0.1 mV
Samples, codes of the crossing  zero, one level past it    6        0.4 mV
Search for the lane, code 0     bisection result           24       0.1 mV
Codes mode                      zero                       41       0.1 mV
==============================  =========================  =======  ========

The code search of the samples stays a bisection of the code at zero
input, as the logic does it with a one-clock count. After a code change
a ramp waits two clocks, and the residual ramp at the second code of the
crossing waits two more. In mismatch sample 9 at ss, code 8 read below
-0.4 mV on the third clock after the change from code 7 and between
-0.4 and 0 mV from the fifth, because the carry from 7 to 8 switches
four lines.

The nominal run ends with the hysteresis reading. All codes go to 0, and
each slicer's input steps up through 31 levels of 0.1 mV about its
threshold from the sweep, then down through the same levels. The figure
``hysteresis_mv`` is the largest difference between the up and down
readings over the five slicers, and the row slicer_hysteresis allows
0.5 mV. A reading at a ramp's edge adds 8.1 mV, so that it fails the
row. Each slicer's untrimmed threshold in ``trim_codes.txt`` is the mean
of its up and down readings.

Each positive input now carries its fixed offset (``vos_d0`` to
``vos_s`` of ``benches/slicer_offsets.sp``) in a series source, zero in
the mismatch samples. The sweep adds each slicer's offset back before it
joins the four chains, and each slicer's code in the nominal
``trim_codes.txt`` is the swept code whose reading lies nearest its
offset. In the search for the lane the offsets are measured as they
are.

When the ngspice variables ``slicer_code_d0``, ``slicer_code_d1``,
``slicer_code_e0``, ``slicer_code_e1`` and ``slicer_code_s`` are all set,
the bench applies those codes, waits four clocks and reads each
threshold on its ramp. It writes ``residual_codes.txt`` (index, code,
residual in mV) and prints ``residual_d0_mv`` to ``residual_s_mv`` and
``residual_max_mv``. A partial set, a value that is not an integer and a
code beyond 63 each stop the run with a line beginning ``error:`` and
exit code 1. Each code has its own variable, because ngspice reads
"3 -9" in one variable as a difference. Copies of the deck at commit
2c6750c were run by ngspice in this mode. At ss with every code 0 they
read -8.75, 5.75, -11.65, 9.35 and 4.25 mV, the untrimmed thresholds of
the nominal run, in 128 clocks with one ramp read again. At tt with
codes 9, -6, 12, -10 and -4 they read residuals from -0.45 to -0.05 mV
in 46 clocks. A partial set, a code of 2.5, a code of 70 and a code
that is not a number each gave the error line and exit code 1.

The ones-count bench at commit 6449ebc (``signoff sim -j 2
signoff/lane.toml slicer --corner C``, extracted slicer, nominal run and
16 mismatch samples) gave the figures in the table below. Its nominal
untrimmed readings carry the fixed offsets, so the worst is that of e0
(-11.3 mV fixed). The nominal figures are the same as those of commit
8b63a1b, whose hysteresis ramps had 51 levels.

======  ========  ==========================  ============  ==========  ==========  =============
Corner  Range     Largest step                Drive offset  Drive step  Hysteresis  Worst residual
======  ========  ==========================  ============  ==========  ==========  =============
tt      52.3 mV   1.4 mV, codes 27 to 28      0.1 mV        0.2 mV      0 mV        0.5 mV
ss      47.7 mV   1.2 mV, codes 43 to 44      0.1 mV        0.2 mV      0 mV        0.4 mV
ff      57.8 mV   1.6 mV, codes 59 to 60      0.1 mV        0.2 mV      0 mV        0.6 mV
======  ========  ==========================  ============  ==========  ==========  =============

Code 0 reads -0.40 mV at every corner once the fixed offsets are taken
out. The figures are multiples of the ramps' 0.1 and 0.2 mV spacing. The
mismatch samples are listed in the next table. Their residuals are read
on ramps of 0.4 mV and their untrimmed offsets by a bisection to 0.5 mV.

======  ====================  ===================  ==================
Corner  Worst residual        Worst untrimmed      Ramps read again
======  ====================  ===================  ==================
tt      0.6 mV                21.25 mV             none
ss      0.6 mV                21.25 mV             2 of 32
ff      0.6 mV                20.75 mV             none
======  ====================  ===================  ==================

The same deck was run by ngspice at ss on the extraction of the 1 um
output precharge (taken from a run before commit c52258a). It gave a
hysteresis of 2.9 mV on every slicer (for d0 up at -7.25 mV, down at
-10.15 mV), which fails the row, while its largest step (1.2 mV, codes
51 to 52), drive offset (0.1 mV) and drive step (0.2 mV) matched those
of the 2 um precharge. The ramps read a threshold from the same side
every time, so they no longer see the memory in the trim rows, and the
hysteresis row is the one that holds it.

The bench now takes more clocks than the bisection did. Each nominal
run took 569 clocks at tt and ss and 621 at ff, against 305, because
every code is read on 12 levels after two settling clocks, where the
bisection waited four and read five. A mismatch sample took 46 clocks
(60 with a ramp read again), against 41 in sample 9 at ss on the old
bench. Over three corners that is 3995 clocks against about 2883, so
the 21.4 CPU minutes of the clean-clone run of 0b9f5c6 would become
about 30. On this machine, loaded by other runs, the three corners
above took 20.5, 18.4 and 18.7 CPU minutes (ss, tt, ff), where the old
bench's nominal runs took 4.7, 4.8 and 4.2 and its sample 9 at ss 34 s.
The search that the lane and model benches run at each corner (``set
slicer_search_only``) took 95 clocks at ss, and the codes mode 46.

12. Bench cost
==============

Every reading of the slicer bench is one clock of a single transient that
carries the five slicers, their 70 enable drivers, their clock buffers and
the front end, so its processor time follows its clock count. In the
clean-clone run of 30c7b67 its 51 runs took about 51 CPU minutes (7.1, 6.9
and 8.1 for the nominal runs at tt, ss and ff, 0.45 to 1.1 for each
mismatch sample), and the lane and model benches ran its search and codes
modes nine more times. The searches were shortened without changing what
any reading is. Every threshold is still a ones count on a ramp of the
same spacing, and the bisections only place the ramps or give the
untrimmed offset on the same 0.5 mV grid as before.

12.1 Searches
-------------

The searches before and after are compared in the next table.

======================================  ===========================  ==========================================
Reading                                 Before                       Now
======================================  ===========================  ==========================================
Samples, untrimmed threshold            bisection of +-128 mV, 9     bisection of +-32 mV, 7, then +-128 mV if
                                                                     it ends on an edge
Samples and lane, code search           128 codes, 7 probes          16 codes about the predicted code, 4
                                                                     probes, then 128 if it ends on an edge
                                                                     it never probed
Lane search, untrimmed ramp             24 levels of 0.1 mV          10 levels of 0.1 mV
Lane search, slicer 0 at codes +-63     bisection of +-96 mV, 10     bisection of +-24 mV, 8, same grid, then
                                                                     +-96 mV if it ends on an edge
Codes mode                              41 levels about zero         bisection of +-32 mV, 7, then 10 levels
Sweep, first codes                      bisection in 12 steps        bisection in 9 steps
Sweep, second code                      centred on the first         centred on the first plus 0.8 mV
Hysteresis, up and down                 31 levels of 0.1 mV          15 levels of 0.1 mV
======================================  ===========================  ==========================================

The code search is centred on the code that the untrimmed threshold and a
mean step of 0.8 mV predict. Over the 48 samples of the clean run the
chosen code lay within 6 codes of that prediction, inside the 8 codes on
either side. A bracket that ends on an edge that no probe reached is
searched again over all codes. The first probe jumps from code 0 to a code
near the crossing, which at ss sample 9 made it read the wrong side with
two settling clocks (codes 9, 18, -13 and 10 instead of 8, 17, -12 and 9),
so it waits four. In a copy of that run that saved the enable lines of
slicer 0 (code 0 to 9, lines 0 and 3), line 3 stood 43 mV and line 0 23 mV
above their final level at the end of the clock that a two-clock probe
reads, and both were within 10 mV at the end of the fourth clock. A bisection still at the edge of its wide window adds to
``ramp_edge_hits`` in modes 1 and 2. The sweep's first-link bisection
keeps no edge check, because a misplaced first ramp ends at its own edge.
The hysteresis ramps still reach 0.7 mV either side of the code-0
threshold, beyond the 0.5 mV of the row, and an edge fails the row as
before.

12.2 What was left as it was
----------------------------

The front end only sets the common mode at the operating point, and in
the transient every slicer input, the threshold pair and the clock come
from the bench's own sources. In copies of the deck with the front end
replaced by sources, run side by side with the deck itself, the same
clocks took 7 % less time in the codes mode at tt and 15 % less in sample 1
at tt. The front end stays, because the kit draws each device's mismatch
in netlist order. Without it, the input pair device X5 of slicer 0 in
sample 1 at tt took a delvto of 11.39 mV instead of -3.16 mV, so every
sample would become another die. A stand-in of resistors with one random
draw each did not reproduce the draws at any count.

The largest time step stays at 25 ps (note 6). In sample 1 at tt a
largest step of 50 ps moved two untrimmed readings by 0.5 mV and two codes
by one, and 12.5 ps moved the untrimmed reading of slicer 3 from 3.25 to
2.75 mV. The bisection readings at 25 ps are therefore good to about
one 0.5 mV step. The settling clocks (notes 3, 7 and 11) and the
ramp lengths of the sweep were kept too. Over the three nominal runs of
the clean run, 8-level and 10-level sweep ramps would have ended at an
edge in 5 to 15 and 1 to 9 of the 32 links, and each such ramp is read
twice more.

12.3 Figures
------------

The figures below come from ``signoff sim -j 2 signoff/lane.toml slicer
--corner C`` at commit d0e812d, on the extracted slicer with the
schematic front end, against the clean-clone run of 30c7b67. The nominal
runs are given in the next table.

======  =============  ========  ========  ===========  ============  ==========  ==========  ========  =========  ==========
Corner  Run            Range     Step      Drive zero   Drive offset  Drive step  Hysteresis  Residual  Untrimmed  Clocks
======  =============  ========  ========  ===========  ============  ==========  ==========  ========  =========  ==========
tt      30c7b67        52.3 mV   1.4 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.5 mV    11.65 mV   569
tt      d0e812d        52.3 mV   1.4 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.5 mV    11.65 mV   508
ss      30c7b67        47.7 mV   1.2 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.4 mV    11.65 mV   569
ss      d0e812d        47.7 mV   1.2 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.4 mV    11.65 mV   508
ff      30c7b67        57.8 mV   1.6 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.6 mV    11.75 mV   621
ff      d0e812d        57.8 mV   1.6 mV    0.1 mV       0.1 mV        0.2 mV      0 mV        0.6 mV    11.75 mV   560
======  =============  ========  ========  ===========  ============  ==========  ==========  ========  =========  ==========

Both runs give no ramp edge hit at any corner, and ``trim_sweep.txt``,
``hysteresis.txt`` and ``trim_codes.txt`` are the same files at every
corner. The 16 mismatch samples of each corner are summarised in the
next table.

======  =============  ===============  ================  ==============  ====================
Corner  Run            Worst residual   Worst untrimmed   Clocks, total   Ramps read again
======  =============  ===============  ================  ==============  ====================
tt      30c7b67        0.6 mV           21.25 mV          736             none
tt      d0e812d        0.6 mV           21.25 mV          624             none
ss      30c7b67        0.6 mV           21.25 mV          764             2
ss      d0e812d        0.6 mV           21.25 mV          624             none
ff      30c7b67        0.6 mV           20.75 mV          736             none
ff      d0e812d        0.6 mV           20.75 mV          624             none
======  =============  ===============  ================  ==============  ====================

Every sample prints the same ``residual_offset_mv``, ``untrimmed_offset_mv``
and ``ramp_edge_hits`` as before, and 44 of the 48 keep
``trim_codes.txt``. In the other four one slicer ends one code away, and
at every code that both runs read the two ramps give the same threshold.
In ss samples 14 and 16 the old search had bracketed a crossing that its
own ramps then put on one side of zero. Slicer 3 of sample 14 read
-0.6 mV at codes 7 and 8, and slicer 4 of sample 16 read +1.0 and +0.6 mV
at codes -7 and -8. The new search found the crossings, and slicer 4 of
sample 16 now reads -0.2 mV at code -9. In ss sample
3 and ff sample 6 the two codes of the crossing read the same magnitude
(0.2 mV), and the choice between them falls to rounding. The single-clock
probes of the code search are only reliable to about 0.6 mV, so a
crossing that close to zero can be bracketed one code either way.

The lane and model benches run the deck in search mode (``set
slicer_search_only``) and in codes mode with the logic's codes. The decks
of commits fccc057 (tt) and d0e812d (ss and ff), which differ only in the
nominal sweep, were run by ngspice in the lane bench's slicer folders of
the clean run of 30c7b67, with their own headers and codes. It gave the
same ``trim_codes.txt``, ``trim_step_mean_mv`` and ``residual_codes.txt``
as that run at all three corners, in the clocks of the next table.

======  ====================  ====================
Corner  Search mode, clocks   Codes mode, clocks
======  ====================  ====================
tt      95 before, 70 now     46 before, 23 now
ss      95 before, 70 now     46 before, 23 now
ff      95 before, 70 now     130 before, 23 now
======  ====================  ====================

``signoff sim signoff/lane.toml model --corner tt`` at commit 823805a,
whose deck differs from d0e812d in comments only, ran the search in 70
clocks with the trim codes and ``trim_step_mean_mv`` (0.829 mV) of the
clean run, and its rows gave 0 jitter errors in 10^6 bits, a scan sigma
error of 2.97 % and a DAC reach margin of 222.2 mV. The lane bench itself
was not run.

The processor time was measured on a shared machine loaded by other runs,
so the clock counts are the better guide. Runs of the old and new decks
side by side on the same input took 29.8 and 26.9 s for sample 1 at ss,
and 80.9 and 21.4 s for the codes mode at ff. Scaled by clocks from the
clean run of 30c7b67, the 48 samples come to about 24 CPU minutes (0.5
each, against 29), the nominal runs to about 6.3, 6.2 and 7.3 (against
7.1, 6.9 and 8.1), the search mode to 1.1 to 1.5 (against 1.5 to 2.1) and
the codes mode to 0.3 to 0.4 (against 0.6 to 1.9). The whole saving is
about 12 CPU minutes a clean-clone run. The aims of 0.3 minutes a sample
and 3 minutes a nominal run are not met. A nominal run still reads 33
codes on each slicer, each after two settling clocks on a ramp of 12
levels, and a sample still spends 7 clocks on its untrimmed threshold, 14
on its code search and 17 on its two residual ramps.

In the clean-clone run of de0ce65, which carries these searches, the 51
runs of the slicer bench took 48.4 minutes of wall time added up (51.5 in
the run of 30c7b67). The 48 samples took 26.7 minutes (29.5 before) and the
nominal runs about as long as before. Every figure that the slicer, lane
and model benches printed was the same as in the run of 30c7b67, and of the
trim code files only those of the four samples above differ.
