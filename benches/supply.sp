KAOSA probe 0 on a quiet DC node behind package and grid impedance, with the ROM reading and idle
.include $ROOT/cells/rom_column.spice

* DIE BEHIND ITS PACKAGE
* Each supply pad is reached through one bond wire of 2.5 mm, at the usual 1 nH/mm and
* 0.06 ohm/mm of 25 um gold wire. From the pad a trunk of met5, 20 um by 400 um at
* 29 mohm/sq, reaches the macro and splits into a ROM branch and a sampler branch of
* met4, 10 um by 200 um at 47 mohm/sq each. The sheet resistances are the kit's, from
* the extraction section of its Magic technology file. VDDH feeds the sampler alone.
* The 100 ohm across each wire damps its ringing above about 6 GHz, where trap
* integration otherwise stalls on the ROM's clock edges.
.subckt supply_die CLK A0 A1 A2 DOUT QUIET CLKS RUN0 SEL0 OFF VCAL IOUT VDDB VDDHB VSSB
Lvdd VDDB VDDW 2.5n
Rvddl VDDB VDDW 100
Rvdd VDDW VDDP 0.15
Lvddh VDDHB VDDHW 2.5n
Rvddhl VDDHB VDDHW 100
Rvddh VDDHW VDDHP 0.15
Lvss VSSB VSSW 2.5n
Rvssl VSSB VSSW 100
Rvss VSSW VSSP 0.15
Rvddt VDDP VDDJ 0.6
Rvddr VDDJ VDDROM 0.94
Rvdds VDDJ VDDSMP 0.94
Rvddht VDDHP VDDHJ 0.6
Rvddhs VDDHJ VDDHSMP 0.94
Rvsst VSSP VSSJ 0.6
Rvssr VSSJ VSSROM 0.94
Rvsss VSSJ VSSSMP 0.94

* ROM READ PATH
* The column's standard-cell rows carry decap cells, about 57 fF each.
XROM CLK A0 A1 A2 DOUT BL BLREF SE CLKI VDDROM VSSROM rom_column
XDCR0 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR1 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR2 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR3 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR4 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR5 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR6 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12
XDCR7 VSSROM VSSROM VDDROM VDDROM sky130_fd_sc_hd__decap_12

* SAMPLER
* Probe 0 is moved to the quiet node, and the others sit idle on their ROM nodes.
* BL then misses probe 0's few femtofarads, which changes the ROM's current very little.
XCORE QUIET BLREF SE CLKI CLKS RUN0 OFF OFF OFF SEL0 OFF OFF OFF OFF OFF OFF OFF VCAL IOUT
+ BEAT VDDSMP VDDHSMP VSSSMP kaosa_core
CQUIET QUIET VSSSMP 100f
CBEAT BEAT VSSSMP 2f
.ends supply_die

* BOARD SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}

* CLOCKS THROUGH 50 OHM
* The idle die gets no ROM clock and a static address.
Vclks clkssrc 0 pulse(0 {vdd} 0.5n 100p 100p 4.95n 10.1n)
Rclks clkssrc clks 50
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clksrc clk 50
Rclkidle 0 clkidle 50

* ADDRESS THROUGH 1 KOHM
* rows 0 and 1 in turn, which read 1 and 0
Va0 a0src 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
Ra0 a0src a0 1k
Roff off 0 1k

* CONTROL THROUGH 1 KOHM
* Probe 0 runs and is selected from the start. VCAL sits at 0 V with the calibration
* switch off.
Von on 0 {vdd}
Ron on run 1k
Ron2 on sel 1k
Vcal vcal 0 0

* QUIET NODE THROUGH 1 KOHM
* 1.0 V for 120 cycles, then 1.1 V from 2.5 ns before CLKS rises in cycle 120, to take
* the probe's slope and r from the idle die's readings.
Vin insrc 0 pwl(0 1.0 1210.0n 1.0 1210.1n 1.1)
Rin insrc quiet 1k
Rin2 insrc quiet2 1k

XBUSY clk a0 off off dout quiet clks run sel off vcal iout vdd vddh 0 supply_die
XIDLE clkidle off off off doutidle quiet2 clks run sel off vcal ioutidle vdd vddh 0 supply_die

* LOADS
Rload iout 0 50
Cload iout 0 2p
Rload2 ioutidle 0 50
Cload2 ioutidle 0 2p
XDOUT dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__buf_2
XDOUT2 doutidle 0 0 vdd vdd doutidle_next sky130_fd_sc_hd__buf_2

.save v(iout) v(ioutidle) v(dout) v(xbusy.vsssmp) v(xbusy.vddhsmp) v(xbusy.vddsmp)
.tran 100p 1334.0n
.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(iout) v(ioutidle) v(dout) v(xbusy.vsssmp) v(xbusy.vddhsmp) v(xbusy.vddsmp)
.endc
.end
