.subckt kaosa_beat CLOCK SAMPLE BEAT VDD VSS

* BEAT FLIP-FLOP
* The ROM clock itself is sampled, not the clock probe's hold node, so nothing loads C2.
* The flip-flop's D input adds about 2 fF to the clock node.
XFF SAMPLE CLOCK VSS VSS VDD VDD BEAT sky130_fd_sc_hd__dfxtp_1
* estimated wire from the phase generator
CWS SAMPLE VSS 2f

.ends kaosa_beat
