# BUGLE

BUGLE is an 8-bit direct current-to-digital converter for a SKY130 power-management chip. It digitises the sampled load current of an LDO, 0 to 200 uA (1:100 of a 20 mA load), with an LSB of 781.25 nA, untrimmed, at 10 kS/s from a 100 kHz clock, or at 25 kS/s from a 250 kHz clock. The input current goes straight into one summing node. A binary-weighted array of cascoded NMOS mirror branches, each switched at its cascode gate, sinks a trial current from the same node, and a Träff current comparator tells the SAR logic whether the input is above or below it. There is no sense resistor and no intermediate voltage.

The input arrives through the LDO's PMOS sense replica, whose drain must sit at the LDO output, 200 mV below the supply. An lvt PMOS cascode (MPC) driven by a folded-cascode OTA holds that drain at `vref` and passes the current on to `sum`. The comparator clamps `sum` inside the window where MPC above and the array cascodes below both stay saturated.

```
   vdd ── sense replica (LDO, bench) ──┐ rep
                                       │
   vref ──► isolation: OTA ──► MPC gate│
                                  MPC  │
                                       ▼ sum ──► comparator: lvt inverter, complementary
                                       │          followers back onto sum, second inverter ──► cmp ──► sar
   iref ──► bias: vbn buffer, vcn ──► dac: reference unit, bits 7..0, dummy,                           │
                                          gate-switched cascodes  ◄── b7..b0 ◄── trial[7:0] ◄──────────┘
                                                                          sar ──► code[7:0], valid
```

## Results

