Design review
=============

The plan was reviewed before design by reviewers with no part in it, who worked
concrete cases by hand from the kit's model files. A second reading of the plan
and the specification added cases A to C. After the first circuit had been built,
it was read as netlists and decks and run on inputs of its own, and the plan for
the drawn array, the model and the logic was read against it, which gave cases
11 to 18. Cases 19 to 21 came from the same reading of the first circuit. Each
row gives the failing case, how serious it is, what was done, the run or test
that covers it, and where it stands.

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
       its branch currents, in runs of one netlist and one seed. The threshold
       runs read code 128's own current at the balance voltage and search the
       input about it. Each run checks that it finds the first run's balance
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
   * - 19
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
   * - 20
     - ``carry`` and ``resolve`` held the bias cell's OTA current output at 0.8 V
       with a voltage source.
     - minor
     - Both load it with an isolation cell, as in the core. In ``carry`` that
       cell holds a 10 uA input at ``vref``, and the low edge is found by
       bisection, because a DC sweep with the cell in place needs gmin stepping
       at every point.
     - ``carry``, ``carry_schematic``, ``resolve``.
     - fixed
   * - 21
     - Below some input the OTA cannot hold ``rep`` within 5 mV, and the next
       conversion after such a period was never shown.
     - minor
     - The lowest held input is measured at each corner and given in the README.
       The ``recovery`` bench converts 50.391 uA after 96 us with no input.
     - ``recovery_corners``, ``recovery_typical`` (project rows); the held
       inputs are in the README's section on where ``rep`` is held.
     - fixed
   * - 22
     - On 10 mismatch samples of the whole converter at tt, sample 2 gave two
       codes low at 150.391 and 194.922 uA.
     - serious
     - The bench's replica and master were in the mismatch draw and delivered
       up to 993 nA less than the intended input. They stand for the LDO's sense
       replica, so the bench keeps them out of the draw (see the design notes).
     - ``code_mismatch`` (project row, 10 samples at tt).
     - fixed
   * - 23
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
