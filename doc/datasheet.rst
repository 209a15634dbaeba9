BUGLE datasheet
===============

BUGLE is an 8-bit direct current-to-digital converter for SKY130. It digitises
the sampled load current of an LDO, 0 to 200 uA (1:100 of a 20 mA load), with an
LSB of 781.25 nA, at 10 kS/s from a 100 kHz clock. Nothing is trimmed.

The input current flows into one summing node, ``sum``. A binary-weighted array of
cascoded NMOS mirror branches sinks a trial current from the same node, and a
Träff current comparator tells the SAR logic whether the input is above or below
that trial. There is no sense resistor and no intermediate voltage. The input
arrives through the LDO's PMOS sense replica, whose drain must sit at the LDO
output. A PMOS cascode (MPC), driven by an OTA, holds that drain at ``vref`` and
passes the current on to ``sum``.

The converter has two parts. ``bugle_core`` is the analog macro, with the drawn
array ``dac`` and the schematic leaves ``bias``, ``isolation`` and ``comparator``.
``sar`` is the conversion logic in SystemVerilog, for the standard-cell flow.

Block diagram
-------------

::

      vdd ── LDO sense replica
                   │ rep
      vref ──► isolation: OTA drives MPC
                   │ sum
                   ├────► comparator ──► cmp ──► sar ──► code[7:0], valid
                   ▼                              │ trial[7:0]
      iref ─────► dac ◄── b7..b0 ─────────────────┘
                   ▲ vbn, vcn
                  bias

Pins
----

.. list-table:: Pins of ``bugle_core``
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.7 to 1.9 V
   * - ``iref``
     - input
     - 12.5 uA reference current, flowing into the pin. The pin is the
       reference unit's drain, held a follower's gate-source voltage above
       ``vbn``, and sits 0.19 V below ``vdd`` at ss_cold, 0.36 V at tt and
       0.54 V at ff_hot.
   * - ``vref``
     - input
     - Replica-drain reference, ``vdd`` minus 200 mV
   * - ``rep``
     - input
     - Drain of the LDO's sense replica. The input current flows in here.
   * - ``b7`` to ``b0``
     - input
     - Branch enables, at ``vdd`` levels, from ``trial[7:0]`` of ``sar``
   * - ``bd``
     - input
     - Dummy enable. Tie it to ``vss``.
   * - ``cmp``
     - output
     - High when the input is above the trial current, to ``cmp`` of ``sar``

.. list-table:: Pins of ``sar``
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``clk``
     - input
     - 100 kHz or 250 kHz, rising edge active
   * - ``rst_n``
     - input
     - Asynchronous reset, active low
   * - ``cmp``
     - input
     - Comparator decision, sampled on the rising edge
   * - ``trial[7:0]``
     - output
     - Drives ``b7`` to ``b0``
   * - ``code[7:0]``
     - output
     - Result of the last finished conversion, binary, ``code[7]`` the MSB
   * - ``valid``
     - output
     - High for one clock when ``code`` is renewed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply ``vdd``
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 105 C
   * - Reference current into ``iref``
     - 12.5 uA, delivered at the pin's voltage given under Pins
   * - Reference ``vref``
     - ``vdd`` minus 200 mV
   * - Input current into ``rep``
     - 0 to 200 uA, from a PMOS sense replica
   * - Clock ``clk``
     - 100 kHz (250 kHz is a stretch goal, see below)

The LSB is the current into ``iref`` divided by 16 and nothing is trimmed, so
the reference source's own error reaches the codes in full. An error of 0.1 %
is a quarter LSB at full scale. The source must therefore deliver 12.5 uA into
a pin as close as 0.19 V to ``vdd`` (ss_cold), far from the threshold or so
above ``vss`` of a usual NMOS mirror input. The pin voltages in the table of
pins come from copies of the ``convert`` deck on commit c524c51 (extracted
array, ideal reference source), which printed ``vdd`` minus ``v(iref)`` over
both conversions at 10.547 and 194.922 uA. At 10.547 uA the pin moved by less
than 1 mV, and at 194.922 uA it dipped by at most 11 mV at clock 0, which
turns every branch off.

The rows of the results table are judged at three corners, and each row gives
the corner of its worst figure. They are tt (1.8 V, 27 C), ss_cold (slow process,
1.7 V, -20 C, high resistance and capacitance) and ff_hot (fast process, 1.9 V,
105 C, low resistance and capacitance). The testbenches feed
``vref`` through 1 kOhm with 2 pF, the supply through 0.5 Ohm with 100 pF, and
each of ``b7`` to ``b0`` through 2 kOhm, and they load ``cmp`` with 5 fF. The
reference current and the sensed input come from sources of their own, so the
supply current figures below leave them out. The reference source is ideal, so
every figure below assumes that 12.5 uA reaches ``iref``.

Conversion
----------

