* ---------------------------------------------------------------------------
* lta_bias.spice    cascode and sink bias from the 2 uA reference
* ---------------------------------------------------------------------------

.subckt lta_bias IBIAS VBPC VBN VDD VSS

* reference diode
* carries the 2 uA drawn out of IBIAS
XR   IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink bias
* 1.5 uA into the diode, whose length matches the mirrors' sinks (4 uA)
XRV  VBN   IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=3 ad=1.62 as=1.62 pd=11.78 ps=11.78

* cascode bias
* a W/L 1/4 standard-VT diode at 0.7 uA puts VBPC at 0.34 V at ss_cold,
* 0.55 V at tt and 0.80 V at ff_hot, so that the matched drains stay
* 0.36 V or more from VDD at 5.5 uA
XB   VBPC  VBPC  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB  VBPC  VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=3 ad=0.81 as=0.81 pd=6.18 ps=6.18

* Bias-lost guard. Without the reference VBN only sags to 0.1 to 0.45 V and
* the followers still hold the gates, so the mirrors would keep running.
* XDT outvotes the weak XDL only when VBN is up; otherwise BIASN rises and
* XPU lifts VBPC to VDD, which turns every cascode off.
XDT  BIASN VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL  BIASN VBN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP  BIASOK BIASN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON  BIASOK BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU  VBPC  BIASOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* MOS gate capacitors of about 1.5 pF steady the two lines against the
* ramp resets and the slew assists of eight channels
XDN  VSS   VBN   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP  VDD   VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends lta_bias
