* ---------------------------------------------------------------------------
* lta_bias.spice    copier cascode bias from the 2 uA reference
* ---------------------------------------------------------------------------

.subckt lta_bias IBIAS VBPC BIAS_OK VDD VSS

* reference diode
* Carries the 2 uA drawn out of IBIAS. Every gate on the pin is kept short
* and small (about 0.15 pF in all), because a lost reference reaches the
* guard only as fast as its own decaying current can charge the pin.
XR   IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS bias of the cascode diode and the catch, 1.5 uA
XRV  VBN   IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1.45 l=2 ad=0.42 as=0.42 pd=3.48 ps=3.48
XND  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=3 ad=1.62 as=1.62 pd=11.78 ps=11.78

* cascode bias
* A low-VT diode like the cascodes, so VBPC tracks their threshold and the
* copier drains sit 0.19 to 0.37 V below VDD at every corner, which keeps
* both the copier and its cascode saturated. W/L 1/4 at 1.5 uA.
XB   VBPC  VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB  VBPC  VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=3 ad=1.62 as=1.62 pd=11.78 ps=11.78

* VBPC catch
* XNB alone takes about 2 us at ss_cold to bring VBPC down from VDD once the
* reference returns. XBC copies the diode XB against the 0.08 uA of XHS, so
* CATCH is high only while the diode is starved, that is while VBPC lies
* above its level, and XCS then pulls VBPC down. An undershoot is short,
* because the diode returns it with a current that grows exponentially.
* XCG keeps the catch off while the guard holds VBPC at VDD. In normal use
* the diode carries 0.7 uA and the catch is off.
XBC  HELD  VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS  HELD  VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHP  CATCH HELD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHN  CATCH HELD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS  VBPC  CATCH PULL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCG  PULL  BIASOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Bias-lost guard
* A copy of the reference is set against a fixed current from a long NMOS
* with its gate on VDD. The pin carries 2 uA with the reference present and
* 7 to 12 nA when only the source's 100 MOhm draws on it. With the reference
* lost DET falls, BIASOK falls and XPU lifts VBPC to VDD, which turns every
* cascode off.

* reference copy, equal to XR
XGC  DET   IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fixed current of 0.18 to 0.52 uA over the crossings of the ranges, so
* the guard trips at 170 to 480 nA of pin current: 4 times below 2 uA or
* more, and 20 times above a lost reference or more. The trip sits above
* the geometric mean, because a higher trip catches a lost reference
* sooner. Twelve 0.42/15 devices in series make one 180 um device, since
* the kit's models stop at 20 um and 0.42/20 fails the ss parameter check.
XGS1  DET   VDD   FIX1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS2  FIX1  VDD   FIX2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS3  FIX2  VDD   FIX3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS4  FIX3  VDD   FIX4  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS5  FIX4  VDD   FIX5  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS6  FIX5  VDD   FIX6  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS7  FIX6  VDD   FIX7  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS8  FIX7  VDD   FIX8  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS9  FIX8  VDD   FIX9  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS10 FIX9  VDD   FIX10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS11 FIX10 VDD   FIX11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGS12 FIX11 VDD   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trip and drive
XTP  BIASN  DET   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN  BIASN  DET   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP  BIASOK BIASN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON  BIASOK BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU  VBPC   BIASOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* guard state to the sequencer
* A separate inverter drives the pin, so its wiring never loads BIASOK. The
* sequencer holds the ramps in reset while the bias is lost and for one
* whole frame after it returns.
XKP  BIAS_OK BIASN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XKN  BIAS_OK BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Decoupling. When a ramp passes the output switch's conduction limit, the
* copier's drain flies to VDD and its cascode turns off, which kicks VBPC
* through the cascode's gate. With 1.5 pF the kicks of seven channels
* near clock 15 moved the other copies by up to 2.4%, so four MOS gate
* capacitors hold about 6 pF, and the diode carries 1.5 uA, so VBPC both
* moves less and returns within a microsecond.
XDP1 VDD   VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP2 VDD   VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP3 VDD   VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDP4 VDD   VBPC  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends lta_bias
