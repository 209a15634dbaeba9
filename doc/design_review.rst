Design review
=============

The plan was reviewed before design by reviewers with no part in it, who worked
concrete cases by hand from the kit's model files. A second reading of the plan
and the specification added cases A to C. After the first circuit had been built,
it was read as netlists and decks and run on inputs of its own, and the plan for
the drawn array, the model and the logic was read against it, which gave cases
11 to 18. Cases D to H came from the same reading of the first circuit and from
the crossings. Cases 19 to 27 came from a third review, of the converter as
landed with the array drawn, the model and the logic, and keep that review's
numbers. Each row gives the failing case, how serious it is, what was done, the
run or test that covers it, and where it stands.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - With regular devices the comparator trips near 0.6 V, below the cascodes'
       low edge, because Vtn plus abs(Vtp) is 1.73 V at ss_cold.
     - serious
     - Both inverters and both followers are lvt devices.
     - ``carry`` prints ``balance_v`` and ``low_edge_margin_mv`` at every corner;
       ``convert`` at every corner (code_corners).
     - fixed
   * - 2
     - Clock 0 and each branch turn-on kick ``sum``; through a short MPC that moves
       ``rep`` by 20 to 40 mV.
     - serious
     - MPC is at least 1 um long, the compensation capacitor is at least 100 times
       MPC's Cgd, and the gate-switch drivers are slew-limited.
     - ``convert`` prints ``rep_max_mv`` and ``rep_min_mv`` (replica_max,
       replica_min).
     - fixed, see the results table in the README
   * - 3
     - A triode bench replica turns 0.6 mV of ``rep`` error into 0.44 uA and code
       250 at 194.922 uA.
     - serious
     - The bench replica is a long ``pfet_01v8`` (W 1000 um, L 2 um), saturated at
       200 mV, output conductance 38 uS at 200 uA. The OTA holds ``rep`` within
       1 mV.
     - ``convert`` at tt (code_typical); ``loop`` prints ``rep_error_mv`` at each
       input and state.
     - fixed, see the results table in the README
   * - 4
     - At ff_hot the lvt MPC needs its gate up to 1.65 V, above an OTA output range
       of 0.5 to 1.1 V, so the loop opens at 1 uA.
     - serious
     - The OTA output swings from 0.5 V to ``vdd`` minus 0.2 V. Its gain stays
       above 60 dB up to 1.48, 1.56 and 1.63 V at ss_cold, tt and ff_hot, and
       at ff_hot and 1 uA the gate sits at 1.61 V with 62.9 dB.
     - ``loop`` at 1 uA at every corner prints ``ota_v`` beside ``pm_deg``.
     - fixed, see the results table in the README
   * - 5
     - The reference unit's mismatch is a gain error of about 0.48 LSB rms, so INL
       against the ideal line would fail about half the samples.
     - serious
     - INL is taken from each sample's end-point line; the reference is two by two
       elements. Every unit of bits 7 to 4 is now a two by two as well.
     - The linearity measurement and its tests, not built yet (listed in
       ``signoff/pending``).
     - not built yet
   * - 6
     - Each turn-on kicks ``vbn``; at 250 kHz 0.4 uA can remain at the last
       decision.
     - minor
     - ``vbn`` is buffered by an lvt follower and ``vcn`` carries MIM
       decoupling; 250 kHz is a stretch goal.
     - ``convert_fast`` (clock_250k, stretch).
     - fixed, see the results table in the README
   * - 7
     - No lower clamp exists at 200 uA, and 100 uA with the MSB alone has no
       defined operating point.
     - minor
     - Upper clamp at every input; lower clamp only for codes at least 2 LSB above
       the input.
     - ``loop``
     - fixed
   * - 8
     - Loading ``code`` from the register as it stood before clock 9 gives 65, 129
       and 193.
     - minor
     - ``code`` takes the decided LSB from ``cmp``.
     - ``tests/test_sar.py`` with an ideal comparator; ``convert`` (code_typical).
     - fixed
   * - 9
     - The follower loop of the comparator is a feedback amplifier whose stability
       at 100 to 200 uA was never shown.
     - minor
     - Its loop is broken at the followers' gates.
     - ``loop`` (comparator_phase_margin).
     - fixed, see the results table in the README
   * - 10
     - The CI time table left out the model fault and the cost of reltol 1e-4.
     - minor
     - One ``convert`` run was timed (about 25 s of CPU at each corner) before the
       table was trusted. The whole CI run, sign-off included, took 7 minutes on 8 cores.
     - CI's own run time.
     - fixed
   * - A
     - Nothing measures the 39 nA resolution. A comparator needing 300 nA would pass
       every code row, yet shift the 12/13 and 13/14 transitions by 300 nA in
       opposite directions, a DNL of -0.77 LSB.
     - serious
     - The ``resolve`` bench applies 39 nA about balance starting from the
       opposite clamp, at every corner. It times the comparator alone with the
       trial code held (``flip_us``) and the whole decision after a code edge
       (``decision_us``). The first run showed 6 to 12 us after a code edge, which
       led to the buffered ``vbn``.
     - ``resolve`` (comparator_resolution, at most 3 us, and decision_time, at
       most 7.5 us, both project rows).
     - fixed
   * - B
     - The lower clamp is checked only at about 2 uA of follower current, while the
       MSB trial at a 1 uA input drives it to about 99 uA.
     - serious
     - ``loop`` also runs codes 64, 128 and 192 at the lower clamp wherever they
       exceed the input by 2 LSB, so the NMOS follower carries up to about
       150 uA.
     - ``loop`` (comparator_phase_margin, every state).
     - fixed
   * - C
     - At slow process, 105 C and 1.7 V the trip was thought to sit 0 to 70 mV above
       the low edge.
     - serious
     - None needed for this design: the slow, hot, 1.7 V run gives a balance
       voltage of 0.94 V against a low edge of 0.58 V, a margin of 358 mV. The
       crossing stays as a project row.
     - ``carry`` and ``convert`` at ss, 105 C, 1.7 V (project rows).
     - wrong for this design; row kept

