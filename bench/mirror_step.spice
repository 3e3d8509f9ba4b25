leftover mirror current at the ramp start after input steps

* ---------------------------------------------------------------------------
* mirror_step.spice    leftover mirror current at ramp start, eight channels
* ---------------------------------------------------------------------------
.include $ROOT/circuit/itc_mirror.spice
.include $ROOT/circuit/itc_integrator.spice
.include $ROOT/circuit/itc_detector.spice
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc vbn bias_ok vdd 0 lta_bias

* frame controls through 50 Ohm: ramps start at clock 4
VRST   rst_src 0 pulse(0 {vdd} 0 200p 200p {4*clock-200p} {frame})
RRST   rst_src rst 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Frame 0 settles with the inputs of frame 1. Frame 1: channel 0 at 1 uA,
* the rest at 5 uA. Frame 2: channel 1 at 4.5 uA, the rest at 5 uA, so
* channel 0 must climb from 1 uA within the frame. Frame 3: channel 0 back
* at 1 uA. Each input is a current drawn out of the pin, with 100 MOhm and
* 100 fF of source and 1 ns edges; VPIN measures the pin current.

IIN0   src0 0 pwl(0 1u 500n 1u 501n 5u 750n 5u 751n 1u)
RSRC0  src0 0 100meg
CSRC0  src0 0 100f
VPIN0  iin0 src0 0
IIN1   src1 0 pwl(0 5u 500n 5u 501n 4.5u 750n 4.5u 751n 5u)
RSRC1  src1 0 100meg
CSRC1  src1 0 100f
VPIN1  iin1 src1 0
IIN2   src2 0 5u
RSRC2  src2 0 100meg
CSRC2  src2 0 100f
VPIN2  iin2 src2 0
IIN3   src3 0 5u
RSRC3  src3 0 100meg
CSRC3  src3 0 100f
VPIN3  iin3 src3 0
IIN4   src4 0 5u
RSRC4  src4 0 100meg
CSRC4  src4 0 100f
VPIN4  iin4 src4 0
IIN5   src5 0 5u
RSRC5  src5 0 100meg
CSRC5  src5 0 100f
VPIN5  iin5 src5 0
IIN6   src6 0 5u
RSRC6  src6 0 100meg
CSRC6  src6 0 100f
VPIN6  iin6 src6 0
IIN7   src7 0 5u
RSRC7  src7 0 100meg
CSRC7  src7 0 100f
VPIN7  iin7 src7 0

* ---------------------------------------------------------------------------
* Channels
* ---------------------------------------------------------------------------
* Each channel as in itc_channel, with VOUT between the mirror output and the
* ramp to measure the mirror current.

XMIRROR0 iin0 out0 vbpc vbn vdd 0 itc_mirror
VOUT0    out0 ramp0 0
XINTEGRATOR0 ramp0 rst 0 itc_integrator
XDETECTOR0   ramp0 flag0 vdd 0 itc_detector
CRAMP_WIRE0  ramp0 0 8f

XMIRROR1 iin1 out1 vbpc vbn vdd 0 itc_mirror
VOUT1    out1 ramp1 0
XINTEGRATOR1 ramp1 rst 0 itc_integrator
XDETECTOR1   ramp1 flag1 vdd 0 itc_detector
CRAMP_WIRE1  ramp1 0 8f

XMIRROR2 iin2 out2 vbpc vbn vdd 0 itc_mirror
VOUT2    out2 ramp2 0
XINTEGRATOR2 ramp2 rst 0 itc_integrator
XDETECTOR2   ramp2 flag2 vdd 0 itc_detector
CRAMP_WIRE2  ramp2 0 8f

XMIRROR3 iin3 out3 vbpc vbn vdd 0 itc_mirror
VOUT3    out3 ramp3 0
XINTEGRATOR3 ramp3 rst 0 itc_integrator
XDETECTOR3   ramp3 flag3 vdd 0 itc_detector
CRAMP_WIRE3  ramp3 0 8f

XMIRROR4 iin4 out4 vbpc vbn vdd 0 itc_mirror
VOUT4    out4 ramp4 0
XINTEGRATOR4 ramp4 rst 0 itc_integrator
XDETECTOR4   ramp4 flag4 vdd 0 itc_detector
CRAMP_WIRE4  ramp4 0 8f

XMIRROR5 iin5 out5 vbpc vbn vdd 0 itc_mirror
VOUT5    out5 ramp5 0
XINTEGRATOR5 ramp5 rst 0 itc_integrator
XDETECTOR5   ramp5 flag5 vdd 0 itc_detector
CRAMP_WIRE5  ramp5 0 8f

XMIRROR6 iin6 out6 vbpc vbn vdd 0 itc_mirror
VOUT6    out6 ramp6 0
XINTEGRATOR6 ramp6 rst 0 itc_integrator
XDETECTOR6   ramp6 flag6 vdd 0 itc_detector
CRAMP_WIRE6  ramp6 0 8f

XMIRROR7 iin7 out7 vbpc vbn vdd 0 itc_mirror
VOUT7    out7 ramp7 0
XINTEGRATOR7 ramp7 rst 0 itc_integrator
XDETECTOR7   ramp7 flag7 vdd 0 itc_detector
CRAMP_WIRE7  ramp7 0 8f

* Estimated wire loads of the schematic channels. The drawn array carries
* its own, so these stay in the bench.
CWIRE_GATE0 xmirror0.gate 0 10f
CWIRE_GATE1 xmirror1.gate 0 10f
CWIRE_GATE2 xmirror2.gate 0 10f
CWIRE_GATE3 xmirror3.gate 0 10f
CWIRE_GATE4 xmirror4.gate 0 10f
CWIRE_GATE5 xmirror5.gate 0 10f
CWIRE_GATE6 xmirror6.gate 0 10f
CWIRE_GATE7 xmirror7.gate 0 10f
CWIRE_IIN0  iin0 0 20f
CWIRE_IIN1  iin1 0 20f
CWIRE_IIN2  iin2 0 20f
CWIRE_IIN3  iin3 0 20f
CWIRE_IIN4  iin4 0 20f
CWIRE_IIN5  iin5 0 20f
CWIRE_IIN6  iin6 0 20f
CWIRE_IIN7  iin7 0 20f

* flags load the tree; its own frame controls idle and its outputs float
XTREE flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 0 0
+     tree_rst done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.control
set num_threads=1
save v(vdd) v(rst)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+ i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)
tran 0.5n 1u
set filetype=binary
write mirror_step.raw v(vdd) v(rst)
+ i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+ i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)
.endc
.end
