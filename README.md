# ravel_mintree

ravel_mintree is an eight-input current-mode loser-take-all macro in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Every 250 ns it reports the 3-bit address of the smallest of eight input currents between 1 and 5 uA. Each input is copied by a wide-swing cascoded PMOS mirror onto a 150 fF MIM ramp, so the smallest current gives the latest ramp crossing. Two inverters turn each crossing into a flag, and a three-layer tree of time comparators passes the later flag of each pair upward through an AND gate while a flip-flop arbiter records which flag came last. No analog signal is copied between layers. A SystemVerilog sequencer frames the conversions and hands the address to the host.

## 1. Block diagram

```
            VBPC, VBN
 IBIAS ──► lta_bias ──────┐
                          ▼
 IIN[k] ─────────────► itc_mirror ─────────► RAMP[k] ──► itc_detector ──► FLAG[k]   (k = 0..7)
                                               │
                                         itc_integrator ◄── RST
                                         (MIM, NMOS reset)

 FLAG[7:0] ──► lta_tree (4 + 2 + 1 time comparators, decision latch, encoder, drivers)
                 │     ▲  RAMP_RESET, CLEAR
                 ▼     │
 DONE, VALID, ADDR_Q[2:0] ──► lta_sequencer (64 MHz) ──► address, ready, timeout, frame
```

The blocks are one file each.

| block | file | kind |
|---|---|---|
| mirror with follower gate drive and slew assist | circuit/itc_mirror.spice | transistors |
| ramp capacitor and reset switch | circuit/itc_integrator.spice | transistors |
| threshold detector | circuit/itc_detector.spice | transistors |
| time-comparator tree, latch, encoder, drivers | circuit/lta_tree.spice | transistors |
| cascode and sink bias | circuit/lta_bias.spice | transistors |
| channel, array and analog top | circuit/itc_channel.spice, itc_array.spice, mintree.spice | levels |
| sequencer | rtl/lta_sequencer.sv | SystemVerilog |

## 2. Results

The figures below come from `signoff run` in the clean-clone CI runs of this release (the last on commit 0cadf60, 33.9 minutes on 8 cores against an aim of 30, pending as ci_time). In the macro's benches the converter array is its capacitance-only extraction from layout/itc_array.py, with the bias generator and the tree as schematics and the sequencer in d_cosim (column "netlist"). Benches that hold a single mirror or build the array from channel instances stay on the schematic. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low).

| figure | bench | netlist | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| correct frames, 3% ladders from 1.00 / 4.00 uA | proof | extracted array | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| last flag from the smallest input, 1.00 / 4.00 uA | array_proof | extracted array | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| latch delay, worst frame, 1.00 / 4.00 uA | proof | extracted array | 1.53 / 1.58 ns | 2.69 / 2.52 ns | 1.12 / 1.08 ns | 6 ns | met |
| supply current, 1.00 / 4.00 uA | proof | extracted array | 60.4 / 74.4 uA | | | 80 uA at tt | met |
| supply current, 4.00 uA ladder (supply_budget) | proof | extracted array | 74.4 uA | | | 60 uA at tt | missed, pending |
| supply current, pair frames (supply_top) | pair | extracted array | 77.1 uA | | | 65 uA at tt | missed, pending |
| sequencer supply current | sequencer_flow | routed netlist | 28.4 uA | | | 15 uA | missed, pending |
| macro total, analog at 4.00 uA plus sequencer (goal) | proof, sequencer_flow | | 102.8 uA | | | 80 uA | missed, pending |
| correct frames, 2% pair at 5 uA | pair | extracted array | 4 | 4 | 4 | 4 (tt binding, corners stretch) | met |
| offset sigma at 1 / 5 uA, 30 samples | offset | schematic | 1.10 / 0.60% | | | 1.5% (stretch 0.8%) | met, stretch missed at 1 uA |
| offset sigma at 1 uA, other six at 5 uA, 30 samples | offset_spread | schematic | 1.13% | | | 1.5% | met |
| history error, worst point (5.0 uA after 1.0 uA) | history | extracted array | 30.5% | 39.5% | 24.5% | 1% | missed, pending |
| history error, 1.03 uA final | history | extracted array | 1.6% | 6.0% | 10.5% | 1% | missed, pending |
| model conversion delay against the array, 1 / 5 uA | model | model, extracted array | 0.24 / 2.23% | 0.48 / 1.81% | 1.34 / 1.26% | 3% | met |
| phase margin at 1 / 5.5 uA | mirror_loop | schematic | 57.1 / 52.5 deg | 53.9 / 50.7 deg | 61.5 / 53.5 deg | 45 deg | met |
| assist copy over its reference, 30 samples, 5.5 uA | assist_margin | schematic | | 1.91 to 2.44 | | 1.1 | met |
| assist pulses after a step / in steady frames | assist_step | schematic | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | met |
| correct frames, 1 to 5 uA gate steps | slew | extracted array | 3 | 3 | 3 | 3 | met |
| stepped channel above the 4.5 uA channel at ramp start | mirror_step | schematic | +40.8% | +60.1% | +26.9% | above 0% | met |
| 1 uA crossing time | detector | schematic | 140.3 ns | 150.9 ns | 134.2 ns | 180 ns | met |
| arbiter decision point, magnitude | comparator_skew | schematic | 7.5 ps | 2.5 ps | 7.5 ps | 50 ps | met |
| wrong tie frames, flags 3 and 4 | tree_tie | schematic | 0 | 0 | 0 | 0 | met |
| bias guard, present / lost margin | bias_guard | schematic | 6.65 / 31.8 | 9.10 / 30.8 | 5.60 / 29.5 | 3 | met |
| bias start-up, reference before and after VDD | bias_startup | extracted array | 2 | 2 | 2 | 2 cases | met |
| wrong reports on bad inputs | bad_inputs | extracted array | 0 | 0 | 0 | 0 | met |
| sequencer failures, unknown outputs | sequencer_sim | RTL | 0, 0 | | | 0, 0 | met |
| setup / hold slack, slow and fast corners, 5% derate | sequencer_flow | routed netlist | 8.25 / 0.051 ns | | | 0 ns | met |
| recovery / removal slack of the reset | sequencer_flow | routed netlist | 10.59 / 0.051 ns | | | 0 ns | met |
| route violations | sequencer_flow | routed netlist | 0 | | | 0 | met |

