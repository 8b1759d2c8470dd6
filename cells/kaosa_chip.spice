.include rom_column.spice
.include kaosa_ctrl_io.spice

.subckt kaosa_chip CLK A0 A1 A2 DOUT CLKS RST_N PSEL0 PSEL1 PEN CAL TEN VCAL IOUT BEAT
+ VDD VDDH VSS

* ROM READ PATH
XROM CLK A0 A1 A2 DOUT BL BLREF SE CLKI VDD VSS rom_column

* CONTROL
* The register takes the falling edge of CLKS, so its outputs change while phase 1
* is low and reach the 5 V latches while they are open.
XCLKSB CLKS VSS VSS VDD VDD CLKSB sky130_fd_sc_hd__inv_2
XCTRL CLKSB RST_N PSEL0 PSEL1 PEN CAL TEN RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3
+ CALM0 CALM1 CALM2 CALM3 VDD VSS kaosa_ctrl_io

* SAMPLER
XCORE BL BLREF SE CLKI CLKS RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3
+ CALM0 CALM1 CALM2 CALM3 VCAL IOUT BEAT VDD VDDH VSS kaosa_core

.ends kaosa_chip
