model_sample: held gates of copier A after one frame of sampling

* ---------------------------------------------------------------------------
* model_sample.spice    one sample of every channel, extracted array
* ---------------------------------------------------------------------------
.include $ROOT/circuit/lta_bias.spice
.include $ROOT/circuit/lta_tree.spice

.param frame=250n clock={frame/16}

* supply and reference
VDD    vdd    0 {vdd}
IBIAS  ibias  0 2u
RBIAS  ibias  0 100meg
CBIAS  ibias  0 100f
XBIAS  ibias vbpc bias_ok vdd 0 lta_bias

* Frame controls through 50 Ohm. Copier A samples through frame 0 and is
* frozen at clock 15; PHASE then hands it to the ramp, which stays in reset,
* so its gate has taken the swap's kick when the run ends at clock 2.
VRR    rr_src  0 {vdd}
RRR    rr_src  ramp_reset 50
VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {2*frame} {4*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pwl(0 {vdd} {15*clock} {vdd} {15*clock+200p} 0)
RSA    sa_src  sample 50

XDRIVERS phase sample sia sib sda sdb sdan sdbn soa sob vdd 0 lta_copier_drivers
XRST1  ramp_reset rstn vdd 0 lta_inv
XRST2  rstn       rst  vdd 0 lta_inv wn=1 wp=2

* inputs
IIN0   iin0 0 {iin}
RSRC0  iin0 0 100meg
CSRC0  iin0 0 100f
IIN1   iin1 0 {iin}
RSRC1  iin1 0 100meg
CSRC1  iin1 0 100f
IIN2   iin2 0 {iin}
RSRC2  iin2 0 100meg
CSRC2  iin2 0 100f
IIN3   iin3 0 {iin}
RSRC3  iin3 0 100meg
CSRC3  iin3 0 100f
IIN4   iin4 0 {iin}
RSRC4  iin4 0 100meg
CSRC4  iin4 0 100f
IIN5   iin5 0 {iin}
RSRC5  iin5 0 100meg
CSRC5  iin5 0 100f
IIN6   iin6 0 {iin}
RSRC6  iin6 0 100meg
CSRC6  iin6 0 100f
IIN7   iin7 0 {iin}
RSRC7  iin7 0 100meg
CSRC7  iin7 0 100f

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_array

.csparam tstop={frame+2*clock}

.control
set num_threads=1
save v(vdd) $HELD
tran 0.2n $&tstop
set filetype=binary
write model_sample.raw v(vdd) $HELD
.endc
.end
