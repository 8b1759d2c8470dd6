.subckt rom_column CLK A0 A1 A2 DOUT BL BLREF SE CLKI VDD VSS
XBITLINE BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 CLKI VDD VSS rom_bitline
XREFLINE BLREF REFWL CLKI VDD VSS rom_refline
XPERIPH CLK A0 A1 A2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 REFWL BL BLREF SE CLKI DOUT VDD VSS rom_periph
.ends
