* ---------------------------------------------------------------------------
* mintree.spice    eight-input loser-take-all macro, analog top
* ---------------------------------------------------------------------------
.include lta_bias.spice
.include itc_array.spice
.include lta_tree.spice

.subckt mintree IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7 IBIAS
+ RAMP_RESET CLEAR PHASE SAMPLE DONE VALID ADDR_Q2 ADDR_Q1 ADDR_Q0 BIAS_OK VDD VSS

XBIAS  IBIAS VBPC BIAS_OK VDD VSS lta_bias

XARRAY IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7
+      FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7
+      RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_array

XTREE  FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7
+      RAMP_RESET CLEAR PHASE SAMPLE RST SIA SIB SDA SDB SDAN SDBN SOA SOB
+      DONE VALID ADDR_Q2 ADDR_Q1 ADDR_Q0 VDD VSS lta_tree

.ends mintree
