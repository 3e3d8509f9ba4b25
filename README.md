# ravel_mintree

ravel_mintree is an eight-input current-mode loser-take-all macro in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Every 250 ns it reports the 3-bit address of the smallest of eight input currents between 1 and 5 uA. Each input is copied onto a 150 fF MIM ramp by a dynamic mirror: two cascoded PMOS copiers in ping-pong, one sampling the input through a whole frame while the other delivers what it sampled in the frame before. One device samples and delivers, so its mismatch drops out, and it settles within its frame, so the copy forgets the frame before. The smallest current gives the latest ramp crossing. Two inverters turn each crossing into a flag, and a three-layer tree of time comparators passes the later flag of each pair upward through an AND gate while a flip-flop arbiter records which flag came last. No analog signal is copied between layers. A SystemVerilog sequencer frames the conversions and hands the address to the host two frames after the inputs were held.

## 1. Block diagram

```
            VBPC, BIAS_OK            eight switch lines from PHASE and SAMPLE
 IBIAS ──► lta_bias ──────┐            │
                          ▼            ▼
 IIN[k] ─────────────► itc_mirror (copiers A and B) ──► RAMP[k] ──► itc_detector ──► FLAG[k]   (k = 0..7)
                                               │
                                         itc_integrator ◄── RST
                                         (MIM, NMOS reset)

 FLAG[7:0] ──► lta_tree (4 + 2 + 1 time comparators, decision latch, encoder, drivers)
                 │     ▲  RAMP_RESET, CLEAR, PHASE, SAMPLE
                 ▼     │
 DONE, VALID, ADDR_Q[2:0], BIAS_OK ──► lta_sequencer (64 MHz) ──► address, ready, timeout, frame
```

The blocks are one file each.

| block | file | kind |
|---|---|---|
| dynamic mirror, two cascoded PMOS copiers | circuit/itc_mirror.spice | transistors |
| ramp capacitor and reset switch | circuit/itc_integrator.spice | transistors |
| threshold detector | circuit/itc_detector.spice | transistors |
| time-comparator tree, latch, encoder, reset and copier switch drivers | circuit/lta_tree.spice | transistors |
| copier cascode bias and bias-lost guard | circuit/lta_bias.spice | transistors |
| channel, array and analog top | circuit/itc_channel.spice, itc_array.spice, mintree.spice | levels |
| sequencer | rtl/lta_sequencer.sv | SystemVerilog |

## 2. Results

The figures below come from `signoff run` in the clean-clone CI run of commit de5f9ca, whose circuits, benches and rows are those of this release. In the macro's benches the converter array is its capacitance-only extraction from layout/itc_array.py, with the bias generator and the tree as schematics and the sequencer in d_cosim (column "netlist"). Benches that hold one channel or build the array from channel instances stay on the schematic. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low).

| figure | bench | netlist | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| correct frames, 3% ladders from 1.00 / 4.00 uA | proof | extracted array | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| last flag from the smallest input, 1.00 / 4.00 uA | array_proof | extracted array | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| latch delay, worst frame, 1.00 / 4.00 uA | proof | extracted array | 1.57 / 1.57 ns | 2.59 / 2.45 ns | 1.06 / 1.11 ns | 6 ns | met |
| last flag to SAMPLE's fall, 1.00 uA ladder | proof | extracted array | 44.5 ns | 29.2 ns | 55.8 ns | 10 ns | met |
| correct frames, 3% ladder from 1.00 uA at the pin, ss_cold moved to 1.98 V | proof_pin | extracted array | | 10 | | 10 | met |
| last flag to SAMPLE's fall there | proof_pin | extracted array | | 18.6 ns | | 10 ns | met |
| supply current, 1.00 / 4.00 uA | proof | extracted array | 29.4 / 34.5 uA | | | 80 uA at tt (budget 60 uA at 4.00 uA) | met |
| supply current, pair frames (supply_top) | pair | extracted array | 35.1 uA | | | 65 uA at tt | met |
| sequencer supply current | sequencer_flow | routed netlist | 32.5 uA | | | 15 uA | missed, pending |
| macro total, analog at 4.00 uA plus sequencer (goal) | proof, sequencer_flow | | 67.0 uA | | | 80 uA | met |
| correct frames, 2% pair at 5 uA | pair | extracted array | 4 | 4 | 4 | 4 (tt binding, corners stretch) | met |
| correct frames, 1 to 5 uA steps held two frames | slew | extracted array | 6 | 6 | 6 | 6 | met |
| offset sigma at 1 / 5 uA, 30 samples, worse copier | offset | schematic | 0.47 / 0.43% | | | 1.5% (stretch 0.8%) | met, stretch met |
| offset sigma at 1 uA, other six at 5 uA, 30 samples | offset_spread | schematic | 0.47% | | | 1.5% | met |
| history error, worst point (1.03 uA after 3.5 uA) | history | extracted array | 0.28% | 0.27% | 0.29% | 1% | met |
| model conversion delay against the array, 1 / 5 uA | model | model, extracted array | 0.28 / 0.80% | 0.37 / 1.03% | 0.32 / 0.74% | 3% | met |
| sampling loop phase margin at 1 / 5.5 uA | mirror_loop | schematic | 74.6 / 70.4 deg | 74.3 / 70.2 deg | 74.7 / 70.5 deg | 45 deg | met |
| copier gain change across a 2% step | copier | schematic | 0.002 pt | 0.002 pt | 0.004 pt | 0.05 pt | met |
| input pin at 5.5 uA | copier | schematic | 0.69 V | 0.46 V | 0.94 V | 0.4 V | met |
| ramp slope at the trip against 0.2 V, 5.5 uA | ramp_slope | schematic | 9.4% | 5.2% | 12.7% | 1% | missed, pending |
| each copier above the 4.5 uA channel after a 1 to 5 uA step | mirror_step | schematic | +11.1% | +11.1% | +11.1% | above 0% | met |
| 1 uA crossing time | detector | schematic | 139.4 ns | 153.0 ns | 128.8 ns | 180 ns | met |
| 1 uA crossing time, ss_cold moved to 1.98 V | detector | schematic | | 164.0 ns | | 180 ns | met |
| arbiter decision point, magnitude | comparator_skew | schematic | 7.5 ps | 2.5 ps | 7.5 ps | 50 ps | met |
| wrong tie frames, flags 3 and 4 | tree_tie | schematic | 0 | 0 | 0 | 0 | met |
| bias guard, present / lost margin | bias_guard | schematic | 6.65 / 31.8 | 9.10 / 30.8 | 5.60 / 29.5 | 3 | met |
| bias start-up, reference before and after VDD | bias_startup | extracted array | 2 | 2 | 2 | 2 cases | met |
| wrong reports on bad inputs, recovery frames | bad_inputs | extracted array | 0, 1 | 0, 1 | 0, 1 | 0 | met |
| sequencer failures, unknown outputs | sequencer_sim | RTL | 0, 0 | | | 0, 0 | met |
| setup / hold slack, slow and fast corners, 5% derate | sequencer_flow | routed netlist | 7.75 / 0.033 ns | | | 0 ns | met |
| recovery / removal slack of the reset | sequencer_flow | routed netlist | 10.47 / 0.033 ns | | | 0 ns | met |
| route violations | sequencer_flow | routed netlist | 0 | | | 0 | met |

