channel offset of channels 0 and 7 referred to the input

* ---------------------------------------------------------------------------
* offset.spice    input-referred offset of channels 0 and 7
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_channel.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

* The offset is specified on the schematic with fixed-seed mismatch. The
* array is built here from eight channel instances, because an extracted
* array renumbers its devices and so redraws every sample. This deck stays
* on the schematic.

.param iin=1u
.param others={iin}
.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* frame controls through 50 Ohm; the tree drives the channels' RST
VRR    rr_src  0 pulse(0 {vdd} 0 200p 200p {4*clock-200p} {frame})
RRR    rr_src  ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src clear 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Frame 0 settles, frame A holds channels 0 and 7 at iin, frame B raises
* channel 0 by 2% at its start. Channels 1 to 6 take others, which is iin
* unless the row sets it. Sources of 100 MOhm and 100 fF, 1 ns edges.

IIN0   iin0 0 pwl(0 {iin} {2*frame} {iin} {2*frame+1n} {1.02*iin})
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
IIN7   iin7 0 {iin}
RSRC7  iin7 0 100meg
CSRC7  iin7 0 100f

* ---------------------------------------------------------------------------
* Channels and tree
* ---------------------------------------------------------------------------
* Same instance order as itc_array, so each seed draws the same sample.

XCH0 iin0 flag0 rst vbpc vbn vdd 0 itc_channel
XCH1 iin1 flag1 rst vbpc vbn vdd 0 itc_channel
XCH2 iin2 flag2 rst vbpc vbn vdd 0 itc_channel
XCH3 iin3 flag3 rst vbpc vbn vdd 0 itc_channel
XCH4 iin4 flag4 rst vbpc vbn vdd 0 itc_channel
XCH5 iin5 flag5 rst vbpc vbn vdd 0 itc_channel
XCH6 iin6 flag6 rst vbpc vbn vdd 0 itc_channel
XCH7 iin7 flag7 rst vbpc vbn vdd 0 itc_channel

XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear
+      rst done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

* estimated wire loads of the schematic channels
CWIRE_GATE0 xch0.xmirror.gate 0 10f
CWIRE_GATE1 xch1.xmirror.gate 0 10f
CWIRE_GATE2 xch2.xmirror.gate 0 10f
CWIRE_GATE3 xch3.xmirror.gate 0 10f
CWIRE_GATE4 xch4.xmirror.gate 0 10f
CWIRE_GATE5 xch5.xmirror.gate 0 10f
CWIRE_GATE6 xch6.xmirror.gate 0 10f
CWIRE_GATE7 xch7.xmirror.gate 0 10f
CWIRE_IIN0  iin0              0 20f
CWIRE_IIN1  iin1              0 20f
CWIRE_IIN2  iin2              0 20f
CWIRE_IIN3  iin3              0 20f
CWIRE_IIN4  iin4              0 20f
CWIRE_IIN5  iin5              0 20f
CWIRE_IIN6  iin6              0 20f
CWIRE_IIN7  iin7              0 20f
CWIRE_RAMP0 xch0.ramp         0 8f
CWIRE_RAMP1 xch1.ramp         0 8f
CWIRE_RAMP2 xch2.ramp         0 8f
CWIRE_RAMP3 xch3.ramp         0 8f
CWIRE_RAMP4 xch4.ramp         0 8f
CWIRE_RAMP5 xch5.ramp         0 8f
CWIRE_RAMP6 xch6.ramp         0 8f
CWIRE_RAMP7 xch7.ramp         0 8f

.control
set num_threads=1
save v(vdd) v(rst) v(flag0) v(flag7)
tran 0.5n 750n
set filetype=binary
write offset.raw v(vdd) v(rst) v(flag0) v(flag7)
.endc
.end