One conversion takes 10 clocks. The first rising edge of ``clk`` after ``rst_n``
is released is clock 0 of the first conversion.

- Clock 0 clears ``trial``, so every branch is off and ``sum`` rests at the
  comparator's upper clamp.
- Clock 1 sets bit 7. Each of clocks 2 to 9 keeps the bit set on the clock before
  when ``cmp`` is high and clears it when ``cmp`` is low, and clocks 2 to 8 also
  set the next lower bit.
- Clock 9 loads ``code`` with the decided bits, ``{trial[7:1], cmp}``, and raises
  ``valid`` for one clock. The next conversion starts on the following edge.

``code`` and ``valid`` change on the same rising edge, so logic on the same clock
takes ``code`` on the next edge while ``valid`` is high. ``code`` holds its value
until the next clock 9. Each trial stands for one clock period, 10 us at
100 kHz and 4 us at 250 kHz, in which the array settles and the comparator
decides. The ``decision_time`` row holds that to 7.5 us, and
``decision_time_250k`` to 3 us, the part of a 4 us bit that the logic leaves
after the drivers' start and its own sampling.

The transfer is a floor. Code k covers inputs from k LSB to k+1 LSB, so the
middle of a code is half an LSB above its start. For example 100.391 uA, the
middle of code 128, gives code 128. The figure shows that conversion at tt.

.. figure:: conversion.png

   One conversion of 100.391 uA at tt on the extracted array. The title names the
   run. The top panel numbers the clocks of the conversion.

Results
-------

The results come from ``signoff run`` on both configurations. The column "From"
says what each row ran on.

- *extracted array*: the whole converter with ``dac`` drawn, extracted with its
  wiring capacitance and put back into every bench, and the other leaves as
  schematics with junction areas and estimated wire loads. The wiring between
  the blocks is an estimate too.
- *schematic*: the ``dac`` schematic in place of the drawn array.
- *model*: the behavioural model, which takes its branch currents, slopes,
  leakage, comparator thresholds and node noise from block runs of the same
  corner and mismatch sample.
- *RTL* and *routed netlist*: the SAR logic in simulation and after the
  standard-cell flow.

Rows marked "own" are the project's own, from the design review and the error
budget. Stretch rows are printed and gate nothing.

.. include:: results_table.rst

Linearity
---------

DNL and INL over all 256 codes come from the model, with 20 fixed-seed mismatch
samples at each corner, because a full ramp on transistors is too long for CI.
The plot shows the corner and sample with the worst DNL or INL.

.. figure:: linearity.png

   DNL and INL of the worst run (model). The title names the corner, the sample
   and the run. Dashed lines are the limits, and dotted lines the 0.5 LSB stretch
   goal for DNL.

The gain error and the offset are not part of DNL and INL, which are measured
against the end-point line through the first and last transitions. They are
given here apart.

.. include:: gain_offset.rst

The model is checked against the circuit in two ways, at codes 13, 64, 127,
128, 192 and 249. ``model_agreement`` compares DAC currents: the extracted array
with every bit of each code set at once, ``sum`` forced to the balance voltage,
against the model's sum of single-branch currents. It shows what superposition
misses (the shared ``vbn``, leakage and the Vds of each branch), but the
comparator's threshold is not part of it. ``transition_agreement`` compares the
model with the converter: at each corner the whole converter, with its SAR logic
and the extracted array, converts 78 nA (0.1 LSB) below and then above the
model's T(k), and must give k - 1 and then k. It holds the model's transitions,
thresholds included, within 0.1 LSB of the converter's own.

.. figure:: agree.png

   The model's DAC current against the extracted array's at each corner, with the
   difference on the right axis and the limit dashed. The title names the run.

Node noise
----------

