# ravel_mintree

ravel_mintree is an eight-input current-mode loser-take-all macro in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Every 250 ns it reports the 3-bit address of the smallest of eight input currents between 1 and 5 uA. Each input is copied by a wide-swing cascoded PMOS mirror onto a 150 fF MIM ramp, so the smallest current gives the latest ramp crossing. Two inverters turn each crossing into a flag, and a three-layer tree of time comparators passes the later flag of each pair upward through an AND gate while a flip-flop arbiter records which flag came last. No analog signal is copied between layers. A SystemVerilog sequencer frames the conversions and hands the address to the host.

## 1. Block diagram

```
            VBPC, VBN                 EQ, EQBUS (shared by the eight mirrors)
 IBIAS ──► lta_bias ──────┐            │
                          ▼            ▼
 IIN[k] ─────────────► itc_mirror ─────────► RAMP[k] ──► itc_detector ──► FLAG[k]   (k = 0..7)
                                               │
                                         itc_integrator ◄── RST
                                         (MIM, NMOS reset)

 FLAG[7:0] ──► lta_tree (4 + 2 + 1 time comparators, decision latch, encoder, drivers)
                 │     ▲  RAMP_RESET, EQUALISE, CLEAR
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

The figures below come from `signoff run` in one clean-clone CI run of this release. The macro's rows (signoff/mintree.toml) still simulate the schematic array, with estimated wire loads and the sequencer in d_cosim. The drawn array is signed off in its own configuration (signoff/itc_array.toml), whose row array_order simulates the extracted array, and its column below says so. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low).

| figure | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| correct frames, 3% ladders from 1.00 / 4.00 uA | proof | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| last flag from the smallest input, extracted array, 1.00 / 4.00 uA | array_proof | 10 / 10 | 10 / 10 | 10 / 10 | 10 | met |
| latch delay, worst frame, 1.00 / 4.00 uA | proof | 1.57 / 1.56 ns | 2.56 / 2.43 ns | 1.10 / 1.12 ns | 6 ns | met |
| supply current, 1.00 / 4.00 uA | proof | 58.3 / 72.5 uA | | | 80 uA at tt | met |
| supply current, 4.00 uA ladder (supply_budget) | proof | 72.5 uA | | | 60 uA at tt | missed, pending |
| supply current, pair frames (supply_top) | pair | 76.1 uA | | | 65 uA at tt | missed, pending |
| correct frames, 2% pair at 5 uA | pair | 4 | 4 | 4 | 4 (tt binding, corners stretch) | met |
| offset sigma at 1 / 5 uA, 30 samples | offset | 0.95 / 0.58% | | | 1.5% (stretch 0.8%) | met, stretch missed at 1 uA |
| offset sigma at 1 uA, other six at 5 uA, 30 samples | offset_spread | 3.32% | | | 1.5% | missed, pending |
| history error, worst of 18 points | history | 13.8% | 7.2% | 26.6% | 1% | missed, pending |
| phase margin at 1 / 5.5 uA | mirror_loop | 57.2 / 52.5 deg | 54.0 / 50.7 deg | 61.6 / 53.5 deg | 45 deg | met |
| correct frames, 1 to 5 uA gate steps | slew | 3 | 3 | 3 | 3 | met |
| stepped channel above the 4.5 uA channel at ramp start | mirror_step | +27.7% | +37.8% | +26.8% | above 0% | met |
| 1 uA crossing time | detector | 141.3 ns | 151.2 ns | 135.8 ns | 180 ns | met |
| arbiter decision point, magnitude | comparator_skew | 7.5 ps | 2.5 ps | 7.5 ps | 50 ps | met |
| wrong tie frames, flags 3 and 4 | tree_tie | 0 | 0 | 0 | 0 | met |
| bias guard, present / lost margin | bias_guard | 6.65 / 31.8 | 9.10 / 30.8 | 5.60 / 29.5 | 3 | met |
| bias start-up, reference before and after VDD | bias_startup | 2 | 2 | 2 | 2 cases | met |
| wrong reports on bad inputs | bad_inputs | 1 | 1 | 1 | 0 | missed, pending |
| sequencer failures, unknown outputs | sequencer_sim | 0, 0 | | | 0, 0 | met |

The drawn array passes DRC in KLayout and Magic and matches its schematic in LVS. It measures 94.3 by 356.8 um (33,636 um2), and its extraction gives 20.7 fF of ramp wiring per channel, equal within 0.01 fF over the eight channels. One extracted proof run at tt from 1.00 uA (a scratch configuration, not CI) gave 10 right frames, 1.52 ns of latch delay and 62.2 uA against 57.7 uA on the schematic, at 1.16 times its CPU time. The macro's configuration is not yet switched to the drawn array.

The mirror of Release 1 remembers the previous frame. The history error, the supply budget of the analog part, the offset among unequal inputs and the first frame after the reference returns miss their rows, and each stands in signoff/pending with its figure. The attempts at a mirror that forgets the previous frame are recorded in doc/design_failures.rst, section 5. The model's delay agreement, the sequencer's flow and its supply share, and the 300-sample offset run are not done yet. A whole CI run took 21 minutes on 8 cores.

The plots below are written by `make plots` and `make layout-plot`. The first shows the eight flags and the reported address over the ten proof frames from 1.00 uA at typical, the second the follower loop gain at 1 uA and 5.5 uA, and the third the drawn array.

![proof at typical](doc/plots/proof_tt.png)

![follower loop gain](doc/plots/mirror_loop_tt.png)

![converter array layout](doc/plots/itc_array_layout.png)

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