Review of the first circuit and of the plan for the drawn array
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 11
     - The bench replica does not deliver small currents. ``convert`` at tt with
       1.0 and 1.2 uA gave code 0 where 1 is due, because the sense supply
       delivered 4 nA and 0.10 uA in place of 2.0 and 2.4 uA. The servo slewed at
       a rate set by the input and was slowed 1000 times before it had arrived.
     - serious
     - The servo's error is taken relative to the current, so it settles as fast
       at 1 uA as at 250 uA, and the master is set from the operating point
       before the supply ramp. Every transient bench prints ``input_error_na``,
       the replica's delivered current less the intended input.
     - ``input_error``, ``input_error_250k``, ``input_error_resolve``,
       ``input_error_recovery`` (within 10 nA at every corner), ``code_lowest``
       and ``code_zero``, all project rows.
     - fixed, see the results table in the README
   * - 12
     - The follower loop had 46.0 degrees at ss_cold and 100 uA against its
       45 degree row, and drawing the array would remove its only wire load on
       ``sum``, while the wiring between blocks is not extracted.
     - serious
     - A nulling resistor in series with the Miller capacitor (worst 69.5 degrees
       on the schematic). The wiring between blocks keeps estimated loads in its
       own cell, ``bugle_wiring``, used by the core and by every bench that wires
       the blocks itself.
     - ``loop`` with the extracted array (comparator_phase_margin).
     - fixed, see the results table in the README
   * - 13
     - Once the array has a layout, no configuration would run the schematic's
       Monte Carlo carry.
     - serious
     - ``carry_schematic`` instantiates the schematic netlisted as
       ``dac_schematic``, which no layout key replaces. It shares its body with
       ``carry``.
     - ``msb_carry_schematic`` in ``signoff/bugle.toml``, ``msb_carry`` in
       ``signoff/dac.toml``.
     - fixed
   * - 14
     - A threshold taken from ``resolve`` carries a second array's mismatch draw.
     - serious
     - The model's thresholds come from the same array, bias and comparator as
       its branch currents, in runs of one netlist and one seed. Each threshold
       run reads its own trial code's current at the balance voltage and
       searches the input about it. Each run checks that it finds the first run's balance
       voltage, so a second draw would stop it.
     - ``linearity`` and ``agree``.
     - fixed
   * - 15
     - The listed measurement tests would pass an INL of the wrong sign or twice
       too large, or a missing-code count stuck at 0.
     - minor
     - A bowed transfer with an INL peak of +0.5 LSB and its mirror, and a code of
       zero width, join the tests.
     - The measurement tests (``tests/test_transfer.py``).
     - fixed
   * - 16
     - Code 255 could never count as missing when T(255) lies above full scale.
     - minor
     - Code 0 is missing when T(1) is not above zero, code 255 when T(255) is not
       below 200 uA.
     - The measurement tests and ``linearity`` (missing_codes).
     - fixed
   * - 17
     - The stock sky130hd platform names only the typical library, so the flow
       would time no slow or fast corner.
     - minor
     - The flow script sets CORNERS to slow and fast with the kit's
       ``ss_n40C_1v60`` and ``ff_n40C_1v95`` libraries, and OpenSTA times the
       routed logic again with each corner loaded alone.
     - ``flow`` (logic_setup_slack, logic_hold_slack).
     - fixed
   * - 18
     - At 250 kHz a 39 nA decision at ss_cold takes 4.9 us, longer than the 4 us
       bit, so an input close to a transition can land one code off.
     - minor (stretch)
     - The README says that ``clock_250k`` holds for the mid-code inputs only.
     - ``resolve`` (decision_time).
     - documented
   * - D
     - ``node_noise`` read 23.6 nA rms at ff_hot against its 13 nA share.
     - minor
     - Split by device, 22.4 nA was the first inverter's flicker noise, referred
       through ``sum`` while ``sum`` is the clamped follower loop's virtual
       ground, which counts a source inside the loop the inverter's gain too
       much. The bench now reads the noise at ``x``, where the decision is taken
       (see the design notes). A four times larger inverter NMOS, read at
       ``sum``, had only reached 19.0 nA.
     - ``noise`` (node_noise).
     - fixed in the measurement
   * - E
     - ``carry`` and ``resolve`` held the bias cell's OTA current output at 0.8 V
       with a voltage source.
     - minor
     - Both load it with an isolation cell, as in the core. In ``carry`` that
       cell holds a 10 uA input at ``vref``, and the low edge is found by
       bisection, because a DC sweep with the cell in place needs gmin stepping
       at every point.
     - ``carry``, ``carry_schematic``, ``resolve``.
     - fixed
   * - F
     - Below some input the OTA cannot hold ``rep`` within 5 mV, and the next
       conversion after such a period was never shown.
     - minor
     - The lowest held input is measured at each corner and given in the README.
       The ``recovery`` bench converts 50.391 uA after 96 us with no input.
     - ``recovery_corners``, ``recovery_typical`` (project rows); the held
       inputs are in the README's section on where ``rep`` is held.
     - fixed
   * - G
     - On 10 mismatch samples of the whole converter at tt, sample 2 gave two
       codes low at 150.391 and 194.922 uA.
     - serious
     - The bench's replica and master were in the mismatch draw and delivered
       up to 993 nA less than the intended input. They stand for the LDO's sense
       replica, so the bench keeps them out of the draw (see the design notes).
     - ``code_mismatch`` (project row, 10 samples at tt).
     - fixed
   * - H
     - At the crossings the carry without mismatch is +120 to +121 nA at 105 C
       against -66 to -67 nA at -20 C, while ``msb_carry`` judges it with
       mismatch at -20 C only, and the error budget's Vds and leakage entry
       gives 2.0 nA.
     - minor
     - No change to the array: with 30 mismatch samples at 105 C the carry's
       mean and 3 sigma reach 256 to 259 nA at the three corners, inside
       390 nA. The hot carry becomes a row of its own.
     - ``msb_carry_hot`` (project row, 30 samples at 105 C, every corner).
     - covered

