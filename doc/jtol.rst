.. ============================================================================
.. jtol.rst                    Jitter tolerance of the link model
.. ============================================================================

Jitter tolerance
================

1. Measurement
--------------

The CDR's tolerance of sinusoidal jitter (SJ) is measured on the link model,
in which the Verilated logic runs closed around the lane's blocks as they
were measured at one corner. Every figure here comes from the model, so a
zero error count is an estimate for the noise and jitter that the model
assumes.

One point is one run of ``sescan_model jtol`` with the SJ amplitude and
frequency given by ``--sj-uipp`` and ``--sj-mhz`` (0.5 UIpp and 1 MHz by
default). The source carries the SJ, 0.02 UI rms random jitter and a
frequency offset of +200 ppm in one run and -200 ppm in the other. Each run
trains the lane from reset under this stimulus, lets the loop run for 100 us
and then checks 10^6 decisions of d0 and d1, with seed 1. The errors are
counted in two ways:

* each decision against the source bit nearest to it, which cannot see a
  slip of the recovered clock by a whole UI
* by the logic's PRBS7 checker, which counts a slip as a run of errors

Bits that the checker leaves unchecked while it is out of sync count as
errors beyond an allowance of 256. A point passes when the lane reaches run
in both runs and neither count holds an error.

``make jtol`` (``scripts/jtol_sweep.py``) searches the tolerance at eight
frequencies from 100 kHz to 50 MHz at tt, ss and ff, with at most two
processes (``JTOL_JOBS``). The amplitude starts at 0.4 UIpp and is raised by
half until a point fails, and the last pass and the first failure are then
bisected to 0.01 UIpp. Bisection takes errors to rise with amplitude, so
points at 1.1, 1.25 and 1.5 times the first failure are run as a test of
that assumption. Every point is written to ``build/jtol/jtol_points.txt``
and the curve to ``build/jtol/jtol_curve.txt``, from which
``scripts/plot_jtol.py`` draws ``doc/plots/jtol.png``.

2. Results
----------

The parameter files came from the model bench on the tree of commit 275b049,
which runs the block benches on the schematic with the extracted data
slicer: ``signoff sim signoff/lane.toml model --corner tt`` and then
``--corner ss,ff -j 1``. Each ``signoff sim`` run empties its folder, so
every corner's ``lane.param`` was copied with its pulse and phase table into
``build/jtol-params``. The sweep is ``make jtol JTOL_RUN=build/jtol-params
JTOL_JOBS=1`` on commit e4c971a (289 points, 9 CPU minutes on one core).

The largest amplitude that passed at each corner, rounded down to 0.01 UIpp,
is given in the following table with the peak phase error of that point in
parentheses. A point marked (L) failed above this amplitude because the lane
did not reach run, and every other one because errors were counted.

===========  ===================  ===================  ===================
SJ (MHz)     tt (UIpp)            ss (UIpp)            ff (UIpp)
===========  ===================  ===================  ===================
0.1          2.85 (0.13 UI) (L)   2.77 (0.14 UI) (L)   3.14 (0.15 UI) (L)
0.2          1.87 (0.14 UI) (L)   2.14 (0.15 UI) (L)   1.64 (0.15 UI) (L)
0.5          1.09 (0.26 UI) (L)   1.05 (0.27 UI) (L)   1.03 (0.24 UI) (L)
1            0.71 (0.38 UI)       0.68 (0.37 UI)       0.71 (0.41 UI)
3            0.57 (0.40 UI)       0.51 (0.38 UI)       0.60 (0.43 UI)
10           0.55 (0.41 UI)       0.50 (0.39 UI)       0.57 (0.43 UI)
20           0.51 (0.38 UI)       0.48 (0.36 UI)       0.55 (0.41 UI)
50           0.43 (0.42 UI)       0.40 (0.38 UI)       0.45 (0.43 UI)
===========  ===================  ===================  ===================

At the specification's frequency of 1 MHz the lane tolerates 0.68 UIpp at ss,
1.36 times the specified 0.5 UIpp. From 3 to 20 MHz the tolerance falls to
between 0.48 and 0.51 UIpp at ss, and at 50 MHz to 0.40 UIpp. The
specification sets the point at 1 MHz only.

Below 1 MHz the curve is set by lock acquisition and not by tracking. At the
amplitudes that passed, the peak phase error is only 0.13 to 0.27 UI, and
above them the lane did not reach run. Two of these points were rerun for
their cause (ss at 0.2 MHz, ff at 0.5 MHz), and both were LOCK time-outs
(fail cause 3) after 4,096 words. The likely cause is that the lock
detector's windows of 256 words do not balance their votes while the loop
follows the SJ, which was not examined further. These figures are therefore
the tolerance of a lane trained under the jitter. The small phase error
suggests that a locked lane would track larger amplitudes, but this was not
run, because the model cannot switch the SJ on after lock. At tt and 100 kHz
a point at 3.15 UIpp passed above the first failure at 2.86 UIpp, so lock
under SJ does not fall monotonically with amplitude and the points marked
(L) are the search's result, not a bound. No point above the first failure
passed at any frequency from 1 MHz up.

The curve is drawn in ``doc/plots/jtol.png``, on which a circle marks the
points limited by lock. The plot was redrawn from the same curve file by
``scripts/plot_jtol.py`` of commit 3b0c90f, which only changed its axis
labels.

3. Hand-made lane
-----------------

The same search on the model's hand-made test lane (``lane.param`` of the
model's test cases, ``scripts/jtol_sweep.py --frequencies 1,3,10`` on commit
e4c971a) can be set against the held-out runs of the design review (Review
of the trained lane and the drawn slicer, finding M12), which counted 10
seeds of 16,384 bits a point. The figures are given in the
following table.

===========  ========================  ==============================
SJ (MHz)     This search (UIpp)        Held-out runs, zero errors at
===========  ========================  ==============================
1            0.79, first failure 0.81  0.80 UIpp
3            0.68, first failure 0.69  0.70 UIpp
10           0.62, first failure 0.64  0.65 UIpp
===========  ========================  ==============================

The search counts about six times as many bits in each of its two runs, so
it finds errors at slightly lower amplitudes.

4. The specification's point in CI
----------------------------------

The rows jtol_errors and jtol_bits of the model bench run ``sescan_model
jtol`` with its defaults, so the specification's point (0.5 UIpp at 1 MHz,
+-200 ppm, 0.02 UI rms, zero errors in 10^6 bits, as an estimate) stays in
CI as before. With the logic's count now included, the model bench on the
tree of commit 275b049 gave 0 errors in 10^6 bits at tt, ss and ff, with a
peak phase error of 0.199, 0.213 and 0.215 UI.