Every figure here comes from `signoff run` in the CI run named below, on the extracted array unless the column "From" says otherwise: `dac` is drawn in Magic, extracted with its wiring capacitance, and that netlist replaces the schematic in every bench of `signoff/bugle.toml`. The other leaves are xschem netlists with junction areas and estimated wire loads, and the wiring between blocks is estimated in `spice/wiring.spice`. The linearity rows come from the model (below), built from block runs of the same extracted array, and the logic rows from the RTL in Icarus and from the routed netlist of the OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 105 C, low R and C). The datasheet's results table (`doc/datasheet.rst`) gives every row, the project's own rows too, with its margin.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| code_typical | 0 codes | 0 (codes 13, 64, 128, 192, 249) | tt, all five inputs | extracted |
| code_corners | within 1 code | 0 | every corner | extracted |
| replica_max | within 5 mV | 2.72 mV | ss_cold, 10.547 uA | extracted |
| replica_min | within 5 mV | -2.78 mV | ss_cold, 50.391 uA | extracted |
| supply_current | at most 100 uA | 81.8 uA | tt, 10.547 uA | extracted |
| msb_carry | 3 sigma within 390 nA | -198.6 nA (30 samples) | tt, -20 C | extracted |
| loop_phase_margin | at least 55 deg | 77.0 deg | ff_hot, 1 uA | extracted |
| comparator_phase_margin | at least 45 deg | 53.9 deg (loop broken at the inverter's input) | ff_hot, 1 uA | extracted |
| dnl_max, dnl_min | within 0.7 LSB | +0.207 LSB, -0.210 LSB (20 samples a corner) | ff_hot sample 17, ss_cold sample 14 | model |
| inl_max, inl_min | within 1 LSB | +0.215 LSB, -0.154 LSB | ff_hot sample 11, ss_cold sample 11 | model |
| missing_codes | 0 | 0 | every corner and sample | model |
| model_agreement | within 156 nA | -0.001 nA | every corner | model against extracted array, DAC currents at a forced `sum` |
| transition_agreement (own) | 0 codes | 0 (36 conversions at T(k) -+ 78 nA, codes 13, 64, 127, 128, 192, 249) | every corner | model against the extracted converter |
| node_noise (own) | at most 13 nA | 15.55 nA, missed and pending (6.96 to 8.51 nA at code 128) | ff_hot, code 249 | extracted, estimate from .noise |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | RTL |
| logic_setup_slack | at least 0 | 97.19 ns | slow corner (fast 98.90 ns), 5 % derate | routed netlist |
| logic_hold_slack | at least 0 | 0.099 ns | fast corner (slow 0.237 ns), 5 % derate | routed netlist |
| logic_route | 0 | 0 violations | | routed netlist |
| clock_250k (stretch) | within 1 code | 0 (the five mid-code inputs) | every corner | extracted |
| decision_time_250k (own) | at most 3 us | 2.75 us (2.35 at tt, 2.10 at ff_hot) | ss_cold, code 128 to 127 | extracted |
| code_250k_edges (own) | 0 codes | 0 (18 held inputs at T(k) -+ 78 nA, codes 32, 192, 255, each at 250 kHz then 100 kHz) | every corner | extracted, inputs placed by the model |
| comparator_dead_zone (own) | at least 100 mV | 124.7 mV | ff_hot | comparator schematic |
| vbn_line_impedance (own) | at most 60 Ohm | 50.7 Ohm (peak 106.7 Ohm, at most 150) | ff_hot, 1 uA | extracted |
| dnl_stretch_max, dnl_stretch_min (stretch) | within 0.5 LSB | +0.207 LSB, -0.210 LSB | | model |

`model_agreement` compares DAC currents: the array with every bit of a code set, `sum` forced to the balance voltage, against the model's sum of single-branch currents, which agree by construction unless the branch table or the array's wiring is wrong. `transition_agreement` compares the model with the converter: the whole converter converts 0.1 LSB either side of the model's T(k) and must land on k - 1 and then k (section "The model" below).

The run: `.ci/run` on a clean clone of commit 12aed36, with an empty HOME and CI=true, 3513 s on 8 cores. `signoff/bugle.toml` ended SIGNOFF OPEN, its one miss `node_noise` at code 249, which `signoff/pending` lists (42 of 43 spec items passed), and `signoff/dac.toml` SIGNOFF PASS (zero DRC errors, LVS match, `msb_carry` met). All five planted faults were caught: `compensation_on_rep` (loop_phase_margin), `bit1_track_on_bit3` (model_agreement), `code_before_clock9` (logic_bench, 129 failures at each clock) and `tail_on_sum` (missing_codes) in `bugle.toml`, and `bit0_stack_width` (LVS) in `dac.toml`. Of the 3513 s, the spec rows of `bugle.toml` took 993 s and its faults 2454 s, most of it the 60 `linearity` runs of `tail_on_sum`. After that commit only documents, the datasheet's table generators and `rtl/transitions_tt.txt` (written again by `make transitions` from the model of that commit; its transitions moved by 0.1 to 20.8 nA, and `rtl/logic.sh` gave 0 failures with it) changed. `.ci/run` on a clean clone of the commit with those documents and that file, c48419b, exited 0 after 3289 s with the same verdicts, the same single miss and all five faults caught.

The SAR logic runs as a Verilator model inside ngspice and draws nothing there, so the supply current above is the analog part alone. The routed logic has 1438 um2 of cells and 0.378 uW of power at the slow corner and the 250 kHz clock, from the flow's reports at the flow's default switching activity.

`signoff/pending` lists every row, part and fault that is not met or not built, with its best figure and the reason. Only SIGNOFF PASS is signed off.

### The 250 kHz clock

At 250 kHz a bit lasts 4 us, and the logic leaves 3 us of it for the decision. The `resolve` bench steps the trial code with the input 39 nA from the trial current and times `cmp`: array settling and the comparator's flip, one after the other. It took 4.96 us at ss_cold before the 250 kHz work, of which about 2.9 us was settling (`doc/design_notes.rst`). Four changes bring it within 3 us at every corner, and every one also serves the 100 kHz clock:

- `vbn` comes from a flipped voltage follower in `bias`, about 47 Ohm at 1 MHz (row `vbn_line_impedance`), so the gate charge that an MSB gives up as its lower elements enter saturation (about 3 pC) no longer moves the line, and the reference loop, which shares it, has nothing to answer.
- Bits 2, 1 and 0 are steered: while such a bit is off a second cascode of the same size takes its stack's current to `vdd`, so the stack's inner nodes never discharge and need no refill at the next turn-on (at most 5.5 uA while they are off).
- `vcn` is held by a regulator from the generator's own node, which sources the charge of the cascode gates that turn on together and recovers within 1 us.
- The comparator's follower gates are split by a diode-connected lvt PMOS in the first inverter's branch, which narrows the followers' dead zone most at ss_cold and keeps at least 100 mV of it at ff_hot (row `comparator_dead_zone`).

The rows: `decision_time_250k` holds `resolve`'s `decision_us` within 3 us at every corner, and `code_250k_edges` converts one held input at 250 kHz and then at 100 kHz, 78 nA (0.1 LSB) below and above the model's T(32), T(192) and T(255) of the corner, and holds the two codes equal. The logic's bench runs every conversion at both clocks with the comparator answering after the ss_cold decision time, and the flow constrains the 4 us clock. `clock_250k` converts the five mid-code inputs at 250 kHz as before. In the CI run named above the longest decision was 2.75 us at ss_cold, 2.35 us at tt and 2.10 us at ff_hot, each from code 128 to 127, and all 18 held inputs of `code_250k_edges` gave the same code at both clocks (k - 1 below and k above each transition). The comparator alone flips on 39 nA in at most 1.98, 1.60 and 1.22 us (`comparator_resolution`), and `supply_current` rose from 74.3 to 81.8 uA at tt and 10.547 uA: about 4 uA for the `vcn` regulator, and the steered stacks' current while bits 2 to 0 are off, while the `vbn` buffer draws about what the old follower did.

### Where rep is held

With little or no input the replica-drain OTA reaches the end of its output range and `rep` falls below `vref`. The lowest input at which `rep` stays within 5 mV of `vref` through two conversions, from runs of the convert deck on the extracted array at commit 12aed36 (`make plots`, table `doc/rep_hold.rst` in the datasheet):

| Corner | Held at | Not held at |
|---|---|---|
| tt | 5 nA (rep -2.40 mV) | 0 (rep -49.3 mV) |
| ss_cold | 5 nA (rep -4.38 mV) | 0 (rep -34.0 mV) |
| ff_hot | 30 nA (rep -3.57 mV) | 20 nA (rep -5.39 mV) |

Inputs tried at every corner: 0, 5, 10, 20, 30, 40, 50, 100 and 200 nA; every input above the one given was held too, and every run gave code 0. All three are far below the middle of code 0 (391 nA). Below them `rep` is free to fall, which the specification allows; the `recovery` bench (rows `recovery_corners` and `recovery_typical`) converts 50.391 uA right after 96 us with no input.

### The drawn array

`layout/dac.tcl` draws `dac` in Magic (`make layout`, `build/layout/dac.gds`); `signoff/dac.toml` checks it alone: DRC, LVS against the schematic, extraction, and `msb_carry` on the extracted array. In the CI run named above it gave zero DRC errors, an LVS match and `msb_carry` at -198.6 nA on the extracted array, and reported, without binding them to any row, `dac.area_um2` 56485 (257.1 by 219.7 um; 52596 before the steering columns of bits 2 to 0 widened the driver row) and `dac.wiring_fF` 2708 (2547 before them).

The array's sources return to `vss` through a metal-4 mesh, a 3 um line over every tap strip, joined by 5 um verticals at both edges, each with a `vss` pin. A millivolt between the reference's sources and a branch's is about 0.8 uA at full scale, one LSB, and C-only extraction shows no such drop. So `make rc-check`, outside CI, runs the carry's two operating points (the MSB alone, then the rest with the dummy, `sum` at the balance voltage) and the array's current at full scale on the C-only and on the resistance-extracted array (`rc/dac_rc.toml`), and then computes the return's resistor network from the drawn geometry (`rc/network.py`). Computed, the mesh leaves at most 0.030 mV between the reference's sources and any string's at full scale, a carry shift of -1.2 nA and a full-scale shift of +8.4 nA, against 1.18 mV, -49.5 nA and +282.4 nA before it. The resistance extraction itself moves the carry by -57.8 nA at -20 C and -41.6 nA at 105 C after the mesh, because it gives the elements' own contacts 180 to 220 Ohm in some device cells and 11 Ohm in others (`doc/design_notes.rst`), so the computed network stands in and the extraction's figure is listed in `signoff/pending`. These figures are from the array before its steering columns; `make rc-check` has not been run since.

![dac layout](doc/dac_layout.png)

### Error budget

Half an LSB (390 nA) is split at the MSB carry. `make budget` (`budget/error_budget.py --noise-from-signoff`) computes each entry from the kit's model files, short ngspice runs on the `dac` schematic and the `noise` bench, whose worst case over corners and codes it carries. Its last run, on the tree of commit 12aed36, gave:

| Entry | Figure | Share |
|---|---|---|
| Branch mismatch, 3 sigma at -20 C | 149.6 nA | 273 nA |
| Vds error and off-branch leakage at ff_hot | 2.0 nA | 39 nA |
| Comparator resolution | 39 nA, held by `comparator_resolution` | 39 nA |
| Node noise, 3 sigma | 46.6 nA, over its share (15.55 nA rms at ff_hot and code 249, estimate from `noise` on the extracted array) | 39 nA |
| Total | 237.2 nA | 390 nA |

The noise entry is over its share, so `make budget` exits 1, while the total stays within half an LSB.

The kit's threshold-mismatch coefficient for `nfet_01v8` is 3.356 mV um (3.284 mV um at 15 x 11 um), and gm/Id of an element at 12.5 uA is 7.9 per volt at -20 C. The least element area that meets the mismatch share is 49.5 um2, against the 165 um2 used. The Vds entry comes from the MSB's output resistance and the off-branch leakage at ff_hot; it does not hold the temperature-dependent part of the carry that the crossings showed (-66 nA at -20 C, +121 nA at 105 C without mismatch), which the rows `msb_carry` and `msb_carry_hot` judge with mismatch instead.

### Node noise at full scale

The reference unit's noise moves `vbn` and with it every branch that is on, so the input-referred noise at `sum` grows with the trial current. The `noise` bench therefore runs at the last decision of two inputs, code 128 (100.391 uA) and code 249 (194.922 uA), read at `x`, from 100 Hz to 1/(2 t_flip) of its corner (313, 253 and 412 kHz at tt, ss_cold and ff_hot, from the flips of the comparator with its level shift), with the sweep ending on the band edge, and prints each source's share. These are estimates from `.noise`, since ngspice's devices are silent in transient. From the CI run named above, in nA rms:

| Corner | Code 128 | Code 249 | `vbn` buffer at 249 | Cascode bias and regulator at 249 | Bench replica at 249 |
|---|---|---|---|---|---|
| tt | 7.56 | 13.82 | 2.87 | 2.74 | 4.18 |
| ss_cold | 6.96 | 12.72 | 2.13 | 2.15 | 3.93 |
| ff_hot | 8.51 | 15.55 | 4.15 | 3.62 | 4.65 |

`node_noise` (at most 13 nA) is missed at code 249 at tt and ff_hot, and stands in `signoff/pending` with its best figure. Before the 250 kHz change it was 13.57 and 14.96 nA there; the wider band of the faster flip and the sweep that now reaches the band edge each add a part. The bench splits off the reference unit's share by holding the reference drain, which with the flipped follower on `vbn` no longer isolates it (it reads 0.25 to 7.7 nA), so the rest is printed as one share (`branches_and_others_na`, 11.2 to 11.7 nA at code 249). The same reference loop that passes the reference unit's noise to `vbn` restores `vbn` after each branch turns on, so the attempts that slowed it in the bias cell met the noise only by slowing the decision. The fix at the cause is a quieter reference unit: an estimate with two units at 25 uA gives 11.77 nA at ff_hot, and needs the array's centre redrawn and a 1:2 mirror of the reference current in the bias cell (`doc/design_notes.rst`).

### The model

`model/` computes the converter's transfer from block runs of one corner and one mismatch sample. `python3 -m model.linearity` is the command of the `linearity` bench. It writes one netlist of bias, `dac` (extracted), isolation cell and comparator through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs it three times in ngspice (four where a threshold needs the wide search below), so every run draws the same mismatch. Each run checks that it finds the first run's balance voltage again.

1. The balance voltage of `sum` (every branch off, no input), the upper clamp (1 LSB of input over an empty array) and the lower clamp (code 128, no input).
2. With `sum` held at the balance voltage and at each clamp, the array's current with every branch off (`i_off`), with each bit alone and with the dummy alone. The weights `w[b]` are read at the balance voltage and the slopes `s[b]` between the clamps.
3. The thresholds, in the state the converter decides in (below), and the node noise from two `.noise` runs.

The last decision for code k is on its lowest set bit j. The trial before it was k - 2^j when bit j + 1 was kept, which leaves `sum` at the upper clamp, or k + 2^j when it was cleared (lower clamp). For code 128 it is code 0, since clock 0 turns every branch off. The model measures three of these decisions as theta(clamp, j):

| Threshold | Previous trial | Trial | Serves |
|---|---|---|---|
| theta(up, 7) | 0 | 128 | code 128 |
| theta(up, 0) | 130 | 131 | every code whose last decision is on bits 0 to 6 from the upper clamp |
| theta(down, 0) | 130 | 129 | every code whose last decision is on bits 0 to 6 from the lower clamp |

In each, the enables step from the previous trial to the trial with the input near the trial's own current at the balance voltage, and `cmp` is read one 100 kHz bit later. Five bisection steps over +-200 nA find the input at which the decision turns, to 12.5 nA. A search that sees only one verdict (an offset of more than a quarter LSB) runs once more, in a fourth run of the same draw, over +-6.4 uA with ten steps, and stops the run if it again sees one verdict. Bits 1 to 6 take bit 0's threshold of their clamp. Searched one by one at each corner without mismatch, to 3.1 nA, their own thresholds lay within 9.4 nA of it, and bit 0's own thresholds at codes 13, 127, 249 and 255 within 12.5 nA. A search for every bit and clamp would more than double the bench's time.

The trial current of code k is I(k) = i_off + sum of (w[b] + s[b] dv) over its set bits, and the transition into code k is T(k) = I(k) + theta(clamp, j), with the decision voltage dv of the same case.

The reference unit's noise moves `vbn`, and with it every branch that is on, so the noise at `sum` grows with the trial current. The two `.noise` runs are read at `x`, as in the `noise` bench, at the last decisions of codes 128 and 249 (the trial code with 390 nA in excess). The model fits noise^2 = a + b I^2 through them, with I the trial current, so it needs no device name of the extracted array. Each T(k) takes a draw of the noise at I(k) with a fixed seed, and the 3 sigma at code 255 is printed beside the result as an estimate. The band runs from 100 Hz to 1/(2 t_flip), with t_flip the longest flip of `comparator_resolution` at the corner, as in the `noise` bench:

| Corner | t_flip | Band edge |
|---|---|---|
| tt | 1.597 us | 313 kHz |
| ss_cold | 1.978 us | 253 kHz |
| ff_hot | 1.215 us | 412 kHz |

The flip times are a table in `model/blocks.py`, from `signoff sim` of the `resolve` bench at each corner on the tree of commit ab7dd7a (the comparator's level shift), and the model takes the band edge from them; the CI run named above gave flips within 0.005 us of them. Both the model and the `noise` bench start their decade sweep just below 100 Hz, so that the band edge is one of its points (a sweep from 100 Hz at 20 points a decade stopped up to 12 % short of it before).

At tt without mismatch the two runs gave 6.97 nA rms at code 128 and 13.10 nA at code 249, which splits into 2.08 nA that stays and 0.066 nA per uA of trial current (the model's `linearity` run of `make transitions` on the tree of commit 12aed36).

`model/transfer.py` then gives DNL over codes 1 to 254, end-point INL through T(1) and T(255), missing codes (code 0 when T(1) is not above zero, code 255 when T(255) is not below 200 uA), the gain error and the offset. `tests/test_transfer.py` checks these measures, the last decision of each code and the thresholds it takes on transfers with known answers.

Two benches hold the model against the circuit. `python3 -m model.agree` (`agree`, row `model_agreement`) compares DAC currents at a forced `sum`. It runs the same netlist with every bit of codes 13, 64, 127, 128, 192 and 249 set together, `sum` held at the balance voltage, and prints the model's I(k) from the single-branch runs less the array's current. There the branches couple only through gate lines with no DC load, so the two agree by construction (0.001 nA) unless the array's wiring or the branch table is wrong. `python3 -m model.transition` (`transition`, row `transition_agreement`) compares the model with the converter. At each corner without mismatch it builds the model from the block runs, then runs the whole converter of `benches/conversion.spice` (`bugle_core`, the extracted array and the SAR logic through d_cosim) once for each of the six codes. Each run converts T(k) minus 78 nA and then T(k) plus 78 nA (0.1 LSB), with T(k) taken without the noise draw and the input stepped between the two conversions as in the `recovery` deck, and must give k - 1 and then k. `code_error` is the number of the two conversions that missed (0, 1 or 2). The six runs of a corner go side by side, one ngspice thread each (`TRANSITION_JOBS`, default 6, lowers the count).

The branch table (strings, series depth, element size) lives in `model/branches.py`, which both the model and the error budget read, and is checked against the `dac` netlist.

### The SAR logic

`rtl/sar_tb.sv` is a self-checking testbench in Icarus (`rtl/logic.sh`). It runs its whole sequence twice, first with a 10 us clock (100 kHz) and then, after a fresh power-on reset, with a 4 us clock (250 kHz). Its comparator model sets `cmp` a fixed delay after each change of trial or input when the input is above T(trial), with the transitions that the model gives at tt without mismatch (`rtl/transitions_tt.txt`, written by `make transitions`). The delay (`CMP_DELAY_NS`, 2760 ns at both clocks) is the `resolve` bench's decision time at ss_cold, its slowest corner, rounded up. Each part converts the middle of every code from 0 to 255, then 200, 210 and 250 uA (code 255), then asserts reset in mid-conversion and checks the conversions after it, and prints its clock, its delay and its own counts; `failures` counts both parts. With the delay at 4960 ns, the ss_cold decision before the 250 kHz change, the 250 kHz part fails 257 of its 261 conversions, since the logic then samples the decision of the trial before; `tests/test_logic.py` holds the 250 kHz part to pass at 3900 ns and to fail at 4100 and 4960 ns. After every clock edge it checks `trial` against the register that its comparator model expects, as well as `valid` and `code`. `rtl/sar_reset_tb.sv` (`rtl/reset.sh`) holds the clock low through the power-on reset, so that no register is set by clocking, and counts every bit of the outputs and the step counter that is x or z just after release and at every rising edge after it. With any one of the four resets (step, trial, code, valid) deleted it counts unknown bits already at release; `tests/test_logic.py` tries each deletion on a copy.

`flow/constraint.sdc` constrains the 4 us clock of 250 kHz, which covers 100 kHz: the analog side takes 3 us of the bit for the decision (`cmp` input delay 3000 ns), the gate-switch drivers must see `trial` within 100 ns of the clock, and the chip samples `code` and `valid` within 0.2 of a period. The worst setup path is `trial` to its output, whose 100 ns budget does not scale with the period, so the slacks are those of the 10 us clock. `flow/run.sh` takes `sar` through Yosys and the stock OpenROAD flow for sky130hd with CORNERS = slow fast (`ss_n40C_1v60`, the slower of the two `ss` libraries at 1.60 V, and `ff_n40C_1v95`), a 5 % derate and a hold margin of 0.1 ns. It then times the routed logic in OpenSTA with each corner loaded alone (`flow/sta.tcl`), and reads the route's violations, the cell area and the power from the flow's reports. `logic_setup_slack` and `logic_hold_slack` each take the worse of the two corners.

## Blocks

| Cell | Form | Contents |
|---|---|---|
| `dac` | xschem, `xschem/dac.sch`; drawn by `layout/dac.tcl` | Reference unit (two strings of two 15 x 11 um elements), bits 7 to 4 as 8, 4, 2 and 1 such units, bits 3 to 0 as series stacks of 2, 4, 8 and 16 elements, a 16-element dummy stack, one cascode per branch sized to its current, a second cascode of the same size on each of bits 2, 1 and 0 that takes the stack's current to `vdd` while the bit is off, starved gate-switch drivers, edge dummies, a metal-4 `vss` mesh with pins at both edges |
| `bias` | xschem, `xschem/bias.sch` | Wide-swing cascode generator on an internal node, a regulator that holds `vcn` at it and sources the turn-on charge of the cascode gates, a flipped voltage follower that drives the gate line `vbn` from the reference drain, MIM decoupling, the OTA bias current, estimated wire loads on its longer nets |
| `isolation` | xschem, `xschem/isolation.sch` | Folded-cascode OTA with an NMOS input pair, MPC (`pfet_01v8_lvt`, 800 / 2 um), 5.4 pF of MIM compensation, estimated wire loads on its longer nets |
| `comparator` | xschem, `xschem/comparator.sch` | lvt inverter with a Miller capacitor, an lvt PMOS diode in the inverter's branch that shifts the PMOS follower's gate below the NMOS follower's, lvt NMOS and PMOS followers onto `sum`, second inverter (lvt PMOS, regular NMOS), estimated wire loads on `x`, `xlow` and `sum` and on the diode's well |
| `bugle_wiring` | SPICE, `spice/wiring.spice` | Estimated loads of the wiring between blocks, which is not drawn: 47 fF on `sum` (MPC's drain bus to the array, 200 um, and on to the comparator, 300 um) and 28 fF on each of `vbn` and `vcn` (300 um from the bias cell), metal 2 at 1 um width |
| `bugle_core` | SPICE, `spice/bugle_core.spice` | The four leaves and the wiring cell wired together |
| `sar` | SystemVerilog, `rtl/sar.sv` | SAR register, code register and `valid`, with a one-vector wrapper `rtl/sar_cosim.sv` for ngspice's d_cosim through Verilator |

### Ports of `bugle_core`

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.7 to 1.9 V |
| `iref` | input | 12.5 uA reference current into the reference drain, which sits 0.19 V below `vdd` at ss_cold, 0.36 V at tt and 0.54 V at ff_hot (extracted array, copies of the `convert` deck on c524c51). The LSB is `iref`/16, untrimmed. |
| `vref` | input | Replica-drain reference, `vdd` minus 200 mV |
| `rep` | input | Replica drain; the input current flows in here |
| `b7` to `b0` | input | Branch enables from the SAR logic, at `vdd` levels |
| `bd` | input | Dummy enable, low in operation, high only in the carry bench |
| `cmp` | output | High when the input is above the trial current |

The SAR logic runs one conversion every 10 clocks. Clock 0 clears the trial register, clocks 1 to 8 set each bit and keep or clear it on the next edge, and clock 9 loads `code` with `{trial[7:1], cmp}` and pulses `valid` for one clock.

## Use

Two commands do everything on a fresh machine, from the project root:

```
make signoff      # netlists the leaves, draws the array, builds the SAR library, runs signoff run on signoff/dac.toml and signoff/bugle.toml
make test         # builds the same, then runs the unit tests (error budget, branch table, the model's measures, SAR logic)
```

`.ci/run` installs the Python packages in `requirements.txt` (and `make` and `patch` from Debian's packages where they are missing), checks for the tools below, builds, runs `make test`, and runs `signoff run` whole on every configuration in `signoff/`. It fails on SIGNOFF FAIL from either.

Tools the project needs, which come with the machine image: the `signoff` sign-off command, ngspice 45 with XSPICE and d_cosim, xschem, Verilator (through ngspice's `vlnggen`), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Magic, Netgen and KLayout (its Python module under `$PYTHON_EXE`), GNU make and patch, Python 3 with numpy, pytest and matplotlib, and the SKY130 kit (`sky130A`) under `$PDK_ROOT`. `signoff` is the project's sign-off and the last line of its run is the verdict: only SIGNOFF PASS is signed off.

Other targets, not part of CI:

- `make layout` draws the array into `build/layout/dac.gds`; `make layout-png` renders `doc/dac_layout.png` from it with KLayout.
- `make transitions` runs the model at tt without mismatch and writes `rtl/transitions_tt.txt` for the SAR logic's testbench.
- `make plots` makes the datasheet's plots and tables (see `doc/doc.mk`).
- `make -j 3 crossings` runs the crossings of the specification's ranges that CI does not run, and `make crossings-table` writes their results table, `doc/crossings_results.rst`.
- `make budget` runs the error budget. It exits 1 while an entry is over its share, as the node noise is now.
- `make rc-check` runs the resistance check of the array's `vss` return (about 8 minutes with `RC_BENCHES="rc bits"`, which adds each branch alone).
- `make isolation-characterization` runs the isolation cell's own characterization deck (`tests/cases/isolation_loop.sp`, tt only).

## Documents

`doc/design_review.rst` keeps the findings of the design reviews with the run that covers each. `doc/design_notes.rst` keeps each design failure met on the way, with its symptom, cause and fix. `doc/crossings.rst` gives the crossings of the specification's ranges that CI does not run, with their results, and the spread of codes over the mismatch samples.
