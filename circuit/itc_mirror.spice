* ---------------------------------------------------------------------------
* itc_mirror.spice    ping-pong dynamic current mirror, two copiers
* ---------------------------------------------------------------------------

* One copier. Diode-connected (SI and SD on) it samples the input; with its
* gate held (SD off) and SO on it delivers the same current into OUT. The
* hold node has two ports, G on the copier device and H on the diode
* switch, which the mirror ties together; a loop-gain bench opens the
* sampling loop between them.
.subckt itc_copier IIN OUT SI SD SDN SO G H VBPC VDD VSS

* copier device
* W/L 20 holds it in weak inversion up to 5.5 uA, which keeps the pin, its
* own gate, at 0.4 V or more at ss_cold. Its 0.3 pF of gate is the only
* hold capacitance and settles at 1 uA with tau of 11 to 15 ns. Its
* threshold mismatch drops out, since one device samples and delivers.
XM   M    G    VDD  VDD  sky130_fd_pr__pfet_01v8     w=40   l=2    ad=11.6  as=11.6  pd=80.58 ps=80.58

* cascode
* low VT for headroom; holds M at one voltage while sampling and delivering
XC   D    VBPC M    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* input switch
* carries the pin current at 13 to 39 mV; 0.5 um long, because off it sits
* between the pin and a node that rides up with the ramp
XSI  IIN  SI   D    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* diode switch with its half-size dummy
* Minimum length: its channel charge sets the gain error and its change
* across a 2% step. The dummy on the complementary phase takes back about
* half of it.
XSD  D    SD   H    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XSDD H    SDN  H    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* output switch
* Low VT, so that it conducts fully at the 0.56 to 0.65 V trip at ss_cold,
* where a standard NMOS bends the ramp. 0.5 um long for its leakage while
* the twin's ramp is high.
XSO  D    SO   OUT  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends itc_copier

.subckt itc_mirror IIN OUT SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS
XA IIN OUT SIA SDA SDAN SOA GA GA VBPC VDD VSS itc_copier
XB IIN OUT SIB SDB SDBN SOB GB GB VBPC VDD VSS itc_copier
.ends itc_mirror
