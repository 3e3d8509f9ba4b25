* ---------------------------------------------------------------------------
* lta_tree.spice    time-comparator tree, decision latch, encoder and drivers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
* Every PMOS is drawn at L = 0.18 um. At 0.15 um pfet_01v8 leaks about 60
* times more (0.3 nA/um at tt, 30 nA/um at ff_hot), which alone would set the
* idle current of the tree, for 20% less drive.

* Minimum NMOS, PMOS twice as wide
.subckt lta_inv A Y VDD VSS wn=0.42 wp=0.84 nlen=0.15 plen=0.18
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends lta_inv

* Each input sits once at the top and once at the bottom of a stack, so the
* output falls equally fast whichever input rises last and both inputs carry
* the same gate load. The two stacks of 0.5 um pull down like one 0.5 um
* device.
.subckt lta_nand_balanced A B Y VDD VSS
XMPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 Y  A n1  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN3 Y  B n2  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN4 n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lta_nand_balanced

* Series NMOS doubled to match the inverter
.subckt lta_nand A B Y VDD VSS
XMPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA Y  A n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lta_nand

* Series PMOS doubled to match the inverter
.subckt lta_nor A B Y VDD VSS
XMPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB Y  B n1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lta_nor

* Transmission gate, conducting while N is high and P is low, minimum devices
.subckt lta_pass A Y N P VDD VSS
XMN A N Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP A P Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lta_pass

* Inverting multiplexer, Y = not (S ? D1 : D0). The output inverter is
* doubled to drive a pin or the next multiplexer.
.subckt lta_mux_inv S D0 D1 Y VDD VSS
XS  S  sn VDD VSS lta_inv
XT0 D0 m  sn S  VDD VSS lta_pass
XT1 D1 m  S  sn VDD VSS lta_pass
XO  m  Y  VDD VSS lta_inv wn=0.84 wp=1.68
.ends lta_mux_inv

* ---------------------------------------------------------------------------
* Flip-flops
* ---------------------------------------------------------------------------

* Arbiter flip-flop, rising edge, Q = not DN, no reset. Static master and
* slave with transmission gates, minimum devices throughout.
* The master feedback and the slave run on a clock two inverters later than
* the input gate. The input is then cut off before the feedback closes, so a
* late D cannot fight a feedback node that still holds the old level. That
* fight pulled the master back to its balance point and stretched near ties
* to over a nanosecond at ss_cold. The slave is fed through its own inverter
* (XB) so that the level it held in the previous frame cannot kick the master
* either, which gave the decision point a memory of several picoseconds.
.subckt lta_arbiter_dff DN CK Q VDD VSS
XC1 CK    clkb  VDD VSS lta_inv
XC2 clkb  clk   VDD VSS lta_inv
XC3 clk   lateb VDD VSS lta_inv
XC4 lateb late  VDD VSS lta_inv

XI  DN  d   VDD VSS lta_inv
XT1 d   m   clkb clk   VDD VSS lta_pass
XM1 m   mn  VDD VSS lta_inv
XM2 mn  mf  VDD VSS lta_inv
XT2 mf  m   late lateb VDD VSS lta_pass

XB  mn  mb  VDD VSS lta_inv
XT3 mb  s   late lateb VDD VSS lta_pass
XS1 s   sn  VDD VSS lta_inv
XS2 sn  sf  VDD VSS lta_inv
XT4 sf  s   lateb late VDD VSS lta_pass

XO  sn  Q   VDD VSS lta_inv
.ends lta_arbiter_dff

* Latch flip-flop, rising edge, asynchronous clear to Q = 0. CLR and CLRN
* come from one buffer. Both stages are forced, so every node is defined
* while CLR is high, whatever the clock.
.subckt lta_latch_dff D CK CLR CLRN Q VDD VSS
XC1 CK   clkb VDD VSS lta_inv
XC2 clkb clk  VDD VSS lta_inv

XT1 D   m   clkb clk  VDD VSS lta_pass
XM1 m   CLRN mn VDD VSS lta_nand
XM2 mn  mf  VDD VSS lta_inv
XT2 mf  m   clk  clkb VDD VSS lta_pass

