Design notes
============

Failures met while designing BUGLE, each with its symptom, cause and fix.
Figures are from schematic runs at the named corner.

Series stacks carry less than their weight
------------------------------------------

Symptom
   With every element at 15 x 11 um and a reference of two strings of two, the
   single-element units of bits 7 to 4 gave 134.5 LSB for the MSB at tt and 27 C,
   and the full-scale gain moved by +2.3 % at 105 C and -1 % at -20 C. The stacks
   of bits 2 to 0 fell 3.6 to 6.6 % short of the reference.

Cause
   The kit's BSIM4 model does not give a string of N equal devices the current of
   one device N times as long. The upper devices sit on a raised source, and the
   loss grows with N and with temperature.

Fix
   Every unit of bits 7 to 4 is now built exactly like the reference (two strings
   of two elements), so the bulk of the current tracks the reference at every
   corner. Bit 3 is one such string. The element width of the 4, 8 and 16 deep
   stacks is raised by 3.7, 6.0 and 7.1 % to match at 27 C. What is left is a
   carry offset of about -70 nA at -20 C and +120 nA at 105 C (carry bench, no
   mismatch), and the four-element units halve the mismatch of bits 7 to 4.

Bottom devices at the edge of saturation when cold
--------------------------------------------------

Symptom
   At -20 C the wide-swing generator set the bottom drains at 0.27 V, only about
   20 mV above the element's saturation voltage.

Cause
   The triode device under the cascode replica was sized for 27 C, where the
   overdrive is lower.

Fix
   The triode device was lengthened from 8 to 11 um, which puts the bottom drains
   about 60 mV higher at every temperature. The carry bench prints the low edge of
   ``sum`` (where the MSB has lost 39 nA) and its margin below the comparator's
   balance voltage, at least 358 mV at every corner and crossing run.

Verilator library with no name, and a failed build that exits 0
---------------------------------------------------------------

Symptom
   ``ngspice vlnggen`` wrote a hidden ``build/sar/.so``, and after a Verilator
   error it still exited 0.

Cause
   vlnggen names its library after the first ``.v`` argument, and ours are
   ``.sv``. It also ignores the compiler's exit status.

Fix
   ``rtl/sar.mk`` deletes old outputs first, renames the library, and fails when no
   library was written.

Array current rings long after a branch turns on
------------------------------------------------

Symptom
   After the MSB turned on, the array sank 124 uA at 0.5 us and was still 1.4 uA
   high 4 us later. Conversions came out one or two codes low, and a 39 nA
   decision after the 128 to 127 step took about 12 us.

Cause
   A branch that turns on moves its bottom devices from triode into saturation.
   Their gate-drain charge kicks ``vbn`` by up to 37 mV, and the reference unit
   alone (about 90 uS) recovers the 160 pF gate line with a time constant of
   about 2 us.

Fix
   The reference drain now drives an lvt follower onto ``vbn``, loaded by a
   two-element diode, with 34 pF of gate capacitance on the reference drain as the
   dominant pole of that loop. A 39 nA decision after a code edge now takes at
   most 4.9 us at every corner. The loop is broken at the follower's gate in the
   ``loop`` bench (``ref_pm_deg``, at least 71.8 degrees).

Gate-switch edges too fast for the follower loop
------------------------------------------------

Symptom
   Swapping the MSB for bit 6 sent ``sum`` from 0.82 V up to 1.45 V and down to
   0.44 V within 200 ns at ss_cold, and ``rep`` moved by up to 23 mV.

Cause
   The branch current changed in a few tens of ns, faster than the comparator's
   first inverter could swing the follower gates across their dead zone. ``sum``
   left the window and MPC went into triode.

Fix
   The drivers are starved. The pull-down is sunk by a 1/25 element on ``vbn``
   (about 0.5 uA) and the pull-up to ``vcn`` is a 10 um long lvt device, so the
   MSB fades in over about 120 ns and out over about 200 ns (10 to 90 %, tt). The comparator got a 0.13 pF Miller capacitor around its first
   inverter in place of a capacitor to ground on ``x``. That splits the poles of
   the follower loop and holds ``sum`` while ``x`` slews, so ``rep`` now stays
   within 3.2 mV and the follower loop kept at least 46 degrees of margin (raised
   later with a nulling resistor, see below). A
   larger Miller capacitor (0.2 pF) gave more margin but took 3.8 us to resolve
   39 nA from the opposite clamp at ss_cold, because the input current must also
   charge the capacitor across the dead zone.

Comparator offset at 105 C
--------------------------

Symptom
   At 105 C every code came out two low, and at ff_hot ``cmp`` needed about
   10 uA to go high.

Cause
   The lvt PMOS follower, with its well on ``sum`` and L = 0.5 um, conducted in
   subthreshold in the dead zone and sank input current.

Fix
   Its well is on ``vdd`` and L is 1 um, and the second inverter's PMOS was
   widened to 2 um so that the smaller swing of ``x`` still trips it.

Bench replica short of its current
----------------------------------

Symptom
   With the servo slowed after the supply ramp, the bench replica delivered
   99.32 uA for 100.391 uA, and codes came out one or two low.

Cause
   A 1 Gohm resistor on the servoed gate drew 1.07 nA, which the slowed servo
   (gain 1e-3) turned into a 1.07 uA error of the master current.

Fix
   The resistor is 10 Tohm. The servo is fast during the supply ramp and then
   1000 times slower, so it never takes part in the loops that the benches
   measure.

Replica-drain loop
------------------

Symptom
   With MPC at L = 1 um a 0.3 V step on ``sum`` moved ``rep`` by 4.4 mV. A first
   cascode bias diode of 1 / 8 um put the OTA's PMOS sources at 0.57 V, so at
   ff_hot the output cascode left saturation and the OTA railed at 1 uA.

Cause
   MPC's output conductance and gate-drain capacitance, and too little overdrive
   margin in the OTA's cascode bias.

Fix
   MPC is 800 / 2 um, the input pair runs in weak inversion so that 5.4 pF of
   compensation sets the crossover near 0.8 MHz, and the cascode bias diode is
   12 / 2 um, which leaves the PMOS sources about 4.5 Ut from the supply. Note
   that the OTA's DC gain falls below 60 dB in the top 0.15 to 0.3 V of its output
   range; where MPC actually needs its gate it is still at least 62.9 dB.

Follower loop short of margin at light clamps
---------------------------------------------

Symptom
   The comparator's follower loop had 46.3 degrees of phase margin at ss_cold,
   100 uA and code 130 (1.6 uA through the NMOS follower), and 47.7 degrees at
   ff_hot, 10 uA, upper clamp. With 100 fF more on ``sum``, as the drawn array
   could add, it fell to 44.0 degrees.

Cause
   With a few uA in a follower the ``sum`` pole falls near the loop's crossover
   (about 12 MHz), and the bare Miller capacitor adds a right-half-plane zero at
   the first inverter's gm over CM (about 50 MHz), which costs phase there.

Fix
   A 0.35 x 50 um ``res_high_po`` (51 k at tt, 47 to 55 k over the corners) in
   series with CM moves the zero into the left half plane, above the crossover.
   It carries no DC current, so trip points and clamps do not move. The worst
   margin on the schematic is now 69.5 degrees (ss_cold, 100 uA, code 130), 66.1
   degrees with 100 fF more on ``sum``, and ``flip_us`` and ``decision_us`` moved
   by at most 0.02 us.

Node noise read inside the comparator's loop
--------------------------------------------

Symptom
   The ``noise`` bench gave 23.6 nA rms at ff_hot against the 13 nA share (10.8
   at tt). Split by device, 22.4 nA of it was the flicker noise of the first
   inverter's NMOS (``xcomparator.xmni``), and the reference unit gave 5.1 nA and
   the ``vbn`` follower under 0.6 nA at every corner. Making that NMOS four times
   larger (W 1, L 4) only brought ff_hot to 19.0 nA.

Cause
   The bench read ``v(sum)``. At its operating point (0.39 uA left over) the
   comparator sits at its upper clamp, where ``sum`` is the follower loop's
   virtual ground. With a follower transconductance gf, an inverter gain A and
   an output resistance Rx at ``x``, a noise current in at ``x`` is referred to
   the input as gf Rx in when read at ``sum``, and as gf Rx in / A when read at
   ``x``. Read at ``sum``, a source inside the loop therefore counts A times too
   much, and a larger device raised A as fast as it lowered its flicker noise.
   Sources at ``sum`` itself refer alike from both nodes: the reference-unit
   elements give 2.79 nA either way, and a 10 Mohm resistor on ``sum`` gives
   18.19 pA at ``x`` and 18.17 pA at ``sum`` against 18.7 pA in theory.

Fix
   A correction of the measurement, not of the circuit. The noise is read at
   ``x``, where the decision is taken, and gives 6.05, 6.02 and 6.15 nA rms at
   tt, ss_cold and ff_hot, mostly the reference unit and the rest of the array
   (5.5 nA) and the bench replica (2.3 nA). The first inverter is 0.4 nA. The
   bench prints these shares beside ``in_rms_na`` and writes every device's
   share to ``contributions.txt`` in its run folder.

Bench replica too slow at small inputs
--------------------------------------

