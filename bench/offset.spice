channel offset of channels 0 and 7 referred to the input, both copiers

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
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* ---------------------------------------------------------------------------
* Frame controls
* ---------------------------------------------------------------------------
* The sequencer's times through 50 Ohm: ramp_reset high to clock 3, clear in
* clock 2, PHASE toggling and SAMPLE rising at clock 0, SAMPLE falling at
* clock 15. The tree drives the channels' RST and switch lines.
*
* The operating point is taken in the sequencer's reset state: ramp_reset
* high, PHASE and SAMPLE low. Every copier's gate then has all its switches
* off and is placed by its open diode switch's leakage to node D, near VSS,
* and Newton converges from the first guess. A copier held diode-connected
* at the operating point needs gmin stepping in most mismatch samples. Copier
* A samples frame 0 from that gate within the frame, as after a reset.

VRR    rr_src    0 pulse({vdd} 0 {3*clock} 200p 200p {13*clock-200p} {frame})
RRR    rr_src    ramp_reset 50
VCLR   clr_src   0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src   clear 50
VPH    phase_src 0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    phase_src phase 50
VSMP   smp_src   0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSMP   smp_src   sample 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Copier A samples frames 0 and 2, copier B frame 1, and each frame is
* converted in the next. Channels 0 and 7 hold iin through frames 0 and 1,
* and channel 0 steps by 2% at the start of frame 2, which sets the time per
* percent. Channels 1 to 6 take others, which is iin unless the row sets it.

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

XCH0 iin0 flag0 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH1 iin1 flag1 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH2 iin2 flag2 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH3 iin3 flag3 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH4 iin4 flag4 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH5 iin5 flag5 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH6 iin6 flag6 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel
XCH7 iin7 flag7 rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_channel

XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear phase sample
+      rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0
+      vdd 0 lta_tree

* estimated wire loads of the schematic channels
CWIRE_IIN0  iin0      0 20f
CWIRE_IIN1  iin1      0 20f
CWIRE_IIN2  iin2      0 20f
CWIRE_IIN3  iin3      0 20f
CWIRE_IIN4  iin4      0 20f
CWIRE_IIN5  iin5      0 20f
CWIRE_IIN6  iin6      0 20f
CWIRE_IIN7  iin7      0 20f
CWIRE_RAMP0 xch0.ramp 0 8f
CWIRE_RAMP1 xch1.ramp 0 8f
CWIRE_RAMP2 xch2.ramp 0 8f
CWIRE_RAMP3 xch3.ramp 0 8f
CWIRE_RAMP4 xch4.ramp 0 8f
CWIRE_RAMP5 xch5.ramp 0 8f
CWIRE_RAMP6 xch6.ramp 0 8f
CWIRE_RAMP7 xch7.ramp 0 8f

.control
set num_threads=1
save v(vdd) v(rst) v(sample) v(flag0) v(flag7)
tran 0.5n 1000n
set filetype=binary
write offset.raw v(vdd) v(rst) v(sample) v(flag0) v(flag7)
.endc
.end