Third review: the converter as landed
-------------------------------------

The runs named here are ``signoff sim`` runs of one bench at one corner on the
working tree of the commit that brought each change (the logic rows on
e943633, the wire loads of row 27 on c2e086b, the model rows on 6fc0f0f, the
fault of row 26 on a patched copy of d19a1f2), the logic's own runners, and
``make rc-check`` on the layout before and after the mesh. The rows met in CI
are in the README's results table, with the CI run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 19
     - The array's ``vss`` returned through its 0.6 um metal-1 tap strips and two
       edge straps to one pin in a corner. The reference's sources sat 2.37 mV
       above the pin at full scale (computed), and a resistance-extracted array
       moved the carry by -50.3 nA at -20 C and -36.0 nA at 105 C, and the
       full-scale current by +94 and +71 nA, against C only. Bit 3's join was
       about 50 Ohm.
     - serious
     - A metal-4 mesh, 3 um lines over every tap strip with vias of several cuts,
       5 um verticals at both edges with a ``vss`` pin on each. Bit 3's join in
       3 um of metal 4 and a 2.8 um metal-3 riser (about 8 Ohm). Computed after
       the mesh: 0.030 mV of source offset, carry -1.2 nA, full scale +8.4 nA.
       The extracted array still moves the carry by -57.8 nA, through the
       elements' own contact resistance, which the extraction makes uneven
       between device cells (see the design notes).
     - ``make rc-check`` before and after (design notes); ``msb_carry`` in CI.
     - fixed in the return; the extraction's aim missed, listed in
       ``signoff/pending`` as a fault of the extraction
   * - 20
     - ``agree`` cannot fail on a model error. Both sides hold ``sum`` at the
       balance voltage, where superposition holds exactly (0.001 nA at every
       corner), and the model's transitions were never compared with the
       converter's.
     - serious
     - A project row ``transition_agreement``: for codes 13, 64, 127, 128, 192
       and 249 at each corner without mismatch, the whole converter with its SAR
       logic and the extracted array converts T(k) minus 78 nA and then T(k) plus
       78 nA in one run, and must give k - 1 and then k. ``model_agreement`` stays
       as the check of the branch table and the array's wiring.
     - ``transition`` (transition_agreement), every corner: 0 wrong codes of 36
       in ``signoff sim`` runs at each corner. A run outside CI with the model's
       T(k) shifted up by 150 nA at tt (codes 13 and 249 only) gave one wrong
       code at each, so the row can fail.
     - fixed
   * - 21
     - Theta was measured only at code 128, from code 0 and from code 255, while
       a real decision at code k starts from trial k minus or plus 2^j. At tt the
       converter gave 13 at 10.1597 uA where the model's T(13) was 10.1696 uA.
     - minor
     - theta(clamp, j) with the real switching: theta(up, 7) from trial 0 to 128,
       theta(up, 0) and theta(down, 0) from trial 130 to 131 and to 129. Bits 1 to
       6 take bit 0's threshold of their clamp, which their own searches matched
       within 9.4 nA at every corner. The search from code 255 is gone, since the
       converter never decides from there. theta(down) at tt went from +18.7 to
       -6.3 nA and T(13) to 10.1447 uA, between the converter's 12 at 10.0667 uA
       and 13 at 10.2227 uA.
     - ``transition`` (transition_agreement); ``linearity``;
       ``tests/test_transfer.py`` and ``tests/test_transition.py``.
     - fixed
   * - 22
     - ``node_noise`` was run at code 128 only, over 100 Hz to 167 kHz. The
       reference unit's noise reaches every branch through ``vbn``, so the noise
       grows with the trial current. At code 249 on the extracted array it was
       11.2 nA rms to 167 kHz and 14.4 nA to 333 kHz at ff_hot.
     - serious
     - The bench runs code 128 and code 249 with the band to 1/(2 t_flip) of
       its corner and prints each source's share. At code 249 it gives 13.57,
       11.39 and 14.96 nA at tt, ss_cold and ff_hot, of which the reference unit
       is 12.18, 10.36 and 13.07 nA. Three attempts in the bias cell (a larger
       gate capacitor on ``iref``, with a stronger follower, with more ``vbn``
       decoupling) met the noise only by slowing ``decision_time`` at ss_cold
       from 4.96 us to 7.3 to 9.8 us, because the same loop recovers ``vbn``
       after each branch turn-on (see the design notes). A reference of two
       units at 25 uA gives an estimated 11.77 nA at ff_hot. The model scales
       the reference unit's share with the trial current.
     - ``noise`` (node_noise), error budget, ``linearity``.
     - open, pending with 14.96 nA at ff_hot
   * - 23
     - The reset test missed three of the four resets it exists for. The clock
       ran through the power-on reset, so ``trial``, ``valid`` and the step
       counter were flushed by clocking before the first sample.
     - serious
     - The clock is held low through the power-on reset, and every output and
       the step counter are sampled 1 ns after release, before any edge, and
       then after every rising edge as before. Each reset deleted in turn in a
       copy of ``rtl/sar.sv`` gives unknown state bits just after release: step
       4 (1428 over the whole test, since every later state stays unknown),
       trial 8 (8), code 8 (80), valid 1 (1). The intact logic gives 0.
     - ``reset`` (logic_reset); the four deletions are cases of
       ``tests/test_logic.py``.
     - fixed
   * - 24
     - Only slow-corner setup and fast-corner hold were bound; fast-corner setup
       and slow-corner hold were printed only.
     - serious
     - ``logic_setup_slack`` and ``logic_hold_slack`` each take the worse of the
       two corners. The flow gave setup 97.19 ns slow and 98.90 ns fast, hold
       0.237 ns slow and 0.099 ns fast, so the rows read 97.19 and 0.099 ns.
     - ``flow`` (logic_setup_slack, logic_hold_slack).
     - fixed
   * - 25
     - The logic bench never checked ``trial``: deleting the clock-0 clear passed
       it.
     - minor
     - The bench computes the trial register expected after every edge from
       its comparator model and checks it. With the clock-0 clear deleted every
       code still comes out right, and the bench gives 259 failures, one at
       clock 0 of each conversion that follows a non-zero trial.
     - ``logic`` (logic_bench); a case of ``tests/test_logic.py``.
     - fixed
   * - 26
     - Of the four planted faults one was in a circuit; the specification asks
       for two in circuits, one of which moves a figure of the model.
     - minor
     - ``tail_on_sum``: the drain of MNT2, the second unit of the OTA's tail,
       labelled ``sum`` instead of ``tail`` in the isolation schematic. It sinks
       2.5 uA from ``sum``, which the model's thresholds take in as an offset of
       3.35 LSB, so T(255) lies above 200 uA and code 255 is missing. The
       threshold search now tries once more over a span 32 times wider when it
       sees only one verdict, since an offset of more than 200 nA stopped the
       model with an error before. ``linearity`` at tt in a patched copy gave
       ``missing_codes`` 1 and an offset of +3.35 LSB.
     - ``missing_codes`` under the fault in CI; ``tests/test_threshold_search.py``.
     - fixed
   * - 27
     - ``bias``, ``isolation`` and ``comparator`` carried no estimated wire loads
       of their own, and the bench replica had no junction areas and ``rep`` no
       wire load.
     - minor
     - Estimated wire loads inside the three schematics (0.1 fF/um, each marked
       with the length it assumes, 4 to 20 fF a net), junction areas on the bench
       replica and its master as the kit's symbols give them, and 19 fF of wire
       on ``rep``. ``loop_phase_margin`` at 1 uA is 77.4, 77.8 and 77.0 deg at
       tt, ss_cold and ff_hot (78.5 deg at worst before). The replica rows read
       +1.57 and -2.36 mV at tt, +2.90 and -2.89 mV at ss_cold, +2.11 and
       -2.19 mV at ff_hot.
     - ``loop`` (loop_phase_margin), ``convert`` (replica_max, replica_min).
     - fixed

