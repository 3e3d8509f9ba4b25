* ---------------------------------------------------------------------------
* itc_array.spice    eight converter channels
* ---------------------------------------------------------------------------
.include itc_channel.spice

.subckt itc_array IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7
+ RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS

XCH0 IIN0 FLAG0 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH1 IIN1 FLAG1 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH2 IIN2 FLAG2 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH3 IIN3 FLAG3 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH4 IIN4 FLAG4 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH5 IIN5 FLAG5 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH6 IIN6 FLAG6 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel
XCH7 IIN7 FLAG7 RST SIA SIB SDA SDB SDAN SDBN SOA SOB VBPC VDD VSS itc_channel

.ends itc_array
