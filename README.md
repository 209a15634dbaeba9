# BUGLE

BUGLE is an 8-bit direct current-to-digital converter for a SKY130 power-management chip. It digitises the sampled load current of an LDO, 0 to 200 uA (1:100 of a 20 mA load), with an LSB of 781.25 nA, untrimmed, at 10 kS/s from a 100 kHz clock. The input current goes straight into one summing node. A binary-weighted array of cascoded NMOS mirror branches, each switched at its cascode gate, sinks a trial current from the same node, and a Träff current comparator tells the SAR logic whether the input is above or below it. There is no sense resistor and no intermediate voltage.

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

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, no layout yet), simulated by `signoff run signoff/bugle.toml` in the CI run of this tree (7 minutes on 8 cores, SIGNOFF OPEN with the pending rows below). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, high R and C) and ff_hot (ff, 1.9 V, 105 C, low R and C). Rows marked "own" are the project's own, from the design review and the error budget.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| code_typical | 0 codes | 0 (codes 13, 64, 128, 192, 249) | tt, all five inputs | met |
| code_corners | within 1 code | 0 | every corner | met |
| replica_max | within 5 mV | 2.7 mV | ss_cold, 50.391 uA | met |
| replica_min | within 5 mV | -3.1 mV | ss_cold, 50.391 uA | met |
| supply_current | at most 100 uA | 74.4 uA | tt, 10.547 uA | met |
| msb_carry | 3 sigma within 390 nA | -229 nA (mean -69 nA, sigma 59 nA, 30 samples) | tt, -20 C | met |
| loop_phase_margin | at least 55 deg | 78.6 deg | ff_hot, 1 uA | met |
| comparator_phase_margin | at least 45 deg | 46.0 deg | ss_cold, 100 uA | met |
| clock_250k (stretch) | within 1 code | 0 | every corner | met |
| comparator_resolution (own) | at most 3 us | 2.5 us | ss_cold | met |
| decision_time (own) | at most 7.5 us | 4.9 us | ss_cold | met |
| reference_phase_margin (own) | at least 55 deg | 71.8 deg | ss_cold | met |
| low_edge_margin (own) | at least 100 mV | 407 mV | ss_cold | met |
| low_edge_margin_slow_hot, code_slow_hot (own) | 100 mV, 1 code | 359 mV, 0 | ss, 1.7 V, 105 C | met |
| node_noise (own) | at most 13 nA rms | 23.6 nA rms (estimate from .noise) | ff_hot | missed, pending |
| dnl, inl, missing_codes, model_agreement, logic rows | | not built yet | | pending |

The SAR logic runs as a Verilator model inside ngspice and draws nothing there, so the supply current above is the analog part alone. The logic's own power will come from the flow's report once the logic goes through the standard-cell flow.

`signoff/pending` lists every row, part and fault that is not met or not built yet, with its best figure and the reason. Only SIGNOFF PASS is signed off; while rows stand in the pending list the run ends in SIGNOFF OPEN.

### Error budget

Half an LSB (390 nA) is split at the MSB carry. `budget/error_budget.py --noise-from-signoff` computes each entry from the kit's model files, short ngspice runs and the `noise` bench. Its last run on this tree gave:

| Entry | Figure | Share |
|---|---|---|
| Branch mismatch, 3 sigma at -20 C | 149.6 nA | 273 nA |
| Vds error and off-branch leakage at ff_hot | 2.0 nA | 39 nA |
| Comparator resolution | 39 nA, held by `comparator_resolution` | 39 nA |
| Node noise, 3 sigma | 70.9 nA (estimate) | 39 nA |
| Total | 261.4 nA | 390 nA |

The kit's threshold-mismatch coefficient for `nfet_01v8` is 3.356 mV um (3.284 mV um at 15 x 11 um), and gm/Id of an element at 12.5 uA is 7.9 per volt at -20 C. The least element area that meets the mismatch share is 49.5 um2, against the 165 um2 used. The node-noise entry is over its share, which the pending list records.

## Blocks

| Cell | Form | Contents |
|---|---|---|
| `dac` | xschem, `xschem/dac.sch` | Reference unit (two strings of two 15 x 11 um elements), bits 7 to 4 as 8, 4, 2 and 1 such units, bits 3 to 0 as series stacks of 2, 4, 8 and 16 elements, a 16-element dummy stack, one cascode per branch sized to its current, starved gate-switch drivers, edge dummies |
| `bias` | xschem, `xschem/bias.sch` | Wide-swing cascode bias `vcn`, an lvt follower that buffers the gate line `vbn` from the reference drain, MIM decoupling, the OTA bias current |
| `isolation` | xschem, `xschem/isolation.sch` | Folded-cascode OTA with an NMOS input pair, MPC (`pfet_01v8_lvt`, 800 / 2 um), 5.4 pF of MIM compensation |
| `comparator` | xschem, `xschem/comparator.sch` | lvt inverter with a Miller capacitor, lvt NMOS and PMOS followers onto `sum`, second lvt inverter |
| `bugle_core` | SPICE, `spice/bugle_core.spice` | The four leaves wired together |
| `sar` | SystemVerilog, `rtl/sar.sv` | SAR register, code register and `valid`, with a one-vector wrapper `rtl/sar_cosim.sv` for ngspice's d_cosim through Verilator |

### Ports of `bugle_core`

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.7 to 1.9 V |
| `iref` | input | 12.5 uA reference current, into the reference drain |
| `vref` | input | Replica-drain reference, `vdd` minus 200 mV |
| `rep` | input | Replica drain; the input current flows in here |
| `b7` to `b0` | input | Branch enables from the SAR logic, at `vdd` levels |
| `bd` | input | Dummy enable, low in operation, high only in the carry bench |
| `cmp` | output | High when the input is above the trial current |

The SAR logic runs one conversion every 10 clocks. Clock 0 clears the trial register, clocks 1 to 8 set each bit and keep or clear it on the next edge, and clock 9 loads `code` with `{trial[7:1], cmp}` and pulses `valid` for one clock.

## Use

Two commands do everything on a fresh machine, from the project root:

```
make signoff      # netlists the leaves, builds the SAR library, runs signoff run signoff/bugle.toml
make test         # builds the same, then runs the unit tests (error budget, SAR logic with an ideal comparator)
```

`.ci/run` installs the Python packages in `requirements.txt`, checks for the tools below, and runs both.

Tools the project needs, which come with the machine image: the `signoff` sign-off command, ngspice 45 with XSPICE and d_cosim, xschem, Verilator (through ngspice's `vlnggen`), GNU make, Python 3 with numpy and pytest, and the SKY130 kit (`sky130A`) under `$PDK_ROOT`. `signoff` is the project's sign-off and the last line of its run is the verdict.

`make isolation-characterization` runs the isolation cell's own characterization deck (`tests/cases/isolation_loop.sp`, tt only) and is not part of CI.

## Documents

`doc/design_review.rst` keeps the findings of the design review with the run that covers each. `doc/design_notes.rst` keeps each design failure met on the way.
