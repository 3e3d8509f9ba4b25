* ---------------------------------------------------------------------------
* macro_frame.spice    supply, clock, sequencer and macro for frame benches
* ---------------------------------------------------------------------------
* The sequencer releases its reset two clocks after rst_n rises, so frame 0
* starts at the third clock edge after trst (tf0), and the input stimulus
* steps at every frame start after it. The inputs of frame n are reported at
* clock 2 of frame n + 2.

.include $ROOT/circuit/mintree.spice
.include $ROOT/bench/lta_sequencer_cosim.spice

.param clock=15.625n frame={16*clock}
.param trst=70n tf0={7*clock}

* supply and bench returns
VDD     vdd    0 {vdd}
VBENCH  ibench 0 0

* 2 uA reference, 100 MOhm || 100 fF source
IBIAS   ibias ibench 2u
RBIAS   ibias ibench 100meg
CBIAS   ibias ibench 100f

* 64 MHz clock and reset through 50 Ohm
VCLK    clk_src 0 pulse(0 {vdd} 0 200p 200p {clock/2-200p} {clock})
RCLK    clk_src clk 50
CCLK    clk 0 5f
VRST    rst_src 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
RRST    rst_src rst_n 50
VEN     en_src 0 {vdd}
REN     en_src enable 50

XSEQ    clk rst_n enable bias_ok valid addr_q2 addr_q1 addr_q0 ramp_reset clear
+       phase sample address2 address1 address0 ready timeout frame vdd 0 lta_sequencer_ng

XMACRO  iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibias ramp_reset clear phase sample
+       done valid addr_q2 addr_q1 addr_q0 bias_ok vdd 0 mintree