Symptom
   ``convert`` at tt with 1.0 and 1.2 uA gave code 0 where 1 is due. The
   sense supply delivered 4 nA and 0.10 uA in place of 2.0 and 2.4 uA (replica
   and master together). At ss_cold 1.5 uA delivered about 0.15 uA.

Cause
   The servo's error was the master's current less ``iin``, so its gate slewed
   at a rate set by ``iin`` during the short fast phase, and was then slowed
   1000 times before it had arrived. At 1 uA it had covered a small part of
   the way.

Fix
   The error is taken relative to the current, (actual - target) / (actual +
   target + 1 uA), so the servo slews and settles as fast at 1 uA as at
   250 uA. The master runs from a supply of its own that is up from the
   start, so the operating point before the supply ramp already sets it. Both
   gates are driven the servo's voltage below their sources, so the sense
   supply's ramp does not reach the servo, and a 20 ns filter keeps the
   master's gate-drain displacement current out of each time step. Every
   transient bench prints ``input_error_na``, held within 10 nA by the
   ``input_error`` rows.

Low edge of the carry bench took minutes
----------------------------------------

Symptom
   Once the bias cell's OTA current output was loaded by an isolation cell, as
   in the core, in place of a 0.8 V source, the DC sweep that finds the
   array's low edge needed gmin stepping at every point and took minutes.

Cause
   The isolation cell's loop must be closed for each operating point; with
   its OTA railed or both inputs on one node, each DC step starts from a point
   that Newton's method cannot reach directly.

Fix
   The isolation cell holds a 10 uA input at ``vref``, and the low edge (where
   the MSB has lost 39 nA) is found by 12 steps of bisection on operating
   points, each starting from the last, which resolves it to 0.2 mV.

Conversions four times slower after the servo change
----------------------------------------------------

Symptom
   One ``convert`` run took about 80 s of CPU at tt against about 25 s before,
   and the whole CI run 38 to 57 minutes against its aim of 30.

Cause
   The ``.tran`` line gave no maximum step, so ngspice held every step at the
   10 ns print interval: 25 617 accepted time points over 223 us. The extracted
   array's 607 capacitors make each point dearer than on the schematic.

Fix
   A maximum step of 50 ns, a two-hundredth of a 10 us bit. The truncation-error
   control still takes small steps at every clock edge and decision. At tt and
   100.391 uA this took 8 576 points and 38 s, with the same codes, supply
   current and input error as the 10 ns run and ``rep`` within 1 uV of it. The
   whole CI run on a clean clone then took 1343 s.

Painted shapes at the wrong scale in the drawn array
----------------------------------------------------

Symptom
   In the first drawings of ``dac`` the painted shapes came out at twice their
   size, and the generated devices were shifted from their places, so wires
   missed the devices' contacts.

Cause
   Magic's ``box values`` reads its numbers in the units last set, and the
   kit's device generator sets and expects Magic's default internal units,
   while the script's coordinates are in microns.

Fix
   Every helper that paints, labels or places sets ``units microns`` first,
   and ``device`` switches to the default units around the generator call
   only. All coordinates are rounded to the 5 nm grid.

Mismatch samples two codes low
------------------------------

Symptom
   On 10 mismatch samples at tt, sample 2 gave 63, 127, 190 and 247 for
   50.391, 100.391, 150.391 and 194.922 uA, two codes low at the top, while the
   other samples were within one code.

Cause
   The bench's own devices were in the draw. The replica and its master are
   two ``pfet_01v8`` whose threshold mismatch set the replica 0.66 % below the
   master: sample 2 delivered 993 nA less than the intended 150.391 uA
   (``input_error_na`` in its log), and samples 1 and 6 354 and 427 nA less.
   The converter was judged against an input that was not there.

Fix
   The replica and master stand for the LDO's sense replica, whose match is
   not the converter's, so the bench keeps them out of the draw with ``mult``,
   which the kit's model uses only in its mismatch term. Sample 2 then gives
   192 and 249 at 150.391 and 194.922 uA. The input error left in the samples,
   -4 to -15 nA, is the replica-drain loop's own offset moving ``rep``, which
   belongs to the converter.

The lower clamp read at the balance voltage
-------------------------------------------

Symptom
   The model's first block run stopped with the lower clamp at 0.9538 V, the same
   as the balance voltage, at tt.

Cause
   The enables are piecewise-linear sources that step from the previous code to
   the trial code at the trial edge, and an operating point sees only their value
   at time zero. The run meant for code 128 had the previous code at 0, so every
   branch was off.

Fix
   Every operating point of the model sets the previous code equal to the trial
   code. Only the threshold transients step from one to the other.

Gmin stepping at every held operating point
-------------------------------------------

Symptom
   The branch runs of the model took 19 s at tt, and the log showed a failed
   dynamic gmin stepping at nearly every operating point.

Cause
   With no input current the isolation cell's cascode carries nothing, so its OTA
   runs into a rail and each operating point falls back on gmin stepping. The same
   trap is noted in the carry bench.

Fix
   While ``sum`` is held, the replica drain gets 10 uA. It flows into the holding
   source and never reaches the array's probe. The branch runs now take 14 s, with
   the same currents.

Thresholds taken from a state the converter never decides in
-------------------------------------------------------------

Symptom
   At tt the converter gave code 13 at 10.1597 uA, while the model's T(13) was
   10.1696 uA. Every code whose last decision starts from the lower clamp
   carried the same offset.

Cause
   The lower-clamp threshold came from trial 255 stepping to 128 with 100 uA of
   deficit, which leaves ``sum`` deep in the lower clamp. The converter decides
   from trial k + 2^j, with the input within a few tens of nA of T(k), so it
   never starts from there. That search gave +18.7 nA at tt, where the search
   from trial 130 to 129 gives -6.3 nA.

Fix
   The model measures each threshold from the trial that comes before it in
   the SAR: theta(up, 7) from 0 to 128, theta(up, 0) from 130 to 131 and
   theta(down, 0) from 130 to 129. The ``transition`` bench converts 78 nA
   either side of the model's T(k) on the whole converter at six codes and
   every corner, and all 36 conversions landed right.

The lower-clamp threshold depends on the trial current
------------------------------------------------------

Symptom
   Searched to 3.1 nA at ss_cold without mismatch, the threshold of a last
   decision on bit 0 from the lower clamp was +10.9 nA at code 13, -1.6 nA at
   code 129 and -14.1 nA at code 249. From the upper clamp it was -14.1 nA at
   codes 127, 131 and 255 alike.

Cause
   Not traced. The spread is largest at ss_cold and shrinks to 3.1 nA at
   ff_hot.

Fix
   None needed: theta(down, 0) is taken at code 129, the middle of the range,
   so no code is more than 12.5 nA from it, against the 78 nA that
   ``transition_agreement`` allows.

Node noise grows with the trial current
---------------------------------------

Symptom
   ``node_noise`` was run at code 128 only, to 167 kHz, and read 6.0 nA. Run at
   code 249 (194.922 uA) with the band to 1/(2 t_flip) of its corner, it gives
   13.57 nA at tt, 11.39 nA at ss_cold and 14.96 nA at ff_hot against 13 nA.
   At ff_hot the reference unit is 13.07 nA of the 14.96 nA, and 6.76 nA at
   code 128.

Cause
   The ``vbn`` loop (reference drain, lvt follower ``XMSF``, gate line, reference
   unit) holds the reference unit at exactly the reference current. Within the
   loop's bandwidth the reference unit's own noise current therefore moves
   ``vbn`` by that current over the reference unit's gm, and every branch that
   is on copies it in proportion to its current. The input-referred share grows
   with the trial current and is largest near code 249. The loop's bandwidth is
   set by the 34 pF gate capacitor on ``iref`` against the reference unit's gm.
   At ff_hot and code 249 a current injected at ``iref`` reaches the input
   15.6 times larger at low frequency, 15.1 times at 100 kHz, 12.4 times at
   250 kHz and about half as much near 500 kHz (an AC run of the noise deck with
   a test current at ``iref``), so the whole band is open to it.

   The same loop puts ``vbn`` back after each branch turn-on. Turning the MSB on
   kicks ``vbn`` up by about 10 mV, the reference unit passes the kick on to
   ``iref`` as a dip of about 9 mV, and the loop has to recover it to some tens
   of microvolts before ``sum`` can settle. A slower loop makes that dip smaller
   but recovers it later. For a first-order loop the error left after a fixed
   settling time of about 3 us is largest when the loop's time constant is near
   3 us, and it only falls below today's once the time constant is tens of
   microseconds, which takes several nF on ``iref``.
   The follower's and its sinks' noise, which the loop cancels below its
   bandwidth, also grows as the loop slows. With ``iref`` held still the ff_hot
   case at code 249 still gives 9.31 nA.

