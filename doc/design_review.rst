Design review
=============

The plan was reviewed before design by reviewers with no part in it, who worked
concrete cases by hand from the kit's model files. A second reading of the plan
and the specification added cases 11 to 13. Each row gives the failing case, how
serious it is, what was done, the run or test that covers it, and where it stands.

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
   * - 11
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
   * - 12
     - The lower clamp is checked only at about 2 uA of follower current, while the
       MSB trial at a 1 uA input drives it to about 99 uA.
     - serious
     - ``loop`` also runs codes 64, 128 and 192 at the lower clamp wherever they
       exceed the input by 2 LSB, so the NMOS follower carries up to about
       150 uA.
     - ``loop`` (comparator_phase_margin, every state).
     - fixed
   * - 13
     - At slow process, 105 C and 1.7 V the trip was thought to sit 0 to 70 mV above
       the low edge.
     - serious
     - None needed for this design: the slow, hot, 1.7 V run gives a balance
       voltage of 0.94 V against a low edge of 0.58 V, a margin of 358 mV. The
       crossing stays as a project row.
     - ``carry`` and ``convert`` at ss, 105 C, 1.7 V (project rows).
     - wrong for this design; row kept
