model_delay: extracted array at equal inputs, ramp start to flag

* ---------------------------------------------------------------------------
* model_delay.spice    conversion delay of the extracted array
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

* frame controls through 50 Ohm, as the sequencer gives them
VRR    rr_src  0 pulse(0 {vdd} 0 200p 200p {3*clock-200p} {frame})
RRR    rr_src  ramp_reset 50
VCLR   clr_src 0 pulse(0 {vdd} {2*clock} 200p 200p {clock-200p} {frame})
RCLR   clr_src clear 50
VPH    ph_src  0 pulse(0 {vdd} {frame} 200p 200p {frame-200p} {2*frame})
RPH    ph_src  phase 50
VSA    sa_src  0 pulse(0 {vdd} 0 200p 200p {15*clock-200p} {frame})
RSA    sa_src  sample 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Every channel holds iin. Copier A samples it in frame 0, and frame 1
* converts that sample.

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

* ---------------------------------------------------------------------------
* Array and tree
* ---------------------------------------------------------------------------

XARRAY iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+      flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7
+      rst sia sib sda sdb sdan sdbn soa sob vbpc vdd 0 itc_array
XTREE  flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 ramp_reset clear phase sample
+      rst sia sib sda sdb sdan sdbn soa sob done valid addr_q2 addr_q1 addr_q0 vdd 0 lta_tree

.csparam tstop={2*frame}

.control
set num_threads=1
save v(vdd) v(rst) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 0.2n $&tstop
set filetype=binary
write model_delay.raw v(vdd) v(rst) v(flag0) v(flag1) v(flag2) v(flag3)
+ v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