Attempts in the bias cell
   Each attempt changed the bias netlist in a scratch copy of the tree and ran
   ``noise`` at ff_hot and ``resolve`` at ss_cold through ``signoff sim``. ``decision_time`` was
   4.96 us at ss_cold before any change, with ``comparator_resolution`` at
   2.55 us.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - ``node_noise`` at ff_hot, code 128 and 249
        - ``decision_time`` at ss_cold
        - Result
      * - 1
        - Gate capacitor on ``iref`` three times larger (``MCF`` 4 to 12 devices,
          about 100 pF)
        - 6.79 and 12.13 nA (reference unit 9.11 nA)
        - 9.80 us, the MSB turn-on case (0 to 128)
        - falls short, misses 7.5 us
      * - 2
        - Gate capacitor twice as large and a follower at twice the current
          (``MSK`` 2 to 4 elements, ``XMSF`` 20 to 40 um wide), to stiffen
          ``vbn`` against the kick
        - 6.99 and 12.54 nA
        - 7.31 us
        - falls short, slows ``decision_time`` by 2.35 us and costs 25 uA of
          supply current
      * - 3
        - Gate capacitor twice as large and the ``vbn`` MIM decoupling three
          times larger (``CB`` 4 to 12)
        - 7.29 and 13.17 nA
        - 7.62 us
        - falls short on both

   ``comparator_resolution`` stayed at 2.55 to 2.56 us in all three. Single
   runs of the 0 to 128 case alone gave 6.51 us with 1.5 times the gate
   capacitor (13.89 nA at ff_hot) and 4.62 us with the MIM decoupling alone
   three times larger (15.06 nA). None of the settings tried meets both.

Fix
   None in the bias cell. The cause is the reference unit's noise, and a
   quieter reference unit is the fix. As an estimate, a reference of two units
   at 25 uA with the gate capacitor doubled (so that the loop's time constant
   and its recovery stay as they are) was run on a scratch copy of the
   extracted netlist with the reference elements and cascode duplicated and an
   ideal 25 uA reference current. It gave 11.77, 10.49 and 8.72 nA at code 249
   at ff_hot, tt and ss_cold (6.64 nA at ff_hot and code 128), the reference
   unit's share falling by the expected square root of two (13.07 to 9.25 nA at
   ff_hot), and 4.88 us for the 0 to 128 decision at ss_cold. It needs a 1:2
   mirror of the 12.5 uA input in the bias cell (12.5 uA of supply current) and
   a reference unit redrawn in the array, and the mirror's own noise was not in
   that run. ``node_noise`` stays pending with 14.96 nA at ff_hot and code 249.

The model stopped on an offset of a quarter LSB
-----------------------------------------------

Symptom
   With 2.5 uA sunk from ``sum`` by a misconnected tail device, ``linearity``
   at tt exited with an error (``measure crossing_v find(AT): out of
   interval``) in place of a figure.

Cause
   Each threshold search covered +-200 nA about its trial code's current. A
   larger offset left one verdict in every step, and in runs far from the
   threshold the previous trial no longer left ``sum`` at the clamp the
   decision starts from, so ``cmp`` crossed at time zero and the measure of
   the decision voltage failed.

Fix
   A search that sees only one verdict runs once more, in a fourth ngspice run
   of the same draw, over a span 32 times wider with five more steps, which
   keeps the 12.5 nA resolution. The decision voltage is measured only in runs
   where ``cmp`` started on the clamp's side. In the copy with the misconnected
   tail the model then gives an offset of +3.35 LSB and code 255 missing; the
   intact model needed no wide run at the three corners without mismatch.

The reset test passed with resets missing
-----------------------------------------

Symptom
   With the resets of ``trial``, ``valid`` or the step counter deleted, the
   reset test still counted 0 unknown outputs.

Cause
   The clock ran through the power-on reset, and the first sample came after a
   rising edge, by which time clocking had already loaded known values into
   every register that reset had missed.

Fix
   The clock is held low through the power-on reset, and every output and the
   step counter are sampled before the first edge. Each deleted reset now
   shows unknown bits just after release.

The array's ground return
-------------------------

Symptom
   With the array extracted with wire resistance (``parasitics = "rc"``), the MSB
   carry without mismatch at tt read -116.7 nA at -20 C and +84.4 nA at 105 C,
   against -66.4 and +120.4 nA with C only, and the full-scale current came out
   94 nA higher at -20 C and 71 nA higher at 105 C. Bit 3 alone lost 17.5 nA.
   C-only extraction shows none of this, since an operating point does not see
   capacitance.

Cause
   The sources returned to ``vss`` through the 0.6 um metal-1 tap strips, joined
   only by two 0.8 um metal-1 straps at the edges, to one ``vss`` pin in the
   bottom left corner. A resistor network of that return (``rc/network.py``, from
   the tables of the layout script and the drawn GDS, gm/Id 7.9 per volt at
   -20 C) puts the reference's sources 2.37 mV above the pin at full scale and
   the other strings' sources up to 1.18 mV from the reference's. The reference
   sits mid-array, so its sources rise most and take ``vbn`` up with them, and
   the other strings gain current. A millivolt between the reference's sources
   and a branch's is about 0.8 uA at full scale, one LSB. Bit 3's mid-string join
   ran through about 108 um of 0.4 um metal 2 and 135 um of 0.4 um metal 3, about
   50 Ohm in series with its lower element.

Fix
   ``vss`` is now a metal-4 mesh. Each tap strip has a metal-4 line over it
   (3 um wide, 3.7 um over the top strip), reached through 2 um vias of several
   cuts wherever no metal-3 track passes (631 via stacks, from metal 1 to metal
   4). Two 5 um metal-4 verticals join the lines at the edges, and each carries a
   ``vss`` pin at mid-height. Bit 3's join runs in 3 um of metal 4 along the lower
   row and in a 2.8 um metal-3 riser, which has the same sheet resistance. The
   riser cannot be metal 4 because it would cross the mesh lines. The join is now
   about 8 Ohm (computed from the drawn widths and via cuts). The outline is
   unchanged. The mesh adds 360 fF of wiring capacitance (``dac.wiring_fF``
   2547.0 fF against 2187.4), mostly between ``vss`` and ``vbn`` (+236 fF on
   ``vbn``), with +34 fF on ``t7`` and +7 fF on ``sum``.

   The computed network gives, at -20 C:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before the mesh
        - After the mesh
      * - Reference's source rise at full scale
        - 2.37 mV
        - 0.049 mV
      * - Largest source offset from the reference's, full scale
        - 1.18 mV
        - 0.030 mV
      * - Carry shift
        - -49.5 nA
        - -1.2 nA
      * - Full-scale current shift
        - +282.4 nA
        - +8.4 nA

   With the pin on one edge only, the mesh still gives 0.041 mV, -1.0 nA and
   +8.1 nA.

   The resistance-extracted array gives, at tt without mismatch (``make rc-check
   RC_BENCHES="rc bits"``, run on the layout before the mesh and after it):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Temperature
        - C only
        - RC, before the mesh
        - RC, after the mesh
      * - MSB carry
        - -20 C
        - -66.4 nA
        - -116.7 nA (-50.3)
        - -124.1 nA (-57.8)
      * - MSB carry
        - 105 C
        - +120.4 nA
        - +84.4 nA (-36.0)
        - +78.8 nA (-41.6)
      * - Full-scale current
        - -20 C
        - 199.296 uA
        - 199.390 uA (+94)
        - 199.339 uA (+43)
      * - Full-scale current
        - 105 C
        - 199.165 uA
        - 199.236 uA (+71)
        - 199.198 uA (+33)

   The figures in parentheses are the moves from C only, in nA. The aim was a
   carry move of at most 10 nA and a full-scale move of at most 40 nA at both
   temperatures. The extracted array misses it for the reason in the next note.
   The computed network stands in for the return.

Resistance extraction gives the elements' contacts uneven resistance
--------------------------------------------------------------------

Symptom
   After the mesh, the resistance-extracted array still moved the carry by
   -57.8 nA at -20 C, more than before the mesh. Run branch by branch (bench
   ``bits``), the branches built like the reference came within 3 nA of C only,
   and three deep stacks did not:

   .. list-table::
      :header-rows: 1

      * - Branch alone, -20 C
        - RC less C only, before the mesh
        - RC less C only, after the mesh
      * - Bit 7
        - +17.0 nA
        - -3.0 nA
      * - Bit 6
        - +10.3 nA
        - +0.9 nA
      * - Bit 5
        - -1.4 nA
        - -0.4 nA
      * - Bit 4
        - 0.0 nA
        - -0.1 nA
      * - Bit 3
        - -17.5 nA
        - -2.0 nA
      * - Bit 2
        - +37.5 nA
        - +36.9 nA
      * - Bit 1
        - -1.3 nA
        - -1.6 nA
      * - Bit 0
        - +10.2 nA
        - +10.1 nA
      * - Dummy
        - +10.0 nA
        - +9.8 nA

   After the mesh the carry's move equals the sum of the single-branch moves
   within 1.2 nA, so the shared return no longer couples the branches. Before
   the mesh the two differed by 19.5 nA.

Cause
   The extraction gives each element's own source and drain a resistance that
   depends on the device cell, not on the drawn contacts. From the node voltages
   of the extracted operating points at -20 C, the resistance between the
   terminals of two bridged elements is 180 Ohm in the 15.9 um elements of bit 1
   and 190 Ohm across bit 3's two 15 um elements (of which the join is about
   8 Ohm), but 11 Ohm in the 15.56 um elements of bit 2 and the 16.07 um elements
   of bit 0 and the dummy. The extracted network between the two 15 um elements
   of a reference string is 219 Ohm. The kit's generator draws all of them with
   the same contact
   columns, about 44 diffusion contacts a terminal at 185 Ohm each in the kit's
   Magic tech file, so about 4 Ohm. The reference's strings lose about 1.7 mV of
   gate drive to this resistance, ``vbn`` rises by as much, and the branches that
   have little of it (bits 2 and 0 and the dummy) gain 1.2 to 1.3 %.

