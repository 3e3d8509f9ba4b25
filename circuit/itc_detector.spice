* ---------------------------------------------------------------------------
* itc_detector.spice    two-inverter ramp threshold detector
* ---------------------------------------------------------------------------

.subckt itc_detector RAMP FLAG VDD VSS

* first inverter
* long NMOS: its area sets the trip mismatch and keeps the crowbar current
* small. The minimum-width long PMOS is about ten times weaker, so the trip
* sits near the NMOS threshold and rises little with VDD, and its gate, which
* loads the ramp all the way up, is only 1.7 um2. A 1 uA ramp flags by
* 164 ns at ss, 1.98 V, 0 C with passives high, the latest of the ranges
XMN1 TRIP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 TRIP_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second inverter
* restores a sharp edge for the tree's arbiters
XMN2 FLAG TRIP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMP2 FLAG TRIP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends itc_detector