XT3 mn  s   clk  clkb VDD VSS lta_pass
XS1 s   CLR sn  VDD VSS lta_nor
XS2 sn  sf  VDD VSS lta_inv
XT4 sf  s   clkb clk  VDD VSS lta_pass

XO  s   Q   VDD VSS lta_inv
.ends lta_latch_dff

* ---------------------------------------------------------------------------
* Time comparator
* ---------------------------------------------------------------------------
* Y is the later of A and B. Q = 1 when A came first, so the winner is B.

.subckt lta_comparator A B Y Q VDD VSS

* later flag, doubled inverter for the next comparator's two inputs
XAND1 A B yn VDD VSS lta_nand_balanced
XAND2 yn Y VDD VSS lta_inv wn=0.84 wp=1.68

* equal receivers, each loaded by one minimum inverter
XRA A  an VDD VSS lta_inv
XRB B  bn VDD VSS lta_inv

* Setup compensation, on the clock path only. XD1 matches the data input
* inverter of the flip-flop, so both receivers see the same load and the
* decision point does not move with the edge rate of the flags. The dummy
* gate XDL then delays the clock by the setup time, and its size sets the
* decision point near zero skew at every corner.
XD1 bn ck    VDD VSS lta_inv
XDL ck dummy VDD VSS lta_inv wn=0.42 wp=0.42

XFF an ck Q VDD VSS lta_arbiter_dff
.ends lta_comparator


* ---------------------------------------------------------------------------
* Copier switch drivers
* ---------------------------------------------------------------------------
* Four taps of PHASE, P0 to P3, each about two long inverters apart, order
* the swap at every frame start. When PHASE rises (A stops sampling, B
* starts) the lines move in this order, and the reverse when it falls:
*   P0  SOB off, so B's drain leaves the ramp
*   P1  SIB on, so the pin is never left open (make before break)
*   P2  SIA off
*   P3  SOA on, and SDB may close
* SAMPLE rises with PHASE at clock 0, so its rise is delayed past the taps
* before it can close a diode switch; its fall at clock 15 opens the diode
* switch of the sampling copier after two gates.
.subckt lta_copier_drivers PHASE SAMPLE SIA SIB SDA SDB SDAN SDBN SOA SOB VDD VSS

* phase taps
XP0A PHASE p0n VDD VSS lta_inv
XP0B p0n   p0  VDD VSS lta_inv
XP1A p0    d1  VDD VSS lta_inv nlen=0.35 plen=0.35
XP1B d1    p1  VDD VSS lta_inv nlen=0.35 plen=0.35
XP2A p1    d2  VDD VSS lta_inv nlen=0.35 plen=0.35
XP2B d2    p2  VDD VSS lta_inv nlen=0.35 plen=0.35
XP3A p2    p3n VDD VSS lta_inv nlen=0.35 plen=0.35
XP3B p3n   p3  VDD VSS lta_inv nlen=0.35 plen=0.35