Fix
   None in the layout, since it is not the return. The extraction cannot judge
   the carry to 10 nA, so the return is judged by the computed network
   (``rc/network.py``, printed by ``make rc-check``). CI stays on C-only
   extraction.

Magic writes a GDS with missing vias and exits 0
------------------------------------------------

Symptom
   The first mesh drew its strip vias with metal-3-to-metal-4 via tiles 0.24 um
   tall. ``make layout`` succeeded, and ``build/layout/dac.log`` ended with
   "633 problems occurred".

Cause
   Magic could not fit a via3 cut in a tile that small ("no room for contacts in
   area"), so it wrote the GDS without those cuts and exited 0. The Makefile
   checks only that a GDS was written, and a missing cut between two pieces of a
   net that are also joined elsewhere shows in neither DRC nor LVS.

Fix
   Every via tile of the mesh is now at least 0.34 um tall, and the log of each
   ``make layout`` is checked for feedback entries (none now). The layout rule
   should fail on "problems occurred" in the log.

Where a decision's time goes at 250 kHz
---------------------------------------

Symptom
   A 39 nA decision after a trial-code edge took 4.96 us at ss_cold and 4.12 us
   at tt (``decision_us`` of the ``resolve`` bench, extracted array, no
   mismatch, run before any change for the 250 kHz clock), longer than the
   4 us bit of a 250 kHz clock. The comparator alone, on the same 39 nA with
   the code held, flips in 2.55 us at ss_cold and 1.69 us at tt
   (``flip_us``).

Cause
   The worst case steps from code 0 to code 128 with the input 39 nA below
   the trial current. A copy of the bench deck with a probe in the array's
   ``sum`` lead splits it at ss_cold (extracted array, no mismatch):

   - 0 to 0.3 us after the edge: the MSB's driver charges its cascode's gate
     from ``vcn``, which dips 15.0 mV (20.0 mV at tt, 26.1 mV at ff_hot).
   - 0.3 to 0.75 us: the MSB's current rises and its 32 lower elements' drains
     rise from ``vss`` to their operating point. The elements go from triode at
     zero Vds into saturation and give up about 3.1 pC of gate charge onto
     ``vbn``, which rises 9.8 mV. The array current overshoots to 117.1 uA at
     0.75 us. ``cmp`` falls, on the right side.
   - 0.75 to 2.9 us: the follower pulls ``vbn`` back, but the reference unit
     has seen the rise as well and its loop has pulled the reference drain
     down, so ``vbn`` undershoots by 3.9 mV. The array falls to 96.9 uA at
     1.14 us, below the input, and ``sum`` goes back to the upper clamp. The
     reference loop (crossover 300 kHz at ss_cold) then brings the array
     within 200 nA of its final 100.016 uA at 2.39 us and within 39 nA at
     2.87 us.
   - 2.9 to 4.97 us: the flip. 39 nA into the Miller capacitor (about
     0.13 pF) moves ``x`` at 0.25 to 0.3 V/us, from 0.31 V to the second
     inverter's trip near 0.84 V. The upper clamp holds ``x`` at 0.12 V and
     the lower at 1.33 V.

   So about 2.9 us is array settling, set by the MSB's own gate charge on
   ``vbn`` and the reference loop's answer to it, and about 2.1 us is the slew
   of ``x`` across the followers' dead zone. tt and ff_hot show the same
   pattern (within 39 nA at 2.69 and 2.97 us). The ``vcn`` dip plays no part
   (next note).

Fix
   Five changes, each in its own note below: the filter on the reference's
   cascode gate that was tried and moved nothing (next note), the comparator's
   level shift (the slow flip), the steered long stacks (the long stacks'
   refill), the flipped follower on ``vbn`` (the gate line) and the
   regulator on ``vcn``. With the level shift, the steered stacks and the
   follower together ``resolve`` gave ``decision_us`` at worst 3.44 us at
   ss_cold, 3.08 us at tt and 2.73 us at ff_hot, each from code 128 to 127,
   where ``vcn`` recovers from the seven gates that turn on together (extracted
   array, no mismatch, ``signoff sim`` on the tree of commit 81d6f06). With
   the array's ``vcn`` held by an ideal source in a copy of the tt deck the
   same case took 2.27 us. The regulator on ``vcn`` (its own note below)
   brought the worst decision to 2.75 us at ss_cold, 2.35 us at tt and
   2.10 us at ff_hot, still from code 128 to 127, in the CI run on commit
   12aed36 (row ``decision_time_250k``).

The array's settling after a trial-code edge
--------------------------------------------

Symptom
   From code 0 to code 128 with the input 39 nA below the trial current, the
   array current overshoots by 17 to 26 uA, then falls 3.2 to 3.4 uA below its
   final value, to the wrong side of the input, and is within 39 nA of its
   final value only 2.7 to 3.0 us after the edge. Only then can the comparator
   start its flip.

Cause
   It is the MSB's own gate charge, not the ``vcn`` dip. Copies of the
   ``resolve`` deck of ss_cold with a probe in the array's ``sum`` lead, case
   code 0 to 128, on the extracted array, were run each with one change:

   .. list-table::
      :header-rows: 1

      * - Change in the deck
        - ``vbn`` rise
        - Undershoot
        - Within 39 nA
        - ``decision_us``
      * - None
        - 9.8 mV
        - 3.15 uA
        - 2.87 us
        - 4.97 us
      * - The array's ``vcn`` from a fixed source at its DC
        - 10.2 mV
        - 3.20 uA
        - over 9 us
        - 4.98 us
      * - The reference's cascode gate through 1 MOhm and 10 pF
        - 9.8 mV
        - 3.20 uA
        - 2.92 us
        - 4.85 us
      * - The reference's cascode gate through 200 kOhm and 2 pF
        - 9.8 mV
        - 3.15 uA
        - 2.65 us
        - 4.80 us
      * - The MSB's 32 lower elements' gates on a fixed source at the DC of
          ``vbn``, every other gate on ``vbn``
        - 0.24 mV
        - 22 nA
        - 1.04 us
        - 0.77 us

   With the ``vcn`` dip taken away, the kick on ``vbn`` is unchanged. With only
   the MSB's lower gates held, it is gone, and the source that holds them
   delivers 3.1 pC, which is the gate charge that those elements give up as
   their drains rise into saturation. The reference unit sits on the same
   ``vbn`` and its loop answers the kick, which gives the undershoot and the
   slow tail. The ``vcn`` dip does no harm because it reaches the reference's
   cascode and the branches' cascodes alike. At ss_cold and code 128 (operating
   points with ``sum`` at 0.84 V), 1 mV lower on the reference's cascode gate
   alone gives +3.4 nA, 1 mV lower on the branches' cascode gates alone gives
   -3.5 nA, and both together -0.1 nA. A filter on the reference's cascode
   gate therefore turns the common dip into a difference of about 3.5 nA per
   mV, up to 50 to 90 nA while ``vcn`` recovers.

   The same filter in ``xschem/dac.sch`` with the kit's devices (one
   ``res_high_po``, 0.35 by 1070 um, about 1 MOhm, and four 35 by 35 um
   ``cap_mim_m3_1``, about 10 pF) gave, with ``signoff sim`` of ``resolve``
   on the schematic at each corner (``--schematic --samples 0``, tree of commit
   cbcb268) and the probed copy for case code 0 to 128:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Overshoot, before / with the filter
        - Undershoot
        - Within 200 nA
        - Within 39 nA
        - ``decision_time`` (worst case)
      * - ss_cold
        - 17.25 / 17.30 uA at 0.70 us
        - 3.11 / 3.15 uA at 1.20 us
        - 2.32 / 2.34 us
        - 2.65 / 2.70 us
        - 4.92 / 4.89 us
      * - tt
        - 21.33 / 21.40 uA at 0.43 us
        - 3.28 / 3.29 uA at 1.03 us
        - 2.31 / 2.30 us
        - 2.81 / 2.74 us
        - 4.08 / 4.08 us
      * - ff_hot
        - 26.92 / 26.94 uA at 0.30 us
        - 3.36 / 3.39 uA at 0.98 us
        - 2.46 / 2.49 us
        - 2.98 / 3.00 us
        - 4.03 / 4.03 us

   Times are after the edge. At tt and ff_hot the worst ``decision_time`` is
   the step from code 14 to 13 (4.08 and 4.03 us); code 0 to 128 gives 4.02
   and 3.45 us there.

   For the record, the extracted array before any change (``signoff sim
   signoff/bugle.toml resolve --corner CORNER --samples 0``, tree of commit
   cbcb268, and the probed copy) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``vcn`` dip
        - ``vbn`` rise
        - Overshoot
        - Undershoot
        - Within 200 nA
        - Within 39 nA
        - ``decision_time``
      * - ss_cold
        - 15.0 mV
        - 9.8 mV
        - 17.13 uA at 0.75 us
        - 3.15 uA at 1.14 us
        - 2.39 us
        - 2.87 us
        - 4.96 us (code 0 to 128)
      * - tt
        - 20.0 mV
        - 15.6 mV
        - 20.97 uA at 0.46 us
        - 3.23 uA at 1.05 us
        - 2.31 us
        - 2.69 us
        - 4.12 us (code 14 to 13), 4.04 us (code 0 to 128)
      * - ff_hot
        - 26.1 mV
        - 23.2 mV
        - 26.17 uA at 0.32 us
        - 3.34 uA at 1.00 us
        - 2.47 us
        - 2.97 us
        - 4.08 us (code 14 to 13), 3.46 us (code 0 to 128)

