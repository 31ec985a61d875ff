.. ------------------------------------------------------------------------------
.. crossings.rst   operating points that no corner or sweep reaches
.. ------------------------------------------------------------------------------

Crossings
=========

1. Points
---------

The five corners and the rows' sweeps of temperature and VDDH reach the ends
of every range, but not every combination of process, VDDL, VDDH and
temperature. The crossings below are run outside CI by ``make crossings``.
At the first three points it runs ``signoff sim`` of the edges and ring
benches of the driver and of the core configuration's shifter and stage
benches (each drawn block on its own). At the other end of VDDL of every
corner it runs the dcd bench with its 10 seeds at both ends of temperature
and VDDH, and the eye and static benches at the corner's own temperature and
VDDH. Every block, the decoupling included, is extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDL
     - VDDH
     - Temperature
     - Run as
   * - ff_hot_low
     - ff
     - 1.08 V
     - 3.0 V
     - 85 C (and -20 C)
     - ``--corner ff_hot --at vdd=1.08 --at vddh=3.0``
   * - ss_high
     - ss
     - 1.32 V
     - 3.6 V
     - 85 C (and -20 C)
     - ``--corner ss_hot --at vdd=1.32 --at vddh=3.6``
   * - ff_cold
     - ff
     - 1.32 V
     - 3.6 V (and 3.0 V)
     - -20 C
     - ``--corner ff_hot --at temp=-20``
   * - tt_low, tt_high
     - tt
     - 1.08 V, 1.32 V
     - 3.0 and 3.6 V
     - -20 and 85 C
     - ``--corner tt --at vdd=1.08`` (or 1.32)
   * - sf_high
     - sf
     - 1.32 V
     - 3.0 and 3.6 V
     - -20 and 85 C
     - ``--corner sf_cold --at vdd=1.32``
   * - ss_high_vddl
     - ss
     - 1.32 V
     - 3.0 and 3.6 V
     - -20 and 85 C
     - ``--corner ss_hot --at vdd=1.32``
   * - ff_low, fs_low
     - ff, fs
     - 1.08 V
     - 3.0 and 3.6 V
     - -20 and 85 C
     - ``--corner ff_hot --at vdd=1.08`` (fs_hot likewise)

The benches' own sweeps add the points in parentheses. The eye and static
benches run at the corner's own temperature and VDDH only. The design's
passives are the MIM capacitors and the extracted wiring, which the locked
corners already run at wcs and bcs (ss_hot, sf_cold and fs_hot at wcs,
ff_hot at bcs).

2. Results
----------

The figures below are from ``make crossings`` on a clean clone of commit
184a893, 2026-12-26, which took 23 min. Every row holds at every crossing
but one: pad_edge_skew, the project's own bound on tpLH - tpHL, reads
30.36 ps against 30 ps at sf, VDDL 1.32 V, VDDH 3.6 V, 85 C with seed 7,
one of its 40 runs there.
The duty-cycle distortion there is 34.8 ps against 60 ps. The output stage's
Xn1_n then went from 1.9 to 2.2 um, and the same point reads 14.08 ps
(``signoff sim`` of the dcd bench at sf_high with seed 7, on the tree of
commit ea4d5fc). Over the duty-cycle row's 200 runs the skew is then 20.6 ps
at most, the duty-cycle distortion 19.1 ps and the dead time 43.2 ps, so the
miss is no longer listed. The other crossings were not run again after that
change.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_high
     - ff_cold
     - Limit
   * - propagation delay
     - 785 ps
     - 862 ps
     - 595 ps
     - 1200 ps
   * - rise, fall
     - 147, 143 ps
     - 190, 162 ps
     - 121, 115 ps
     - 300 ps
   * - pad-to-ret rise, fall
     - 109, 233 ps
     - 113, 237 ps
     - 83, 167 ps
     - 500 ps
   * - ring cycles in 40 ns
     - 19
     - 18
     - 28
     - at least 8
   * - ring period error
     - 0.92%
     - 0.78%
     - 0.71%
     - 10%
   * - shifter tpLH, extracted
     - 280 ps
     - 308 ps
     - 203 ps
     - 420 ps
   * - stage rise, extracted
     - 145 ps
     - 187 ps
     - 120 ps
     - 300 ps

At the other end of VDDL, each figure is the worst over both ends of
temperature and VDDH and 10 seeds (dcd bench), or the one point that the eye
and static benches run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_low
     - tt_high
     - sf_high
     - ss_high_vddl
     - ff_low
     - fs_low
     - Limit
   * - duty-cycle distortion
     - 18.6 ps
     - 22.5 ps
     - 34.8 ps
     - 17.2 ps
     - 22.4 ps
     - 8.3 ps
     - 60 ps
   * - pad tpLH - tpHL
     - 17.6 ps
     - 21.7 ps
     - 30.4 ps (missed)
     - 16.3 ps
     - 20.4 ps
     - 9.5 ps
     - 30 ps
   * - break-before-make dead time
     - 64.4 ps
     - 90.5 ps
     - 86.4 ps
     - 109.5 ps
     - 58.6 ps
     - 75.5 ps
     - at least 10 ps
   * - node beyond a rail
     - 0.200 V
     - 0.180 V
     - 0.182 V
     - 0.178 V
     - 0.164 V
     - 0.193 V
     - 0.25 V
   * - device peak less VDDH
     - 0.200 V
     - 0.184 V
     - 0.187 V
     - 0.180 V
     - 0.169 V
     - 0.193 V
     - 0.25 V
   * - PRBS7 eye width
     - 0.989 UI
     - 0.983 UI
     - 0.970 UI
     - 0.984 UI
     - 0.980 UI
     - 0.997 UI
     - at least 0.85 UI
   * - PRBS7 eye height
     - 99.9%
     - 99.9%
     - 100.0%
     - 99.5%
     - 100.0%
     - 99.7%
     - at least 85%
   * - static current, din low, high
     - 0.004, 0.007 uA
     - 0.007, 0.010 uA
     - 0.003, 0.006 uA
     - 0.007, 0.011 uA
     - 0.213, 0.203 uA
     - 0.039, 0.045 uA
     - 2 uA

The supply, model and function benches were not run at these points.

3. Fastest ring
---------------

The fastest ring is at ff_cold with VDDH = 3.6 V: a period of 1429 ps, with
ret high for 775 ps and low for 654 ps. The test logic is closed with its
ring clock at 0.8 ns, the shorter of 0.8 ns and this period, and the ring's
shortest phase (654 ps) is longer than half of 0.8 ns.
