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
``noise``) and ``convert`` once at every crossing, outside CI. ``convert`` runs
each of its rows at the row's own inputs: the five mid-code inputs, the middles
of codes 0, 1 and 2, and the same inputs for the input error. Every row of
those benches is judged at each crossing.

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

``make -j 3 crossings`` runs three crossings at a time, each with two ngspice
runs at a time, and writes each run's output under ``build/crossings/``. The
crossings are corners of ``crossings/crossings.toml``, which includes
``signoff/bugle.toml`` and so lists the same cells, benches and rows. It lies
outside ``signoff/``, so CI does not run it. Each run is one command, for
example::

   signoff sim crossings/crossings.toml convert --corner ff_1v7_hot --at temp=105 \
       --samples 0 -j 2 --out build/crossings/ff_1v7_hot/convert

``--samples 0`` leaves the mismatch rows out, so ``carry`` gives the carry
without mismatch. ``--at temp`` holds the rows that set a temperature of their
own (``msb_carry``, ``low_edge_margin_slow_hot`` and ``code_slow_hot``) at the
crossing's temperature. Note that ``--corner`` applies every row of a bench,
so the rows that the specification sets at typical only (``code_typical`` and
``supply_current``) are judged at the crossings too. We read those as
information. The target carries on after a run that fails or misses a row,
and fails at the end, naming each such run in ``build/crossings/failed``.

Results
-------

``make -j 3 crossings`` on the tree that brought the 50 ns time step and the
bench replica kept out of the mismatch draw ran every crossing to the end and
met every row printed there, the rows set at typical included. The table
below is its output, written by ``make crossings-table``.

.. include:: crossings_results.rst

The carry bench also prints the MSB carry without mismatch (``delta_na``,
not a row there, since ``msb_carry`` asks for mismatch samples). It is -66.4
to -66.9 nA at every cold crossing and +120.4 to +121.5 nA at every hot one.
The hot figure is much larger than the error budget's Vds and leakage entry
(2.0 nA at ff_hot), which misses a temperature-dependent part of the carry,
and ``msb_carry`` judges the carry with mismatch at -20 C only. With 30
mismatch samples at 105 C (``signoff sim signoff/bugle.toml carry --corner C
--at temp=105 --samples 30``) its mean and 3 sigma reach 257.5, 256.2 and
258.7 nA at tt, ss_cold and ff_hot (sigma 45 nA), inside 390 nA. The project
row ``msb_carry_hot`` now holds it in CI.

What was mended
---------------

No block stopped working and no row was missed at any crossing. The one
finding, the hot carry above, needed no change to the circuit and is kept as
the project row ``msb_carry_hot``.

Mismatch on the whole converter
-------------------------------

The project row ``code_mismatch`` converts the five mid-code inputs at tt on
10 fixed-seed mismatch samples of the whole converter, extracted array
included, and holds each code within one code. The spread of the codes,
from ``signoff sim signoff/bugle.toml convert --corner tt --samples 10 --at
iin=10.547u,50.391u,100.391u,150.391u,194.922u -j 2`` (both conversions of a
run gave the same code):

.. list-table:: Codes on the mismatch samples at tt (signoff sim, extracted array)
   :header-rows: 1

   * - Input
     - Due
     - No mismatch
     - Samples 1 to 10
   * - 10.547 uA
     - 13
     - 13
     - 13 in all ten
   * - 50.391 uA
     - 64
     - 64
     - 64 in all ten
   * - 100.391 uA
     - 128
     - 128
     - 128 in all ten
   * - 150.391 uA
     - 192
     - 192
     - 192 in all ten
   * - 194.922 uA
     - 249
     - 249
     - 249 in nine, 250 in sample 7

In sample 7 the replica delivered 41.6 nA more than the intended
194.922 uA: the replica-drain loop's own offset held ``rep`` away from
``vref``, and the replica's output conductance turned that into current.
That error belongs to the converter. The rest of the step to code 250
(about 0.45 LSB) is the array and the comparator of that sample.

Before the bench's replica and master were kept out of the draw, the same
row gave 63, 127, 190 and 247 on sample 2, two codes low at the top, because
the bench delivered up to 993 nA less than the intended input (see the
design notes). That was the first attempt at the row; the change to the
bench was the second, and the row is met.