Review of the plan beyond the specification
-------------------------------------------

The runs named here are ``signoff sim`` runs of one bench at one corner, without
mismatch, on the extracted array, on the working tree of the commit that
brought each change (the comparator on ab7dd7a, the steered stacks on a9c3fc1,
the ``vbn`` buffer on 81d6f06, the ``vcn`` regulator on 12aed36), and copies of
the ``resolve`` deck with a probe in the array's ``sum`` lead. The rows met in
CI are in the README's results table, with the CI run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 28
     - At 250 kHz a bit lasts 4 us, and a 39 nA decision after a trial-code edge
       took 4.96 us at ss_cold (4.12 us at tt): about 2.9 us of array settling,
       then the flip. The cause was not the ``vcn`` kick on the reference's
       cascode that the plan named: a filter on that gate (1 MOhm, 10 pF) moved
       no figure. It was the MSB's own gate charge on ``vbn`` (3.1 pC as its
       lower elements enter saturation), which the reference loop answered
       with a 3.1 uA undershoot; the refill of the long stacks of bits 2, 1 and
       0 (0.6 us time constant); and ``vcn``'s slow recovery after seven gates
       turn on together.
     - stretch
     - A flipped voltage follower on ``vbn`` (about 47 Ohm at 1 MHz), bits 2, 1
       and 0 steered to ``vdd`` while off, a regulator on ``vcn`` from an
       internal generator node, and the comparator's level shift (row 29). One
       bias generator throughout. ``decision_time`` at worst 2.75 us at
       ss_cold, 2.35 us at tt and 2.10 us at ff_hot, and 0 codes between
       250 kHz and 100 kHz at 78 nA either side of T(32), T(192) and T(255) at
       every corner.
     - ``resolve`` (decision_time_250k), ``edges`` (code_250k_edges),
       ``loop`` (vbn_line_impedance, vbn_line_peak); design notes.
     - fixed
   * - 29
     - A current-source level shift would add a pole under the follower loop's
       crossover and slew at clock 0; a fixed shift sized at ss_cold would
       overlap at ff_hot.
     - serious
     - MLS, a diode-connected lvt pfet (200 / 0.35 um) between the first
       inverter's drains: no current, no pole, a drop that follows the lvt
       pfet threshold (0.37 V at ss_cold, 0.04 V at ff_hot). The second
       inverter's NMOS became a regular device, which lifts its trip 0.03 V at
       every corner. The follower loop is broken at the inverter's input, with
       both followers inside. Dead zone 124.7 mV at ff_hot and 1.9 V, with
       both followers under 1 nA at balance; ``comparator_phase_margin``
       53.9 deg at worst (ff_hot, 1 uA; 55.6 deg on the old comparator with the new break); ``flip_us`` 1.98 us at ss_cold (2.55 before).
     - ``deadzone`` (comparator_dead_zone), ``loop``
       (comparator_phase_margin), ``resolve`` (comparator_resolution),
       ``carry`` (low_edge_margin), ``convert`` (replica rows).
     - fixed
   * - 30
     - A second generator for the drivers would move every branch's Vds
       against the reference's by its own mismatch.
     - serious
     - None was added. ``vcn`` is still one generator, now behind a regulator
       whose offset (-2.4 to +3.5 mV) is shared by the reference's cascode and
       every branch's, and ``vbn`` is one buffer that the reference unit shares
       with every branch. ``msb_carry`` -198.6 nA (30 samples, -20 C).
     - ``carry`` (msb_carry, msb_carry_hot), ``resolve``.
     - fixed
   * - 31
     - A bisection for ``transition_agreement`` would take about 72 converter
       runs in series.
     - serious
     - No search: one run for each code and corner converts T(k) minus and
       plus 0.1 LSB, the input stepped between the two conversions; 18 runs,
       six side by side at each corner. The ``edges`` bench runs the same way,
       six runs at each corner, each input held through a conversion at
       250 kHz and one at 100 kHz.
     - ``transition`` (transition_agreement), ``edges`` (code_250k_edges).
     - fixed
   * - 32
     - A faster comparator widens its own noise band, and the budget's shares
       already added to 390 nA.
     - serious
     - Settling was shortened first; the level shift narrows the dead zone most
       at ss_cold and hardly at ff_hot. The noise was run again with the new
       flip times (band edges 313, 253 and 412 kHz), and with the sweep now
       ending on the band edge. ``node_noise`` 15.55 nA at ff_hot and code
       249, missed and pending with its best figure; the error budget carries
       46.6 nA of noise against its 39 nA share.
     - ``noise`` (node_noise), ``make budget``.
     - open, in ``signoff/pending``
   * - 33
     - The mux and 10-bit notes were impossible as written.
     - serious
     - Not built: both are variants that need their own current row and a
       budget derived again before they are claimed.
     - On paper.
     - open, not built
   * - 34
     - No document gave the voltage of ``iref``, near ``vdd``, so a user could
       not size the reference source.
     - serious
     - Datasheet and README give the pin's voltage at each corner.
     - Copies of ``convert`` on c524c51.
     - fixed
