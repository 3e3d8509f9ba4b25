* ---------------------------------------------------------------------------
* itc_detector.spice    two-inverter ramp threshold detector
* ---------------------------------------------------------------------------

.subckt itc_detector RAMP FLAG VDD VSS

* first inverter
* long devices: trip sigma about 1.5 mV a channel (0.34% between two
* channels) and a small crowbar current; the wide NMOS holds the trip near
* 0.61 V so that a 1 uA ramp crosses inside the window at the cap-high corner
XMN1 TRIP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 TRIP_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverter
* restores a sharp edge for the tree's arbiters
XMN2 FLAG TRIP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMP2 FLAG TRIP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends itc_detector
