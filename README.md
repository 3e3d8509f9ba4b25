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

The figures below come from `signoff run signoff/mintree.toml` on the schematic (transistors, with estimated wire loads and the sequencer in d_cosim). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low). No layout has been drawn yet, so no figure is from an extracted netlist.

| figure | bench | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| correct frames, 3% ladders from 1.00 uA | proof | 10 | 10 | 10 | 10 | met |
| correct frames, 3% ladders from 4.00 uA | proof | 10 | 10 | 10 | 10 | met |
| latch delay, worst frame, 1.00 / 4.00 uA | proof | 1.57 / 1.56 ns | 2.58 / 2.42 ns | 1.10 / 1.12 ns | 6 ns | met |
| supply current, 1.00 / 4.00 uA | proof | 57.8 / 72.4 uA | | | 80 uA at tt | met |
| correct frames, 2% pair at 5 uA | pair | 4 | 4 | 4 | 4 (tt binding, corners stretch) | met |
| offset sigma at 1 uA, 30 samples | offset | 1.29% | | | 1.5% (stretch 0.8%) | met, stretch missed |
| offset sigma at 5 uA, 30 samples | offset | 0.73% | | | 1.5% (stretch 0.8%) | met |
| phase margin at 1 uA | mirror_loop | 57.2 deg | 54.0 deg | 61.5 deg | 45 deg | met |
| phase margin at 5.5 uA | mirror_loop | 52.5 deg | 50.7 deg | 53.4 deg | 45 deg | met |
| correct frames, 1 to 5 uA gate steps | slew | 3 | 3 | 3 | 3 | met |
| stepped channel above the 4.5 uA channel at ramp start | mirror_step | +27.8% | +37.5% | +27.6% | above 0% | met |
| 1 uA crossing time | detector | 141.3 ns | 151.2 ns | 135.8 ns | 180 ns | met |
| arbiter decision point, magnitude | comparator_skew | 7.5 ps | 2.5 ps | 7.5 ps | 50 ps | met |
| wrong tie frames, flags 3 and 4 | tree_tie | 0 | 0 | 0 | 0 | met |
| sequencer failures, unknown outputs | sequencer_sim | 0, 0 | | | 0, 0 | met |

The model's delay agreement, the sequencer's flow (setup, hold, routing and its power), the drawn array and the runs at the crossings of the ranges are not built yet and stand in signoff/pending.

The plots below are written by `make plots` from the same run. The first shows the eight flags and the reported address over the ten proof frames from 1.00 uA at typical, the second the follower loop gain at 1 uA and 5.5 uA.

![proof at typical](doc/plots/proof_tt.png)

![follower loop gain](doc/plots/mirror_loop_tt.png)

## 3. Use

Two commands do all set-up on a fresh machine with the tools of this project's machine image.

| command | what it does |
|---|---|
| `make proof` | builds the sequencer for d_cosim and runs the proof bench at typical from 1.00 uA and 4.00 uA, printing each frame's address |
| `make test` | builds everything, runs the pytest suite, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

The project needs the sign-off tool `signoff`, with ngspice 45 (d_cosim), Verilator 5, Icarus Verilog 13 and the sky130A PDK under $PDK_ROOT. Python 3.11 with numpy and pytest runs the measurements. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which `make test` prints.

## 4. Documents

| document | contents |
|---|---|
| doc/design_review.rst | the review findings with their fix and the test or run that covers each |
| doc/architecture_changes.rst | where the design departs from the block plan, and why |
| doc/design_failures.rst | design failures met on the way, with cause and fix |