Fix
   None landed. The filter was not adopted, since it moves no figure and
   would add about 4900 um2 of MIM, and the poly, to the array. What the kick needs
   is a ``vbn`` that the MSB's gate charge cannot move, seen by the reference
   unit as well. In the same probed decks, the gate line driven through 30 Ohm
   from the follower's source by an ideal unity buffer (the follower and its
   sinks kept) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``vbn`` rise
        - Undershoot
        - Within 39 nA
        - ``decision_us``, code 0 to 128
      * - ss_cold
        - 0.39 mV
        - 22 nA
        - 1.05 us
        - 0.77 us
      * - tt
        - 0.63 mV
        - 10 nA
        - 0.74 us
        - 0.45 us
      * - ff_hot
        - 0.96 mV
        - 1 nA
        - 0.58 us
        - 0.28 us

   At 100 Ohm (ss_cold) the undershoot is still 136 nA and the array is
   within 39 nA only at 1.77 us. With the filter added to that buffer, the
   undershoot grew to 167 nA and the time to within 20 nA from 2.1 to 6.6 us,
   which is the difference between the dips that the filter makes. A driver
   of about 30 Ohm up to a few MHz, into the gate line's 150 pF or so of
   element gates, is a redesign of the bias cell's ``vbn`` buffer (with its
   noise, phase margin and supply current) and is not done.

   Slower or larger decoupling does not help. 100 pF more on ``vbn`` cut the
   rise to 7.4 mV but the array took 3.9 us to come within 39 nA. A filter of
   the reference unit's own gates from ``vbn`` slows the reference loop
   (with 100 kOhm and 10 pF the array was not within 200 nA of its final
   value by the end of the 10 us run).
   A capacitor of 1.8 pF from the MSB's inverted enable to ``vbn``, with or
   without 300 kOhm in series, cancels the charge at the wrong time and
   either made the kick worse or left 3.4 us to within 39 nA.

   The step from code 14 to 13 has a slow tail of its own. At ss_cold the
   array is within 39 nA only at 1.86 us, and until then above the input.
   From 0.5 us on, ``vbn`` stays within 0.4 mV of its final value and on the
   low side, which would take current away, so the tail lies in the switching
   low branches themselves. It was not analysed further.

Slow flip across the followers' dead zone at ss_cold
----------------------------------------------------

Symptom
   On 39 nA the comparator took 2.55 us at ss_cold to flip ``cmp`` from the
   upper clamp (``flip_us``, trial 128 held), and 2.12 us from the lower clamp.
   With about 1 us of array settling ahead of it, a decision after a code edge
   would not fit the 3 us that a 250 kHz clock leaves.

Cause
   The flip is a slew. The 39 nA charges the Miller capacitor (0.13 pF), which
   moves ``x`` at about 0.3 V/us, and ``x`` must cross the followers' dead
   zone from where the clamp left it to the second inverter's trip. With both
   follower gates on ``x`` the dead zone is the sum of the two lvt thresholds
   with their body effect, which is widest at ss_cold. There ``x`` sat at
   0.12 V at the upper clamp (1.6 uA through MFP) and had 0.71 V to go to the
   trip at 0.83 V.

Fix
   A level shift splits the follower gates. MLS, a diode-connected
   ``pfet_01v8_lvt`` (200 / 0.35 um in 20 fingers, well on its source), sits
   in the first inverter's own branch between MPI's drain ``x`` and MNI's
   drain ``xlow``. MFN's gate stays on ``x`` and MFP's gate moves to
   ``xlow``. The branch current flows through MLS, so it adds no current and
   no pole. It runs in weak inversion, so its drop follows the lvt pfet
   threshold: 0.37 V at ss_cold, 0.22 V at tt and 0.04 V at ff_hot. The dead
   zone therefore narrows most where the flip is slowest, and hardly at all
   at ff_hot, where the node noise is worst. The Miller capacitor and the
   second inverter stay on ``x``. From the upper clamp ``x`` now starts
   higher by the shift, and from the lower clamp its travel is as before.
   That travel set the longest flip at ss_cold once the shift was in (2.13
   us), so the second inverter's NMOS became a regular ``nfet_01v8`` of
   0.55 / 1 um. Its threshold sits about 0.1 V above the lvt one at every
   corner, so the trip rises by about 0.03 V everywhere (0.87, 0.97 and
   1.10 V at ss_cold, tt and ff_hot). A wider lvt PMOS would have raised it
   2.5 times as much at ff_hot as at ss_cold.

   The dead zone is the span of MFP's gate voltage, with ``sum`` held at the
   balance voltage, over which both followers carry less than 1 nA (and less
   than 39 nA). From a deck of the comparator alone at each corner
   (schematic, not committed):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Shift
        - Under 1 nA, before
        - Under 1 nA, after
        - Under 39 nA, before
        - Under 39 nA, after
      * - ss_cold
        - 0.372 V
        - 875 mV
        - 504 mV
        - 1094 mV
        - 724 mV
      * - tt
        - 0.216 V
        - 583 mV
        - 368 mV
        - 835 mV
        - 621 mV
      * - ff_hot
        - 0.043 V
        - 166 mV
        - 124 mV
        - 477 mV
        - 436 mV
      * - ff, 1.7 V, 105 C
        - 0.033 V
        -
        - 103 mV
        -
        - 417 mV

   At the balance operating point at ff_hot (1.9 V, 105 C, no input) MFN
   carries 247 pA and MFP 212 pA (155 and 120 pA before), far below the
   39 nA that the comparator resolves. The second inverter's trip stays at
   least 114 mV inside the travel of ``x`` at 39 nA at every corner and at
   the crossings run (ff at 1.7 V and 105 C, ss at 1.9 V and -20 C, ss at
   1.7 V and 105 C, tt at -20 C and 105 C).

   The ``loop`` bench now breaks the comparator's loop at the first
   inverter's gate, a port ``in`` that every other instance ties to ``sum``,
   so both followers, MLS and the Miller path lie inside the broken loop. The
   old break at the follower gates left the Miller path closed. On the old
   comparator the new break gives 55.6 degrees at ss_cold (10 uA, code 14)
   where the old one gave 66.2 degrees (100 uA, code 130). With the level
   shift the worst margins are 55.1, 60.8 and 54.1 degrees at ss_cold, tt and
   ff_hot.

   Flip times on 39 nA from the far clamp, trial code held (``resolve``,
   ``flip_us``), in us:

   .. list-table::
      :header-rows: 1

      * - Corner
        - From the lower clamp, before
        - From the lower clamp, after
        - From the upper clamp, before
        - From the upper clamp, after
      * - ss_cold
        - 2.03, 2.12
        - 1.89, 1.98
        - 2.51, 2.55
        - 1.12, 1.15
      * - tt
        - 1.61, 1.69
        - 1.51, 1.60
        - 1.41, 1.50
        - 0.72, 0.79
      * - ff_hot
        - 1.19, 1.27
        - 1.13, 1.21
        - 0.40, 0.49
        - 0.33, 0.41

   The longest flip, which sets the noise band, is 1.98, 1.60 and 1.21 us at
   ss_cold, tt and ff_hot. A single diode cannot drop less than about 0.35 V
   at ss_cold, where about 0.2 V would balance the two directions, so the
   flip from the upper clamp is now faster than the decision needs.

Noise band cut short by the sweep's grid
----------------------------------------

Symptom
   With the new flip times the ``noise`` bench's band edge at tt rose from
   295 to 313 kHz, yet the noise at code 249 stayed at 13.57 nA to four
   digits.

Cause
   A decade sweep ends on its last point at or below the stop frequency. At
   20 points a decade from 100 Hz the integration stopped at 281.8 kHz for
   both band edges, and it can fall up to 12 % short of the band. Before
   the level shift it stopped at 281.8, 177.8 and 354.8 kHz for band edges
   of 295, 196 and 395 kHz. The model's noise runs did the same.

Fix
   The sweep starts just below 100 Hz, where the band edge is one of its
   points, in the ``noise`` bench and in the model's block runs. On the old
   comparator and flip times this raised the noise at code 249 from 13.57 to
   13.81 nA at tt, 11.39 to 11.81 nA at ss_cold and 14.96 to 15.47 nA at
   ff_hot.

Long stacks refill their inner nodes after every turn-on
--------------------------------------------------------

Symptom
   On the extracted array at tt, the ``resolve`` bench's step from code 14 to
   code 13, with the input 39 nA above the trial current, took 4.12 us to decide
   (4.30 us at ss_cold, 4.08 us at ff_hot), although the comparator alone flips
   on the same 39 nA in 1.61 us. A copy of the deck with a 0 V source in the
   array's ``sum`` lead showed the array current 0.43 uA above its final
   10.151 uA at 0.75 us after the edge, and within 39 nA of it only 2.09 us after
   the edge (1.87 us at ss_cold). Until then the array sank more than the input,
   so ``cmp`` stayed on the wrong side.

