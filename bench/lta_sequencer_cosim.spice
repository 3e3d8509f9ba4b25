* ---------------------------------------------------------------------------
* lta_sequencer_cosim.spice    conversion sequencer in d_cosim with bridges
* ---------------------------------------------------------------------------

* The library is built by make cosim. Sign-off replaces $ROOT with the
* project's root when it writes the deck, and ngspice itself does not, so a
* deck run by hand needs the path filled in first.

* make cosim writes this file after a good build. d_cosim only warns when it
* cannot load its library and the run goes on with every output low, so the
* include turns a missing build into an ngspice error.
.include $ROOT/build/cosim/lta_sequencer_cosim_built.spice

.subckt lta_sequencer_ng CLK RST_N ENABLE BIAS_OK VALID ADDR_Q2 ADDR_Q1 ADDR_Q0
+ RAMP_RESET CLEAR PHASE SAMPLE ADDRESS2 ADDRESS1 ADDRESS0 READY TIMEOUT FRAME
+ VDD VSS

* Input thresholds
* One threshold at half the supply. The bridge adds 1 ps, so every edge
* reaches the logic where it crosses.
.model lta_sequencer_input adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 1p
+ fall_delay = 1p

ainput [%vd(CLK VSS) %vd(RST_N VSS) %vd(ENABLE VSS) %vd(BIAS_OK VSS)
+       %vd(VALID VSS) %vd(ADDR_Q2 VSS) %vd(ADDR_Q1 VSS) %vd(ADDR_Q0 VSS)]
+      [d_clk d_rst_n d_enable d_bias_ok d_valid d_addr_q2 d_addr_q1 d_addr_q0]
+      lta_sequencer_input

* Sequencer
* delay is the clock-to-output time of the synthesised flops with their
* output buffers.
.model lta_sequencer_logic d_cosim
+ simulation = "$ROOT/build/cosim/lta_sequencer_cosim.so"
+ delay      = 500p

alogic [d_clk d_rst_n d_enable d_bias_ok d_valid d_addr_q2 d_addr_q1 d_addr_q0]
+      [d_ramp_reset d_clear d_phase d_sample d_address2 d_address1 d_address0
+       d_ready d_timeout d_frame]
+      lta_sequencer_logic

* Output drivers
* The sequencer's supply current is taken from the flow's power report, so
* VDD carries no current here.
.model lta_sequencer_output dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 200p
+ t_fall     = 200p

aoutput [d_ramp_reset d_clear d_phase d_sample d_address2 d_address1 d_address0
+        d_ready d_timeout d_frame]
+       [%vd(RAMP_RESET VSS) %vd(CLEAR VSS) %vd(PHASE VSS) %vd(SAMPLE VSS)
+        %vd(ADDRESS2 VSS) %vd(ADDRESS1 VSS) %vd(ADDRESS0 VSS)
+        %vd(READY VSS) %vd(TIMEOUT VSS) %vd(FRAME VSS)]
+       lta_sequencer_output

.ends lta_sequencer_ng
