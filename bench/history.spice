history: crossing shift of one channel after its input stepped

* ---------------------------------------------------------------------------
* history.spice    crossing shift after an input step, array with bias
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_array.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param final=1.03u others=5.5u
.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* frame controls through 50 Ohm, as the sequencer gives them
VRR    rr_src  0 pulse(0 {vdd} 0 200p 200p {4*clock-200p} {frame})
RRR    rr_src  ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src clear 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Channel 7 starts at the final current, holds it in frame 1, steps by 2%
* in frame 2 and holds that in frame 3. It then steps to the final current
* from 1.0, 2.0, 3.5 and 5.5 uA in frames 5, 7, 9 and 11. The held frames
* come first, so that the reference has no step of its own to recover from.
* The post-processing reads the frames in this order. Channels 0 to 6 hold
* the background current.

IIN7   iin7 0 pwl(0 {final}
+ {2*frame} {final} {2*frame+1n} {1.02*final}
+ {4*frame} {1.02*final} {4*frame+1n} 1.0u
+ {5*frame} 1.0u  {5*frame+1n} {final}
+ {6*frame} {final} {6*frame+1n} 2.0u
+ {7*frame} 2.0u  {7*frame+1n} {final}
+ {8*frame} {final} {8*frame+1n} 3.5u
+ {9*frame} 3.5u  {9*frame+1n} {final}
+ {10*frame} {final} {10*frame+1n} 5.5u
+ {11*frame} 5.5u  {11*frame+1n} {final})
RSRC7  iin7 0 100meg
CSRC7  iin7 0 100f

IIN0   iin0 0 {others}
RSRC0  iin0 0 100meg
CSRC0  iin0 0 100f
IIN1   iin1 0 {others}
RSRC1  iin1 0 100meg
CSRC1  iin1 0 100f
IIN2   iin2 0 {others}
RSRC2  iin2 0 100meg
CSRC2  iin2 0 100f
IIN3   iin3 0 {others}
RSRC3  iin3 0 100meg
CSRC3  iin3 0 100f
IIN4   iin4 0 {others}
RSRC4  iin4 0 100meg
CSRC4  iin4 0 100f
IIN5   iin5 0 {others}
RSRC5  iin5 0 100meg
CSRC5  iin5 0 100f
IIN6   iin6 0 {others}
RSRC6  iin6 0 100meg
CSRC6  iin6 0 100f

* ---------------------------------------------------------------------------
* Array and tree
* ---------------------------------------------------------------------------

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst vbpc vbn vdd 0 itc_array
XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear
+      rst done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.csparam tstop={12*frame}

.control
set num_threads=1
save v(vdd) v(rst) v(flag7)
tran 0.5n $&tstop
set filetype=binary
write history.raw v(vdd) v(rst) v(flag7)
.endc
.end