* Sample enable, rising well after every tap and falling at once. Its
* delay of 28 long inverters lets SAMPLE lead PHASE by about a
* nanosecond at ff_hot before the copier that has just frozen could see
* its diode switch close again.
XS1 SAMPLE s1 VDD VSS lta_inv nlen=0.35 plen=0.35
XS2 s1     s2 VDD VSS lta_inv nlen=0.35 plen=0.35
XS3 s2     s3 VDD VSS lta_inv nlen=0.35 plen=0.35
XS4 s3     s4 VDD VSS lta_inv nlen=0.35 plen=0.35
XS5 s4     s5 VDD VSS lta_inv nlen=0.35 plen=0.35
XS6 s5     s6 VDD VSS lta_inv nlen=0.35 plen=0.35
XS7 s6     s7 VDD VSS lta_inv nlen=0.35 plen=0.35
XS8 s7     s8 VDD VSS lta_inv nlen=0.35 plen=0.35
XS9 s8     s9 VDD VSS lta_inv nlen=0.35 plen=0.35
XS10 s9     s10 VDD VSS lta_inv nlen=0.35 plen=0.35
XS11 s10    s11 VDD VSS lta_inv nlen=0.35 plen=0.35
XS12 s11    s12 VDD VSS lta_inv nlen=0.35 plen=0.35
XS13 s12    s13 VDD VSS lta_inv nlen=0.35 plen=0.35
XS14 s13    s14 VDD VSS lta_inv nlen=0.35 plen=0.35
XS15 s14    s15 VDD VSS lta_inv nlen=0.35 plen=0.35
XS16 s15    s16 VDD VSS lta_inv nlen=0.35 plen=0.35
XS17 s16    s17 VDD VSS lta_inv nlen=0.35 plen=0.35
XS18 s17    s18 VDD VSS lta_inv nlen=0.35 plen=0.35
XS19 s18    s19 VDD VSS lta_inv nlen=0.35 plen=0.35
XS20 s19    s20 VDD VSS lta_inv nlen=0.35 plen=0.35
XS21 s20    s21 VDD VSS lta_inv nlen=0.35 plen=0.35
XS22 s21    s22 VDD VSS lta_inv nlen=0.35 plen=0.35
XS23 s22    s23 VDD VSS lta_inv nlen=0.35 plen=0.35
XS24 s23    s24 VDD VSS lta_inv nlen=0.35 plen=0.35
XS25 s24    s25 VDD VSS lta_inv nlen=0.35 plen=0.35
XS26 s25    s26 VDD VSS lta_inv nlen=0.35 plen=0.35
XS27 s26    s27 VDD VSS lta_inv nlen=0.35 plen=0.35
XS28 s27    s28 VDD VSS lta_inv nlen=0.35 plen=0.35
XSE SAMPLE s28 senn VDD VSS lta_nand
XSI senn   sen VDD VSS lta_inv

* output switches, on between P3 and P0 of the next swap
XOA p0   p3   soan VDD VSS lta_nand
XOAD soan SOA VDD VSS lta_inv wn=1 wp=2
XOB p0   p3   sob0 VDD VSS lta_nor
XOBI sob0 sobn VDD VSS lta_inv
XOBD sobn SOB VDD VSS lta_inv wn=1 wp=2

* input switches, on from P1 of one swap to P2 of the next
XIA p1   p2   sia0 VDD VSS lta_nand
XIAI sia0 sian VDD VSS lta_inv
XIAD sian SIA VDD VSS lta_inv wn=1 wp=2
XIB p1   p2   sib0 VDD VSS lta_nor
XIBD sib0 SIB VDD VSS lta_inv wn=1 wp=2

* Diode switches and their dummies. A copier's diode switch may close only
* while P0 and P3 both give its own sampling phase, so it opens at P0, the
* first tap of a swap, three taps before its own output switch closes.
XBH soan both VDD VSS lta_inv
XDA sen  sob0 sdan0 VDD VSS lta_nand
XDAD sdan0 SDA  VDD VSS lta_inv wn=1 wp=2
XDAC SDA   SDAN VDD VSS lta_inv wn=0.84 wp=1.68
XDB sen  both sdbn0 VDD VSS lta_nand
XDBD sdbn0 SDB  VDD VSS lta_inv wn=1 wp=2
XDBC SDB   SDBN VDD VSS lta_inv wn=0.84 wp=1.68
.ends lta_copier_drivers

* ---------------------------------------------------------------------------
* Tree
* ---------------------------------------------------------------------------

.subckt lta_tree FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7
+ RAMP_RESET CLEAR PHASE SAMPLE RST SIA SIB SDA SDB SDAN SDBN SOA SOB
+ DONE VALID ADDR_Q2 ADDR_Q1 ADDR_Q0 VDD VSS

* flag wires from the detectors, estimated
CW0 FLAG0 VSS 20f
CW1 FLAG1 VSS 20f
CW2 FLAG2 VSS 20f
CW3 FLAG3 VSS 20f
CW4 FLAG4 VSS 20f
CW5 FLAG5 VSS 20f
CW6 FLAG6 VSS 20f
CW7 FLAG7 VSS 20f

