.subckt kaosa_ctrl_io CLKS RST_N PSEL0 PSEL1 PEN CAL TEN RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3
+ CALM0 CALM1 CALM2 CALM3 VDD VSS

* INPUT BRIDGES
* Thresholds sit between the input levels of a CMOS gate at 1.62 V and at 1.98 V,
* and the band between them is kept narrow so that an edge is unknown for a few ps only.
.model kaosa_ctrl_adc adc_bridge in_low=0.85 in_high=0.95 rise_delay=10p fall_delay=10p
Ain [%vd(RST_N VSS) %vd(PSEL1 VSS) %vd(PSEL0 VSS) %vd(PEN VSS) %vd(CAL VSS) %vd(TEN VSS)]
+ [rst_n_d psel1_d psel0_d pen_d cal_d ten_d] kaosa_ctrl_adc
* The clock has no unknown band. Icarus takes both 0 to x and x to 1 as a posedge, so a
* clock edge through x clocked the register twice and cut its preset count short.
.model kaosa_ctrl_clock adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
Aclock [%vd(CLKS VSS)] [clks_d] kaosa_ctrl_clock

* REGISTER
* The model kaosa_ctrl_cosim is defined by the deck, because it names the compiled
* simulation by its path. Vector ports are passed most significant bit first.
Actrl [clks_d rst_n_d psel1_d psel0_d pen_d cal_d ten_d]
+ [run3_d run2_d run1_d run0_d sel3_d sel2_d sel1_d sel0_d calm3_d calm2_d calm1_d calm0_d]
+ kaosa_ctrl_cosim

* OUTPUT BRIDGES
* dac_bridge drives from node 0 to the deck's vdd parameter, so VSS must be the deck's ground.
.model kaosa_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Aout [run0_d run1_d run2_d run3_d sel0_d sel1_d sel2_d sel3_d calm0_d calm1_d calm2_d calm3_d]
+ [run0_a run1_a run2_a run3_a sel0_a sel1_a sel2_a sel3_a calm0_a calm1_a calm2_a calm3_a]
+ kaosa_ctrl_dac

* OUTPUT BUFFERS
* buf_2 gives a 110 ps rise (20 to 80%) into 20 fF at typical.
Xrun0 run0_a VSS VSS VDD VDD RUN0 sky130_fd_sc_hd__buf_2
Xrun1 run1_a VSS VSS VDD VDD RUN1 sky130_fd_sc_hd__buf_2
Xrun2 run2_a VSS VSS VDD VDD RUN2 sky130_fd_sc_hd__buf_2
Xrun3 run3_a VSS VSS VDD VDD RUN3 sky130_fd_sc_hd__buf_2
Xsel0 sel0_a VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
Xsel1 sel1_a VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
Xsel2 sel2_a VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
Xsel3 sel3_a VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
Xcalm0 calm0_a VSS VSS VDD VDD CALM0 sky130_fd_sc_hd__buf_2
Xcalm1 calm1_a VSS VSS VDD VDD CALM1 sky130_fd_sc_hd__buf_2
Xcalm2 calm2_a VSS VSS VDD VDD CALM2 sky130_fd_sc_hd__buf_2
Xcalm3 calm3_a VSS VSS VDD VDD CALM3 sky130_fd_sc_hd__buf_2
.ends
