* ---------------------------------------------------------------------------
* itc_mirror.spice    cascoded PMOS input mirror with follower gate drive
* ---------------------------------------------------------------------------

.subckt itc_mirror IIN OUT VBPC VBN VDD VSS

* matched pair, input side
* 4 x 2.62/10.5 = 110 um2 and W/L 1.0: gm/I about 10 at 1 uA and gates at
* 0.16 V or more at 5.5 uA, ss_cold; each finger draws its own mismatch
XMI0 SRCI GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMI1 SRCI GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMI2 SRCI GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMI3 SRCI GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82

* matched pair, output side
XMO0 SRCO GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMO1 SRCO GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMO2 SRCO GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82
XMO3 SRCO GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2.62 l=10.5 ad=0.76 as=0.76 pd=5.82 ps=5.82

* cascodes
* low VT and W/L 4 keep the matched drains 0.38 V or more from VDD
XCI IIN VBPC SRCI VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCO OUT VBPC SRCO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower and its sink
* near weak inversion at 4 uA for the highest output conductance; the sink
* at W/L 4.5 saturates at 0.1 V. Both are sized for matching as well
XF  DF   IIN  GATE VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS  GATE VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=13.5 l=3 ad=3.92 as=3.92 pd=27.58 ps=27.58

* Slew assist. XPD carries the follower current, XPS copies a quarter of it
* against 0.6 uA from XNR. When the follower is cut off (the gates lag a
* rising input), SENSE falls and the limited
* pull-down (about 15 uA) takes the gates down until the follower conducts
* again. It is idle in steady state and draws nothing without VBN.
* XPD and XPS are 2 um long, because at 0.5 um their mismatch alone put the
* copy below the reference in 4 of 30 samples at ss_cold, so the assist ran
* in steady state. The copy is now about twice the reference.
XPD DF    DF    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPS SENSE DF    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR SENSE VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.2 l=3 ad=0.638 as=0.638 pd=4.98 ps=4.98
XAP PULL  SENSE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN PULL  SENSE VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPN GATE  PULL  LIM  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLM LIM   VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Compensation. VDD - IIN is 0.4 to 0.5 V at 1 uA and 0.7 to 0.8 V at
* 5.5 uA at every corner, so the low-VT MOS capacitor is near threshold at
* 1 uA and inverted at 5.5 uA. It adds about 0.18 pF at 1 uA, for a fast
* loop, and 0.41 pF at 5.5 uA, where the follower pole limits the phase
* margin. The MIM part sets the floor.
XCC IIN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCV VDD IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends itc_mirror