The drawn array passes DRC in KLayout and Magic and matches its schematic in LVS. It measures 90.0 by 326.8 um (29,402 um2), and its extraction gives 20.5 fF of ramp wiring per channel (model bench).

The mirror input nodes are no longer equalised at the frame start (doc/architecture_changes.rst 1.4). With the equalisation a channel held among unequal inputs was pulled to their level every frame, so the history bench read 204% at tt on the extracted array and the offset among unequal inputs 2.87%. Without it the offset among unequal inputs meets its row, and the history error is set by the mirror loop's own landing, worst after a rise from 1.0 to 5.0 uA, which crosses early. From the history bench's table the model predicts wrong winners on 44%, 48% and 27% of random frames whose two smallest inputs are 1% apart, at tt, ss_cold and ff_hot (make wrong-winner, doc/model.rst). The history error, the supply budgets of the analog part and of the sequencer and the macro's total miss their rows, and each stands in signoff/pending with its figure and its recorded attempts.

The plots below are written by `make plots`, `make layout-plot`, `make offset300-plot` and `make wrong-winner`. They show the eight flags and the reported address over the ten proof frames from 1.00 uA at typical (schematic array, Release 1), the follower loop gain at 1 uA and 5.5 uA, the drawn array, the 300-sample offset and the model's wrong-winner probability.

![proof at typical](doc/plots/proof_tt.png)

![follower loop gain](doc/plots/mirror_loop_tt.png)

![converter array layout](doc/plots/itc_array_layout.png)

![offset, 300 samples](doc/plots/offset_300.png)

![wrong-winner probability of the model](doc/plots/wrong_winner.png)

## 3. Use

Two commands do all set-up on a fresh machine with the tools of this project's machine image.

| command | what it does |
|---|---|
| `make proof` | builds the sequencer for d_cosim and runs the proof bench at typical from 1.00 uA and 4.00 uA, printing each frame's address |
| `make test` | builds everything (the sequencer library and the array's GDS included), runs the pytest suite, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Longer runs are make targets outside CI, and their results are recorded in doc/.

| command | what it does |
|---|---|
| `make layout`, `make layout-plot` | writes build/gds/itc_array.gds from layout/itc_array.py, and the layout PNG in doc/plots |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (crossings/mintree_crossings.toml) and writes the table of doc/crossings.rst |
| `make offset300`, `make offset300-plot` | runs the offset bench with 300 mismatch samples at 1 uA and 5 uA (OFFSET_JOBS sets the parallel runs), and draws their histogram |
| `make sequencer-flow` | runs the stock OpenROAD flow on the sequencer and prints its slack, route violations and supply current (also a CI bench) |
| `make wrong-winner` | reruns the model's block runs at each corner and writes the wrong-winner curve of the model |
| `make model-record` | runs the whole macro on 16 random close frames at typical and sets its reports beside the model's |

The project needs the sign-off tool `signoff`, with ngspice 45 (d_cosim), Verilator 5, Icarus Verilog 13, OpenROAD-flow-scripts under $FLOW_HOME with OpenSTA, and the sky130A PDK under $PDK_ROOT. Python 3.11 with numpy, pytest and matplotlib runs the measurements, and the klayout Python module draws the array. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which `make test` prints.

## 4. Documents

| document | contents |
|---|---|
| doc/datasheet.rst | the macro's datasheet, every figure with its run |
| doc/model.rst | the model of errors and noise, its parameters and its comparison with the transistors |
| doc/design_review.rst | the review findings with their fix and the test or run that covers each |
| doc/architecture_changes.rst | where the design departs from the block plan, and why |
| doc/design_failures.rst | design failures met on the way, with cause and fix |
| doc/offset.rst | the offset testbench and its long runs |
| doc/crossings.rst | the block benches at the crossings of the ranges |
