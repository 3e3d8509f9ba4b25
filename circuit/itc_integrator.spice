* ---------------------------------------------------------------------------
* itc_integrator.spice    ramp capacitor with NMOS reset switch
* ---------------------------------------------------------------------------

.subckt itc_integrator RAMP RST VSS

* ramp capacitor, top plate on the ramp
* 8.5 x 8.5 um gives about 150 fF, so a 1 uA ramp trips in the window
XCRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* reset switch
* W/L = 4 keeps the ramp within 10 mV of VSS at 5.5 uA at ss_cold;
* minimum length keeps the channel charge, and so the pedestal, near 2 mV
XMRST RAMP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends itc_integrator
