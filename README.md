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

RESULTS_TABLE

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