* comparators
XC01   FLAG0 FLAG1 y01   q01   VDD VSS lta_comparator
XC23   FLAG2 FLAG3 y23   q23   VDD VSS lta_comparator
XC45   FLAG4 FLAG5 y45   q45   VDD VSS lta_comparator
XC67   FLAG6 FLAG7 y67   q67   VDD VSS lta_comparator
XC0123 y01   y23   y0123 q0123 VDD VSS lta_comparator
XC4567 y45   y67   y4567 q4567 VDD VSS lta_comparator
XCROOT y0123 y4567 DONE  qroot VDD VSS lta_comparator

* Latch clock. DONE is delayed by long inverters, about 0.85 ns at tt and
* 1.3 ns at ss_cold, so that a root arbiter left near balance by a tie has
* resolved before the latch samples it. Its regeneration is slow at ss_cold,
* where the minimum inverters switch close to subthreshold.
XL1 DONE l1    VDD VSS lta_inv nlen=0.35 plen=0.35
XL2 l1   l2    VDD VSS lta_inv nlen=0.35 plen=0.35
XL3 l2   l3    VDD VSS lta_inv nlen=0.35 plen=0.35
XL4 l3   l4    VDD VSS lta_inv nlen=0.35 plen=0.35
XL5 l4   l5    VDD VSS lta_inv nlen=0.35 plen=0.35
XL6 l5   l6    VDD VSS lta_inv nlen=0.35 plen=0.35
XL7 l6   l7    VDD VSS lta_inv nlen=0.35 plen=0.35
XL8 l7   l8    VDD VSS lta_inv nlen=0.35 plen=0.35
XL9 l8   l9    VDD VSS lta_inv
XLA l9   latch VDD VSS lta_inv wn=0.84 wp=1.68

* clear buffer, doubled for eight flip-flops
XK1 CLEAR clrn VDD VSS lta_inv
XK2 clrn  clr  VDD VSS lta_inv wn=0.84 wp=1.68

* decision latch
XQ01   q01   latch clr clrn l01    VDD VSS lta_latch_dff
XQ23   q23   latch clr clrn l23    VDD VSS lta_latch_dff
XQ45   q45   latch clr clrn l45    VDD VSS lta_latch_dff
XQ67   q67   latch clr clrn l67    VDD VSS lta_latch_dff
XQ0123 q0123 latch clr clrn l0123  VDD VSS lta_latch_dff
XQ4567 q4567 latch clr clrn l4567  VDD VSS lta_latch_dff
XQROOT qroot latch clr clrn lroot  VDD VSS lta_latch_dff
XQV    VDD   latch clr clrn lvalid VDD VSS lta_latch_dff

* encoder and output buffers, doubled for the sequencer inputs
XE2  lroot  a2n     VDD VSS lta_inv
XE2O a2n    ADDR_Q2 VDD VSS lta_inv wn=0.84 wp=1.68
XE1  lroot  l0123 l4567 a1n VDD VSS lta_mux_inv
XE1O a1n    ADDR_Q1 VDD VSS lta_inv wn=0.84 wp=1.68
XEL  l0123  l01  l23   lown    VDD VSS lta_mux_inv
XEH  l4567  l45  l67   highn   VDD VSS lta_mux_inv
XE0  lroot  lown highn ADDR_Q0 VDD VSS lta_mux_inv
XV1  lvalid validn  VDD VSS lta_inv
XV2  validn VALID   VDD VSS lta_inv wn=0.84 wp=1.68

* RST drives eight reset-switch gates (16 fF), sized for edges of 200 to
* 500 ps. The wire across the array is estimated here.
CWR RST VSS 30f
XRST1 RAMP_RESET rstn VDD VSS lta_inv
XRST2 rstn       RST  VDD VSS lta_inv wn=1   wp=2

* copier switch lines along the array, estimated
CWSIA SIA VSS 30f
CWSIB SIB VSS 30f
CWSDA SDA VSS 30f
CWSDB SDB VSS 30f
CWSDAN SDAN VSS 30f
CWSDBN SDBN VSS 30f
CWSOA SOA VSS 30f
CWSOB SOB VSS 30f
XDRIVERS PHASE SAMPLE SIA SIB SDA SDB SDAN SDBN SOA SOB VDD VSS lta_copier_drivers
.ends lta_tree
