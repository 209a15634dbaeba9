Crossings
=========

CI judges every row at three corners. Each of them puts the ends of the
specification's ranges together in one way: tt (1.8 V, 27 C), ss_cold (slow
process, 1.7 V, -20 C, high resistance and capacitance) and ff_hot (fast process,
1.9 V, 105 C, low resistance and capacitance). That pairs slow devices with the
low supply and the cold end, which is the worst case for headroom, and fast
devices with the high supply and the hot end, which is the worst case for
leakage. The specification's ranges allow other pairings, and some of them are
worse for one block or another. Fast devices at 1.7 V and 105 C bring the
comparator's trip point up against the cascodes' high edge, for example, and
slow transistors with low-resistance, low-capacitance passives give the loops
less damping than either corner. Each such pairing is a crossing.

We run each block's shortest bench (``carry``, ``loop``, ``resolve`` and
``noise``) and ``convert`` at the five mid-code inputs once at every crossing,
outside CI. Every row of those benches is judged at each crossing.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ff_1v7_hot``
     - ff
     - 1.7 V
     - 105 C
     - low
   * - ``ss_1v9_cold``
     - ss
     - 1.9 V
     - -20 C
     - high
   * - ``ss_low_rc``
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ``ff_high_rc``
     - ff
     - 1.9 V
     - 105 C
     - high
   * - ``tt_cold``
     - tt
     - 1.8 V
     - -20 C
     - typical
   * - ``tt_hot``
     - tt
     - 1.8 V
     - 105 C
     - typical

Running them
------------

``make crossings`` runs them all, two ngspice runs at a time, and writes each
run's output under ``build/crossings/``. The crossings are corners of
``crossings/crossings.toml``, which includes ``signoff/bugle.toml`` and so
lists the same cells, benches and rows. It lies outside ``signoff/``, so CI
does not run it. Each run is one command, for example::

   signoff sim crossings/crossings.toml convert --corner ff_1v7_hot --at temp=105 \
       --at iin=10.547u,50.391u,100.391u,150.391u,194.922u --samples 0 -j 2 \
       --out build/crossings/ff_1v7_hot/convert

``--samples 0`` leaves the mismatch rows out, so ``carry`` gives the carry
without mismatch. ``--at temp`` holds the rows that set a temperature of their
own (``msb_carry``, ``low_edge_margin_slow_hot`` and ``code_slow_hot``) at the
crossing's temperature. Note that ``--corner`` applies every row of a bench,
so the rows that the specification sets at typical only (``code_typical`` and
``supply_current``) are judged at the crossings too. We read those as
information. The target carries on after a run that fails or misses a row,
and fails at the end.

Results
-------

RESULTS

What was mended
---------------

MENDED