Cause
   Bits 2, 1 and 0 are series stacks of 4, 8 and 16 elements. While such a bit
   was off, its cascode was off and every inner node of the stack sat at ``vss``.
   At turn-on the cascode had to charge those nodes through the stack's own
   channels, a distributed RC with a time constant of about 0.6 us, and that
   charge came from ``sum``. In this step bit 1 turns off and bit 0 turns on, so
   the 16-element stack refilled from empty.

Fix
   Bits 2, 1 and 0 are now steered rather than gated. Each has a second cascode
   of the same size beside its own, drain on ``vdd``, which is on while the bit
   is off, so the stack never stops and its inner nodes stay at their operating
   voltages. Its gate driver is a copy of the bit's own (inverter, 10 um lvt
   pull-up to ``vcn``, starved pull-down) fed from ``nb``, so the two cascode
   gates move on the same edges in opposite directions. The top node of bit 0
   sits at 0.392 V while the steering cascode carries the stack and at 0.387 V
   while the bit's own does (tt, schematic). While a steered bit is off its
   current goes to ``vdd``, at most 5.47 uA with all three off. The dummy is
   still gated, since it is off in conversion.

   The settling of the array current after the edge, from the ``resolve`` bench
   on the tree of commit cbcb268 without and with the change (``signoff sim
   signoff/bugle.toml resolve --samples 0``, schematic with ``--schematic``) and
   from a copy of each run's deck with the 0 V source in the ``sum`` lead and
   only the named case:

   ======================================  ========  =============  ============  =============  ============
   Case                                    Corner    Within 39 nA,  Within 39 nA  decision_us,   decision_us
                                                     before (us)    after (us)    before         after
   ======================================  ========  =============  ============  =============  ============
   14 to 13, +39 nA, extracted             tt        2.09           0.07          4.12           1.38
   14 to 13, +39 nA, extracted             ss_cold   1.87           0.12          4.30           2.06
   14 to 13, +39 nA, extracted             ff_hot                                 4.08           1.14
   14 to 13, +39 nA, schematic             tt        2.06           0.05          4.08           1.68
   14 to 13, +39 nA, schematic             ss_cold   1.84           0.07          4.26           2.07
   12 to 14, -39 nA, schematic             tt        1.35           0.07          0.03           1.42
   12 to 14, -39 nA, schematic             ss_cold   1.24           0.09          0.05           2.45
   128 to 127, +39 nA, extracted           tt        2.86           1.88          0.85           3.66
   128 to 127, +39 nA, extracted           ff_hot    3.29           2.44          0.82           3.76
   ======================================  ========  =============  ============  =============  ============

   The "within 39 nA" time is the last moment after the edge at which the array
   current, averaged over 20 ns, lies more than 39 nA from its mean over the
   last 0.5 us of the run.

   The change takes the 14 to 13 step off the list of slow decisions, but it
   also removes an error that used to help two other steps. The refill charge of
   the long stacks pushed the array current up after the 12 to 14 step, which
   flipped ``cmp`` within 50 ns on an input below the trial, and it kicked
   ``vbn`` up by about 8 mV after the 128 to 127 step, whose recovery left the
   array up to 1 uA low for about 2 us, on the input's side. Both steps now
   take about the comparator's own flip time after the array settles. After
   128 to 127 the array now settles from above (0.28 uA high at 0.75 us, tt),
   because the top nodes of every branch that is on follow ``vcn`` as it
   recovers from the gate-switch kick (23 mV low at 0.75 us), and the inner nodes
   of the long stacks follow their top nodes. That step and the 0 to 128 step
   are now the slowest, and both are set by how fast ``vcn`` and ``vbn`` recover
   after the large bits switch. With the comparator of commit b0d32b0 (follower
   gates split in the first inverter's branch) and the same change, the
   extracted array's ``decision_us`` is at most 3.57 us at tt (128 to 127),
   3.65 us at ss_cold (0 to 128) and 3.70 us at ff_hot (128 to 127), against
   4.02, 4.17 and 4.02 us (all 14 to 13) on that commit without the change.

   In the drawn array the three steering columns (cascode and driver) sit in the
   top band beside their bits, which makes the band 13 columns wide and wider
   than the array. The ``vbn`` ties moved out past the band's ends, the risers of
   the end columns keep 0.4 um inside the ``vss`` mesh's edge verticals, and the
   metal-1 ``vss`` ties from the top tap strip to the drivers' tap row were removed,
   since that row reaches the edge verticals through its own vias. The array is
   now 257.1 by 219.7 um (``dac.area_um2`` 56485, 52596 before) with
   ``dac.wiring_fF`` 2708.4 (2547.0 before), from ``signoff run signoff/dac.toml
   --only drc,lvs,pex``, which gave zero DRC errors and an LVS match of 253
   devices.

Riser beside the mesh's edge vertical
-------------------------------------

Symptom
   With the steering columns added, the top band grew wider than the array and
   KLayout and Magic both reported metal-4 spacing errors (``m4.5ab``,
   ``met4.5b``) at the vias where the end columns' risers meet their buses.

Cause
   The risers of the end columns landed 0.3 um from the 5 um wide ``vss`` edge
   verticals, and metal 4 wider than 3 um needs 0.4 um of space.

Fix
   The riser of each cascode is kept between the two edge verticals with 0.4 um
   to spare, and at the right end of the band it moves to the left of its
   cascode.

The gate line takes the MSB's turn-on charge
--------------------------------------------

Symptom
   From code 0 to code 128 with the input 39 nA below the trial current, the
   MSB's 32 lower elements give up about 3.1 pC of gate charge onto ``vbn`` as
   their drains rise into saturation. ``vbn`` rose 9.8 mV at ss_cold, the
   reference loop answered the rise, and after the follower had pulled ``vbn``
   back the array fell 3.1 to 3.4 uA below its final current, to the wrong side
   of the input. It came within 39 nA of its final current only 2.7 to 3.0 us
   after the edge, and ``decision_time`` was 4.96 us at ss_cold (the
   architecture, The 250 kHz clock for every input, and the design review,
   Review of the plan beyond the specification, findings 28 and 30).

Cause
   The old ``vbn`` buffer was an lvt source follower (``MSF``, drain on
   ``vdd``) with two elements as a diode load. It sources well but sinks only
   through the load and the follower's falling current, about 1 mS. The
   reference unit sits on the same line, so the reference loop integrates
   the area of every kick on ``vbn``, and that area is the kick's charge over
   the line's conductance. In copies of the ``resolve`` deck with the array
   current probed, an ideal buffer of 30 Ohm on ``vbn`` gave the array within
   39 nA in 1.05, 0.74 and 0.58 us (ss_cold, tt, ff_hot), while 100 Ohm still
   took 1.77 us at ss_cold. Filters on the reference's cascode gate or on the
   reference unit's gates, more capacitance on ``vbn`` and a cancelling
   capacitor from the MSB's enable did not help (previous note).

Fix
   ``vbn`` now comes from a flipped voltage follower in ``xschem/bias.sch``.
   ``MSF`` (lvt, 40/1 um) still follows the reference drain, but its drain
   ``d`` is fed by ``MPF``, nine times the PMOS mirror's input current, and a
   shunt ``MSK`` (2 x 5/0.25 um) from ``vbn`` to ``vss`` takes whatever the
   line brings in. The shunt's gate is ``d`` shifted down by an lvt follower
   ``MLS`` with a quarter-unit sink ``MLK`` on ``vbn``. Without the shift the
   shunt's Vgs would have to exceed ``vbn`` plus the follower's Vdsat, so it
   would run at a high current density and a low gm, and ``MSF`` would hardly
   stay saturated. ``RZ`` (133 k) and ``CZ`` (0.46 pF) from ``d`` to ``vss``
   set the local loop's gain above about 2.6 MHz, and with it the crossover at
   19 to 26 MHz, and leave the devices' own resistance at ``d`` below it. ``MPF``'s gate takes
   the mirror through a 100 k and 8.2 pF low-pass (``RFS``, ``MCS``), since
   otherwise ``MPF`` copies nine times the noise of the mirror's quarter unit
   onto ``vbn``. ``MST`` feeds ``d`` when nothing is biased yet and ``MLD``
   discharges the shifted node (next note). There is still one generator, and
   the reference unit sits on the same ``vbn`` as every branch.

   The line can source only ``MPF``'s current (21 to 23 uA), and the shunt
   absorbs any charge that comes in. In the turn-off case (code 128 to 127) the
   shunt's gate fell at most 33 mV (ff_hot), so the shunt never turned off and
   the line never slewed.

   Operating points of the buffer, from a scratch deck of the bias cell and the
   extracted array with ``sum`` held at 0.84 V and every branch off:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``vbn``, ``d``, ``iref``
        - ``MSF`` Id, Vds, Vdsat
        - ``MSK`` Id each, Vgs
        - ``MPF`` Vds, Vdsat
        - ``MLS`` Id
      * - ss_cold
        - 0.829, 1.375, 1.511 V
        - 20.6 uA, 0.546, 0.070 V
        - 10.3 uA, 0.745 V
        - 0.324, 0.212 V
        - 3.5 uA
      * - tt
        - 0.809, 1.261, 1.441 V
        - 21.8 uA, 0.453, 0.084 V
        - 10.9 uA, 0.697 V
        - 0.537, 0.237 V
        - 3.6 uA
      * - ff_hot
        - 0.788, 1.110, 1.359 V
        - 23.3 uA, 0.321, 0.107 V
        - 11.7 uA, 0.633 V
        - 0.789, 0.273 V
        - 3.8 uA

   The same scratch deck with an AC current into ``vbn`` gives the line's
   impedance, and a break between ``MLS``'s source and the shunt's gates
   (Middlebrook's double injection, as in the ``loop`` deck) gives the local
   loop's margin. Every figure holds at codes 0, 128 and 255:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``vbn`` at 300 kHz, before / after
        - 1 MHz
        - 3 MHz
        - Local loop crossover and margin
      * - ss_cold
        - 1.02 k / 22.5 Ohm
        - 1.04 k / 47.6 Ohm
        - 457 / 75 Ohm
        - 22 to 25 MHz, 72 to 75 deg
      * - tt
        - 1.21 k / 20.6 Ohm
        - 1.09 k / 42.0 Ohm
        - 474 / 71 Ohm
        - 23 to 26 MHz, 70 to 74 deg
      * - ff_hot
        - 1.48 k / 28.1 Ohm
        - 1.16 k / 51.5 Ohm
        - 498 / 86 Ohm
        - 19 to 21 MHz, 74 to 77 deg

   The line's impedance peaks at 84 to 109 Ohm between 7 and 30 MHz. ``resolve``
   (``signoff sim signoff/bugle.toml resolve --corner C --samples 0``, extracted
   array, tree of commit cbcb268 with the new bias cell) and its copy with the
   array current probed, case code 0 to 128, gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``vbn`` rise, before / after
        - Overshoot
        - Undershoot
        - Within 200 nA
        - Within 39 nA
        - ``decision_us``
      * - ss_cold
        - 9.81 / 0.50 mV
        - 16.99 / 4.68 uA
        - 3.14 uA / none
        - 2.37 / 0.92 us
        - 2.72 / 1.05 us
        - 4.96 / 0.76 us
      * - tt
        - 15.64 / 0.77 mV
        - 21.02 / 12.00 uA
        - 3.24 uA / none
        - 2.32 / 0.63 us
        - 2.71 / 0.78 us
        - 4.04 / 0.45 us
      * - ff_hot
        - 23.23 / 1.37 mV
        - 26.01 / 17.84 uA
        - 3.35 uA / none
        - 2.49 / 0.45 us
        - 2.98 / 0.58 us
        - 3.46 / 0.28 us

   Times are after the edge. The array now approaches its final current from
   the side it first swings to, as with the ideal 30 Ohm buffer. The probe
   current rings at every other time step late in the run (about 40 nA peak to
   peak), so two successive points are averaged before the running median.
   Without that, the late ringing alone would count as being outside 39 nA.

   Every case of ``resolve``, ``decision_us`` / ``flip_us`` before and after:

   .. list-table::
      :header-rows: 1

      * - Case
        - ss_cold
        - tt
        - ff_hot
      * - 14 to 13, +39 nA
        - 4.30 / 2.03 and 4.44 / 2.03 us
        - 4.12 / 1.61 and 4.25 / 1.61 us
        - 4.08 / 1.19 and 4.21 / 1.19 us
      * - 12 to 14, -39 nA
        - 0.07 / 2.51 and 0.07 / 2.51 us
        - 0.04 / 1.41 and 0.04 / 1.41 us
        - 0.03 / 0.40 and 0.03 / 0.40 us
      * - 0 to 128, -39 nA
        - 4.96 / 2.55 and 0.76 / 2.57 us
        - 4.04 / 1.50 and 0.45 / 1.51 us
        - 3.46 / 0.49 and 0.28 / 0.50 us
      * - 128 to 127, +39 nA
        - 0.92 / 2.11 and 4.72 / 2.12 us
        - 0.85 / 1.69 and 4.48 / 1.69 us
        - 0.82 / 1.27 and 4.35 / 1.27 us

   ``decision_time`` is now 4.72 us at ss_cold (was 4.96), 4.48 us at tt (was
   4.12) and 4.35 us at ff_hot (was 4.08), each from the step 128 to 127.
   ``comparator_resolution`` moved by at most 0.02 us.

   The step 128 to 127 was fast only by chance. Bits 6 to 0 turning on kicked
   ``vbn`` up by 6.9 to 16.4 mV, and the reference loop's undershoot then held
   the array up to about 1 uA below its final current for a few microseconds,
   which is the right side for an input 39 nA above it. With the kick gone the array is within 39 nA sooner
   (2.13, 2.36 and 2.74 us against 2.63, 2.86 and 3.29 us at ss_cold, tt and
   ff_hot), but it approaches from above the input. The excess is the array's
   own. Bits 0 to 2 are stacks of 16, 8 and 4 elements, and once their cascodes
   turn on they charge their inner nodes through their own channels, which
   decays with about 0.6 us. With ``vcn`` on an ideal source at its DC,
   and ``vbn`` within 0.01 mV of its final value, the excess is the same
   (285 nA at 1 us at tt). The step 14 to 13
   has the same tail from bit 0 alone. It used to be shortened a little by
   ``vbn`` sitting 0.4 mV low, and now the array is within 39 nA at 1.98, 2.20
   and 2.59 us against 1.87, 2.09 and 2.48 us. Shortening these tails is a
   change to the array and is not made here.

   The other rows, before / after (same runs, extracted array):

   .. list-table::
      :header-rows: 1

      * - Run
        - Figure
        - Before
        - After
      * - ``loop`` at 1 uA, ss_cold / tt / ff_hot
        - ``reference_phase_margin``
        - 71.6 / 72.1 / 72.6 deg
        - 92.0 / 92.9 / 93.7 deg
      * - ``loop`` at 200 uA, ss_cold / tt / ff_hot
        - ``reference_phase_margin``
        - 71.8 / 72.2 / 72.8 deg
        - 92.0 / 92.9 / 93.7 deg
      * - ``loop``, both inputs, every corner
        - ``loop_phase_margin``, ``comparator_phase_margin``
        - 77.0 and 69.4 deg at worst
        - unchanged
      * - ``noise`` at 194.922 uA, ss_cold / tt / ff_hot
        - ``node_noise``
        - 11.39 / 13.57 / 14.96 nA
        - 11.25 / 13.32 / 14.77 nA
      * - ``convert`` at 10.547 uA, tt
        - ``supply_current``
        - 74.3 uA
        - 73.1 uA
      * - ``convert`` at 100.391 uA, tt
        - ``supply_current``
        - 69.4 uA
        - 68.2 uA
      * - ``convert`` at 194.922 uA, ss_cold
        - code, ``replica_max``, ``replica_min``
        - 249, 1.30 mV, -1.99 mV
        - 249, 1.32 mV, -1.93 mV
      * - ``carry`` at tt, -20 C / 105 C
        - ``delta_na``, ``low_edge_margin``
        - -66.4 / 120.4 nA, 485 / 440 mV
        - unchanged
      * - ``transition`` at every corner
        - ``code_error``
        - 0 (tt)
        - 0
      * - ``recovery`` at every corner
        - ``code_error``
        - not run
        - 0

   The reference loop's crossover rose from about 300 kHz to 320 to 440 kHz,
   since the line no longer adds a pole of its own. ``node_noise`` still
   misses 13 nA at tt and ff_hot. The share table of the ``noise`` bench was
   written for the old follower, so the new buffer's devices fell outside its
   named shares and its ``reference_unit_na`` read 0 to 4.3 nA; the bench now
   names the whole buffer as ``vbn_buffer_na``. The total was not affected.

The shunt driven straight from the follower's drain
---------------------------------------------------

Symptom
   The line's impedance was still 700 Ohm at 1 MHz at ss_cold.

Cause
   The shunt's gate is the follower's drain, so the shunt's Vgs must exceed
   ``vbn`` plus the follower's Vdsat. Sized for that, the shunt ran at 0.12
   mS and ``MSF`` had 97 mV of Vds against 83 mV of Vdsat, so its output
   resistance, and with it the loop gain, collapsed.

Fix
   The lvt level shift ``MLS``, which lets the shunt run near threshold at
   0.19 to 0.22 mS each and leaves ``MSF`` 0.32 V of Vds or more.

A shifted node that could stay high
-----------------------------------

Symptom
   ``convert`` at ss_cold and 194.922 uA gave code 255 (six codes high) with
   17 uA of supply current in the second conversion.

Cause
   In the bench's power-up ramp ``iref`` rises above the supply, ``vbn``
   overshot to 1.15 V and ``MLS`` charged its source to 1.0 V. When the
   reference loop then pulled ``vbn`` down, ``MLK`` (on ``vbn``) turned off
   and nothing discharged that node, so the shunt held ``vbn`` at ``vss``.

Fix
   The diode ``MLD`` (0.5 uA in operation) on the shifted node.

A noise filter that settled too slowly
--------------------------------------

Symptom
   ``transition`` at tt converted 99.950 uA, 78 nA below the model's T(128),
   to 128.

Cause
   With 1 M in ``RFS`` (19 kHz) ``MPF``'s current was still settling 25 us
   after the supply ramp, ``MSF``'s Vgs drifted with it and the reference
   loop followed with a lag, so ``vbn`` was 0.24 mV low at the MSB's trial.

Fix
   100 k, with which ``vbn`` is within 0.1 uV by 20 us after the ramp and
   ``node_noise`` is lower still (14.77 nA at ff_hot, against 14.82 nA with 1
   M).

``vcn`` recovers slowly after a turn-on
---------------------------------------

Symptom
   After the ``vbn`` buffer was replaced, the step from code 128 to code 127
   with the input 39 nA above the trial current was still the slowest decision
   in ``resolve``: 3.44 us at ss_cold, 3.08 us at tt and 2.73 us at ff_hot,
   against 3 us for ``decision_time_250k``. In that step bits 6 to 0 turn on
   together, and their drivers charge seven cascode gates from ``vcn``. In
   copies of the ``resolve`` deck with the array current probed (case 4 only),
   ``vcn`` fell 30 to 51 mV within 0.26 us of the edge and took 3.2 to 3.5 us
   to come back within 1 mV. The top nodes of the branches that are on followed
   it, so the array approached its final current from above, on the wrong side
   of the input. With ``vcn`` held at its DC by an ideal source at the array's
   pin, the same deck at tt decided in 2.27 us instead of 3.08 us.

Cause
   ``vcn`` came straight from the wide-swing generator: ``MPC`` (3.1 uA) into
   the diode ``MCG`` over ``MBG`` in triode. ``MBG`` degenerates ``MCG``, so the
   node's conductance is only a few uS, and the area of a dip is the charge
   drawn over that conductance, however much MIM sits on the node. The charge
   only ever leaves ``vcn``. A branch turning on charges its cascode gate from
   ``vcn``, and turning off discharges it to ``vss`` through the driver. So
   ``vcn`` has to source current strongly, and it needs to sink very little.

Fix
   The generator now sits on an internal node ``vcg``, and a regulator in
   ``xschem/bias.sch`` holds ``vcn`` at ``vcg``. An NMOS pair (``MRA`` on
   ``vcg``, ``MRB`` on ``vcn``, 4/1 um) with a 0.57 to 0.72 uA tail ``MRT`` on
   ``vbn`` drives two lvt PMOS diodes (``MLA``, ``MLB``, 2/2 um). The pass
   device ``MPP``, twelve units of ``MLA``, mirrors the diode on the ``vcg``
   side onto ``vcn``, and a bleed ``MBL`` of six tail units sinks its current
   at balance. When a turn-on pulls ``vcn`` down, the pair steers the tail to
   ``MLA`` and ``MPP`` sources up to twice the bleed at once. ``vcn`` can sink
   only the bleed, which is all it needs. Because the reference's cascode and
   every branch's cascode share ``vcn``, an offset of the regulator would
   matter only through the bottom elements' saturation margin, and ``vcn`` sits
   within 3.5 mV of ``vcg`` at every corner.

   An NMOS follower from ``vdd`` would have been simpler, but at ss_cold
   (1.7 V, ``vcn`` at 1.14 V) an lvt follower needs its gate at 1.82 V for
   2 uA.

   Operating points (loop deck, 1 uA, code 0):

   ========  =========  =========  ==========  ===========  ==============
   Corner    ``vcg``    ``vcn``    Tail        ``MPP``      Gate of MPP
   ========  =========  =========  ==========  ===========  ==============
   ss_cold   1.1432 V   1.1408 V   0.573 uA    3.49 uA      1.012 V
   tt        1.1573 V   1.1571 V   0.641 uA    3.90 uA      1.271 V
   ff_hot    1.1971 V   1.2006 V   0.721 uA    4.37 uA      1.576 V
   ========  =========  =========  ==========  ===========  ==============

   The regulator's loop, broken at the gate of ``MPP`` with series voltage and
   shunt current injection as in the ``loop`` bench, crosses over at 0.79 to
   0.95 MHz with 71.5 to 79.4 deg of phase margin and 41.9 to 43.0 dB of DC
   gain (codes 0 to 192 at 1 uA, every corner). ``vcn`` carries the dominant
   pole (7.2 pF of MIM), and the diode keeps the pole on the gate of ``MPP``
   well above the crossover. In the same circuit with ``vdd``, ``iref`` and
   ``vref`` ramped from zero over 10 us, ``vcn`` was at 1.52 V at 12 us,
   was within 0.5 mV of its DC by 20 us at tt, and matched the operating point
   at 60 us at every corner.

   Probed case 4 of ``resolve`` (the copy with the array current probed), before
   and after:

   ========  ================  ================  ================
   Corner    ``vcn`` dip       Back within 1 mV  Array to 39 nA
   ========  ================  ================  ================
   ss_cold   30.0 / 22.2 mV    3.21 / 0.78 us    0.80 / 0.82 us
   tt        39.7 / 31.2 mV    3.26 / 0.61 us    1.15 / 0.70 us
   ff_hot    50.8 / 42.7 mV    3.50 / 0.51 us    1.13 / 0.81 us
   ========  ================  ================  ================

   Times are from the edge. With the ideal source on ``vcn`` the array was
   within 39 nA at tt in 0.60 us.

   The dip itself is hardly smaller, because the drivers draw the charge within
   about 0.1 us, but it is gone within 0.8 us instead of 3.5 us. At ss_cold the
   array was within 39 nA by 0.8 us before as well. The slow part there was the
   last few tens of nA above the final current (within 10 nA only at 2.4 us),
   which took away most of the 39 nA of overdrive.

   The signoff benches (``signoff sim signoff/bugle.toml BENCH --samples 0``),
   before and after:

   =================================================  ==================  ==================
   Figure                                             Before              After
   =================================================  ==================  ==================
   ``resolve`` decision_us, case 4, ss_cold           3.445 us            2.751 us
   ``resolve`` decision_us, case 4, tt                3.082 us            2.349 us
   ``resolve`` decision_us, case 4, ff_hot            2.726 us            2.095 us
   ``resolve`` decision_us, cases 1 to 3              0.28 to 1.92 us     0.28 to 1.92 us
   ``resolve`` flip_us, every case and corner         0.33 to 1.98 us     0.33 to 1.98 us
   ``carry`` tt: low_edge_margin, delta_na            469.04 mV, 12.12    469.24 mV, 12.10
   ``carry`` tt, 105 C                                440.33 mV, 120.42   439.94 mV, 120.48
   ``carry`` ss_cold, 105 C                           359.67 mV, 119.21   360.45 mV, 119.12
   ``loop`` loop_phase_margin, worst                  77.04 deg           77.04 deg
   ``loop`` comparator_phase_margin, worst            53.89 deg           53.89 deg
   ``loop`` reference_phase_margin, worst             92.05 deg           92.15 deg
   ``loop`` vbn_line_impedance, worst                 50.71 Ohm           50.67 Ohm
   ``noise`` tt, 194.922 uA (code 249)                13.82 nA            13.82 nA
   ``convert`` tt, 10.547 uA: idd_ua, code            77.25 uA, 13        81.79 uA, 13
   ``convert`` ss_cold, 194.922 uA: replica, code     +1.354/-1.099 mV    +1.356/-1.091 mV,
                                                      249                 249
   =================================================  ==================  ==================

   ``decision_time_250k`` is met at every corner, with 2.75 us at ss_cold.
   The regulator adds 4.1 to 5.1 uA (tail and bleed, ss_cold to ff_hot). Its
   own devices give 0.18 nA of the 13.82 nA at code 249, which the noise bench
   counts under ``branches_and_others`` because its ``cascode_bias`` group names
   only the generator's devices. The ``loop`` runs cover 1 uA and 200 uA at
   every corner, and ``carry`` ran at tt (27 C and 105 C) and at ss_cold with
   105 C.

The regulator's pair had no drain voltage
-----------------------------------------

Symptom
   With standard PMOS diodes and pass device, the operating point of the
   ``resolve`` deck at tt settled with ``vcn`` at 0.50 V, ``vbn`` at 1.44 V and
   the generator's node at 1.56 V.

Cause
   The standard PMOS drops 1.1 to 1.3 V at these currents, so the diode put the
   pair's drain within 10 mV of its source and the pair sat in triode. With
   ``vcn`` low the reference's cascode crushed the reference unit, the
   reference loop raised ``vbn``, and the bleed on ``vbn`` outgrew what the
   starved pair could pass to ``MPP``. A wide lvt NMOS from ``vdd`` to ``vcn``
   with its gate on ``vcg`` did not release it.

Fix
   lvt PMOS for ``MLA``, ``MLB`` and ``MPP``, which leaves the pair 0.55 V of
   drain at ss_cold. The ``resolve`` deck, the signoff benches and a supply
   ramp then all settle at the intended point at every corner.

A mirror ratio lost to the device width
---------------------------------------

Symptom
   ``vcn`` sat 105 to 121 mV below ``vcg`` at tt.

Cause
   ``MPP`` was drawn as one 24 um device, first in one finger and then in
   twelve, against the 2 um diode, and the model gave a ratio near 8, not 12
   (4.93 uA against 0.598 uA with twelve fingers). A one-device test at 24/4 um
   in twelve fingers gave 9.9, and twelve separate 2/4 um units gave 12.0.
   Next, the bleed as one 5.6 um device against the 0.94 um tail ran off the
   intended six to one, and ``vcn`` sat 23 mV low.

Fix
   ``MPP`` is twelve units of ``MLA`` and ``MBL`` six units of ``MRT``. ``vcn``
   is now 2.4 mV below ``vcg`` at ss_cold, 0.2 mV at tt and 3.5 mV above at
   ff_hot.