A 1 uA input converts latest at ss, 1.98 V, 0 C with passives high, which is ss_cold moved to the top of the supply range; the proof_pin bench runs the 3% ladder from 1.00 uA there with 10 GOhm sources, so the pin carries the programmed current (rows proof_latest, flag_to_sample_latest and detector_window_latest). With mismatch (four fixed-seed samples, development runs of de5f9ca with `signoff sim`) every sample gave 10 of 10 frames and the last flag came 17.9 to 18.1 ns before SAMPLE's fall. The block benches at the other crossings of 1.62 to 1.98 V, 0 to 70 C and tt, ss, ff, sf and fs transistors are in doc/crossings.rst. A 5.5 uA input crosses 24.8 ns after the ramp starts at ff, 1.62 V, 70 C (detector bench on a copy with a 5.5 uA source, schematic, doc/design_failures.rst 9.8).

The drawn array passes DRC in KLayout and Magic and matches its schematic in LVS. It measures 61.8 by 268.8 um (16,605 um2), and its extraction gives 15.7 fF of ramp wiring in every channel.

The ramp slope misses its row because the detector's first inverter comes into inversion at the trip and bends the ramp there, while the copier's own current into the ramp stays within 1% up to 0.7 V (doc/design_failures.rst 9.3). The sequencer's own supply misses its 15 uA share, and the macro as a whole meets the 80 uA goal. Both stand in signoff/pending with their figures and recorded attempts. The clean-clone CI run of de5f9ca (empty HOME, CI=true, nothing else running) took 88.3 minutes on 8 cores and 502 CPU-minutes of user time, over the aims of 30 minutes and about 150 CPU-minutes (pending as ci_time). It exited 0 with 234 tests passed and ended with SIGNOFF PASS for itc_array and SIGNOFF OPEN for mintree, whose two open rows, ramp_slope and sequencer_supply, stand in signoff/pending.

The plots below are written by `make plots` (after `make test`) and `make layout-plot`. They show the eight flags and the reported address over the proof frames from 1.00 uA at typical, the sampling copier's loop gain at 1 uA and 5.5 uA, and the drawn array; the first two were written from the CI run of de5f9ca. The offset histogram and the wrong-winner curve of doc/offset.rst and doc/model.rst still show the follower mirror of Release 3.

![proof at typical](doc/plots/proof_tt.png)

![copier loop gain](doc/plots/mirror_loop_tt.png)

![converter array layout](doc/plots/itc_array_layout.png)

## 3. Use

Two commands do all set-up on a fresh machine with the tools of this project's machine image.

| command | what it does |
|---|---|
| `make proof` | builds the sequencer for d_cosim and the array's GDS, runs the proof bench at typical from 1.00 uA and 4.00 uA, prints each frame's address and the macro's figures, and exits 0 when every frame reported the right address |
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

The project needs the sign-off tool `signoff`, with ngspice 45 (d_cosim), Verilator 5, Icarus Verilog 13, OpenROAD-flow-scripts under $FLOW_HOME with OpenSTA, and the sky130A PDK under $PDK_ROOT. Python 3.11 with numpy, pytest and matplotlib runs the measurements, and the klayout Python module draws the array. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which `make test` prints. make proof judges only its frames; the rows of the proof bench, with their verdicts, are in build/signoff/mintree.sim.proof/spec/table.md after it, and `signoff sim signoff/mintree.toml BENCH --corner CORNER` prints those of any other bench.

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