The input-referred noise at ``sum`` is an estimate from ``.noise``, since the
kit's devices are silent in transient. It is read at ``x``, where the decision
is taken, from 100 Hz to 1/(2 t_flip) of the corner, with t_flip the longest
flip of ``comparator_resolution`` there (313, 253 and 412 kHz at tt, ss_cold and
ff_hot), the sweep ending on the band edge. The reference unit's noise reaches
every branch that is on through ``vbn``, so the noise grows with the code.
Figures in nA rms from the ``noise`` bench in the CI run on commit 12aed36
(schematic leaves, extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 128
     - Code 249
   * - tt
     - 7.56
     - 13.82
   * - ss_cold
     - 6.96
     - 12.72
   * - ff_hot
     - 8.51
     - 15.55

The ``node_noise`` row (at most 13 nA) is missed at code 249 at tt and ff_hot,
and the error budget carries 3 sigma of the worst figure, 46.6 nA against its
39 nA share. The faster flip of the 250 kHz design widens the band, and serves
the 100 kHz clock too. The model scales its noise draw with the trial current
from the same two codes.

Supply current
--------------

The supply current is taken at the ``vdd`` pin and averaged over one conversion.
The comparator's share depends on the input, because its NMOS follower carries
the difference whenever a trial exceeds the input. It is therefore largest at
small inputs, and the ``supply_current`` row is judged at every mid-code input.

.. include:: supply_current.rst

The SAR logic runs as a Verilator model inside ngspice and draws nothing there.
Its power comes from the flow's report as ``flow.power_uw``, in the table of
reported figures below.

Area
----

The array is the only drawn block. Its area comes from its layout, and the
figures below come from the sign-off of ``signoff/dac.toml``, which reports them
without binding them to any row.

.. figure:: dac_layout.png

   The drawn array (extracted layout).

.. include:: reported_figures.rst

The other leaves are not drawn, so their device areas are summed from the
schematics. These sums are estimates and bind nothing.
They leave out spacing, wells, taps and wiring, which is why the drawn array is
larger than its own device sum. The MIM capacitors sit between metal 3 and
metal 4 and can be placed over transistors.

.. include:: device_area.rst

SAR logic area and power
~~~~~~~~~~~~~~~~~~~~~~~~

The area and power of ``sar`` come from the standard-cell flow
(sky130_fd_sc_hd and OpenROAD) as ``flow.area_um2`` and ``flow.power_uw``. They
are reported and bound by no row, and they appear in the table of reported
figures above. The power is the flow's estimate at the slow corner and at its
default switching activity, not at a measured workload.

Replica-drain loop
------------------

The OTA drives MPC's gate and MPC's source is the replica drain, so MPC acts as a
follower inside the loop. The second pole sits at ``rep`` and falls lowest at
small inputs, so the loop is judged from 1 to 200 uA at every corner
(``loop_phase_margin``). The plot shows the loop gain at 10 uA, broken at the
OTA output with every branch off, as in the loop bench.

.. figure:: loop_gain.png

   Loop gain and phase of the replica-drain loop at 10 uA and tt, extracted array.
   The title names the run.

Small inputs
------------

With little or no input the OTA reaches the end of its output range, and ``rep``
falls below ``vref``. The table gives the lowest input at which ``rep`` stays
within the ``replica_max`` and ``replica_min`` limits through two conversions,
from runs of the conversion bench at low inputs on the extracted array. Every
input tried above the one given was held too.

.. include:: rep_hold.rst

Below that input ``rep`` is free to fall, which the specification allows. The
last column gives the codes of those runs. The ``recovery`` bench converts 50.391 uA straight after 96 us
with no input, and the rows ``recovery_corners`` and ``recovery_typical`` hold
that conversion to its code.

The 250 kHz clock
-----------------

At 250 kHz a bit lasts 4 us and a conversion 40 us (25 kS/s). The logic leaves
3 us of the bit for the decision: the array's settling after the trial-code
edge, then the comparator's flip on the input's excess. Four parts of the
design keep that within 3 us at every corner, and each also serves the
100 kHz clock:

- ``vbn`` comes from a flipped voltage follower, about 47 Ohm at 1 MHz, so the
  gate charge that a turning-on branch gives up (about 3 pC for the MSB)
  moves it by a millivolt or two and the reference loop hardly answers.
- Bits 2, 1 and 0, series stacks of 4, 8 and 16 elements, are steered: while
  such a bit is off a second cascode of the same size takes its current to
  ``vdd``, so the stack stays charged and its current at ``sum`` settles
  within about 0.1 us of its edge. This costs up to 5.5 uA of supply current
  while those bits are off.
- ``vcn`` is held by a regulator from the wide-swing generator's own node,
  within 3.5 mV of it, and recovers from the turn-on charge of the cascode
  gates within 1 us.
- The comparator's first inverter carries a diode-connected lvt PMOS between
  its drains, so the PMOS follower's gate sits one lvt PMOS threshold below
  the NMOS follower's (0.37 V at ss_cold, 0.22 V at tt, 0.04 V at ff_hot).
  The followers' dead zone narrows most at ss_cold, where the flip on 39 nA
  was slowest, and both followers stay off at balance at every corner
  (``comparator_dead_zone``).

``decision_time_250k`` and ``code_250k_edges`` in the results table give the
figures: the longest decision at each corner, and the code at 250 kHz against
the code at 100 kHz of one held input 78 nA (0.1 LSB) below and above the
converter's transitions into codes 32, 192 and 255. ``clock_250k`` converts
the five mid-code inputs at 250 kHz.

The SAR logic is checked at both clocks. Its testbench runs every conversion at
100 kHz and at 250 kHz with a comparator that decides 2.76 us after each trial
edge (the ``resolve`` bench's ss_cold figure, rounded up), and the flow is
timed at 250 kHz with 3 us of the 4 us bit given to the decision. The slacks are
those of the 10 us clock, since the worst path is ``trial`` to its output,
whose 100 ns budget does not scale with the period.
