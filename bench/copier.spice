copier: copy against input and pin voltage of one dynamic mirror

* ---------------------------------------------------------------------------
* copier.spice    copy gain and pin headroom of one channel's copiers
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
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* ---------------------------------------------------------------------------
* Frame controls
* ---------------------------------------------------------------------------
* As the sequencer drives them: PHASE toggles and SAMPLE rises at clock 0,
* the ramp is reset from clock 0 to clock 3, SAMPLE falls at clock 15.

VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSA    sa_src  sample 50
VRR    rr_src  0 pulse(0 {vdd} 0 200p 200p {3*clock-200p} {frame})
RRR    rr_src  ramp_reset 50

XDRIVERS phase sample sia sib sda sdb sdan sdbn soa sob vdd 0 lta_copier_drivers
XRST1  ramp_reset rstn vdd 0 lta_inv
XRST2  rstn       rst  vdd 0 lta_inv wn=1 wp=2

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Each value is held for three frames, so the last two conversions of a
* value come from copier A and copier B after both have sampled it. The
* first value has a fourth frame, because each copier's first sample
* starts from the operating point.
*   frames 0-3 1.00 uA, 4-6 1.02 uA, 7-9 5.00 uA, 10-12 5.10 uA, 13-15 5.5 uA

IIN    iin 0 pwl(0 1.00u
+ {4*frame} 1.00u {4*frame+1n} 1.02u
+ {7*frame} 1.02u {7*frame+1n} 5.00u
+ {10*frame} 5.00u {10*frame+1n} 5.10u
+ {13*frame} 5.10u {13*frame+1n} 5.5u)
RSRC   iin 0 100meg
CSRC   iin 0 100f

* channel; the copy is each copier device's own current
XMIRROR     iin ramp sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_mirror
XINTEGRATOR ramp rst 0 itc_integrator
XDETECTOR   ramp flag vdd 0 itc_detector

* estimated wire loads
CWIRE_IIN   iin  0 20f
CWIRE_RAMP  ramp 0 20f
CWIRE_GA    xmirror.ga   0 5f
CWIRE_GB    xmirror.gb   0 5f

* The copy moves by a few tenths of a percent with the time step, because
* the charge that the diode switch leaves on the hold node depends on how
* its gate edge is resolved. With reltol 1e-4 and a 0.05 ns step the
* copies of A and B agree within 0.001 points; at the default reltol and
* 0.2 ns single copies jumped by up to 0.34 points.
.control
set num_threads=1
option reltol=1e-4
.option savecurrents
save v(vdd) v(iin) v(ramp) v(phase)
+ @m.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
tran 0.05n 4.25u
set filetype=binary
write copier.raw v(vdd) v(iin) v(ramp) v(phase)
+ @m.xmirror.xa.xm.msky130_fd_pr__pfet_01v8[id] @m.xmirror.xb.xm.msky130_fd_pr__pfet_01v8[id]
.endc
.end
