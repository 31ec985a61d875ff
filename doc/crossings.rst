.. ------------------------------------------------------------------------------
.. crossings.rst   operating points that no corner or sweep reaches
.. ------------------------------------------------------------------------------

Crossings
=========

1. Points
---------

The five corners and the rows' sweeps of temperature and VDDH reach the ends
of every range, but not every combination of process, VDDL, VDDH and
temperature. The crossings below are run outside CI by ``make crossings``,
which runs ``signoff sim`` of the edges and ring benches (predriver, level
shifter, output stage and return buffer in place) and of the core's shifter
and stage benches (each drawn block on its own) at each point. The core is
extracted from its layout, and the predriver and return buffer are schematic.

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

The benches' own sweeps add the point in parentheses. The design has no
resistor or capacitor of the kit, so the passives crossing is the extracted
wiring of the core at the wcs and bcs corners, which the locked corners
already run (ss_hot, sf_cold and fs_hot at wcs, ff_hot at bcs).

2. Results
----------

Every row holds at every crossing. The figures below are from ``make
crossings`` on commit 1f13ba9, 2026-12-25, with the level shifter's keepers.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_high
     - ff_cold
     - Limit
   * - propagation delay
     - 783 ps
     - 857 ps
     - 592 ps
     - 1200 ps
   * - rise, fall
     - 147, 143 ps
     - 190, 163 ps
     - 122, 116 ps
     - 300 ps
   * - pad-to-ret rise, fall
     - 141, 256 ps
     - 147, 255 ps
     - 110, 180 ps
     - 500 ps
   * - ring cycles in 40 ns
     - 18
     - 17
     - 27
     - at least 8
   * - ring period error
     - 0.86%
     - 0.74%
     - 0.69%
     - 10%
   * - shifter tpLH, extracted
     - 264 ps
     - 295 ps
     - 193 ps
     - 420 ps
   * - stage rise, extracted
     - 145 ps
     - 187 ps
     - 120 ps
     - 300 ps

3. Fastest ring
---------------

The fastest ring is at ff_cold with VDDH = 3.6 V: a period of 1495 ps, with
ret high for 797 ps and low for 699 ps. The test logic is closed with its
ring clock at 0.8 ns, the shorter of 0.8 ns and this period, with this ring's
duty cycle, and its shortest phase (699 ps) is longer than half of 0.8 ns.
