# kaosa_ctrl

kaosa_ctrl is the control register of the sampler. It registers PSEL, PEN, CAL and TEN on the rising edge of its clock and drives RUN, SEL and CALM to the core. In the whole circuit that clock is CLKS through a kit inverter, so the register takes the falling edge of CLKS and its outputs reach the core's 5 V latches while phase 1 is low. Every output comes straight from a flop, so no input reaches an output within a cycle. The RTL is rtl/kaosa_ctrl.sv.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | sampling clock CLKS, 10.1 ns |
| rst_n | in | 1 | asynchronous reset, active low |
| psel | in | 2 | selected probe |
| pen | in | 1 | probe enable |
| cal | in | 1 | calibration of the selected probe |
| ten | in | 1 | trigger enable, keeps the clock probe 3 running |
| run | out | 4 | phases run on probe k |
| sel | out | 4 | probe k drives IOUT |
| calm | out | 4 | probe k in calibration |

## Behaviour

After each rising edge of clk the outputs are:

| Output | Value |
|---|---|
| sel[k] | pen and (psel == k) |
| run[k] | sel[k], and run[3] is also set while ten is high |
| calm[k] | sel[k], and either cal or the preset of probe k |

Reset clears every output to 0 at once, without waiting for a clock edge.

### Preset on VCAL

A probe whose C1 has been idle, or has just held the last level of a sweep, can sit near 0 V while its node is precharged to VDD. If M1 closed straight onto a floating bitline from there, the charge of C1 would pull the line down ahead of SE. On the schematic at slow_cold that cost 33 to 40 mV of sense margin, and the worst read kept 82.1 mV against the 100 mV budget (enable bench with tests/faults/ctrl_preset_unused.patch applied). The register therefore keeps CALM high on a probe for PRESET_CYCLES (3) cycles before M1 first tracks, so that M3 brings C1 and C2 towards VCAL first.

- The preset starts at the rising edge of clk that sets sel[k] with cal low, and at the edge that takes cal low while sel[k] stays set.
- calm[k] stays 1 at that edge and the next two, and falls at the fourth. M1 of probe k first closes in the track phase after that fourth edge.
- A cycle with cal high, or one in which the probe is not selected, starts the count again.
- A probe that runs only through ten (the clock probe while unselected) gets no preset and never sees calm.

Three cycles is the smallest count that leaves the first closing no dearer than a steady one. In the enable bench at slow_cold (schematic), the first closing of M1 cost 5.7 mV of margin after two cycles and none that the bench resolves after three. The ROM's own margin there is 117 to 126 mV, only 17 to 26 mV over the budget. The three cycles at VDD that the whole run keeps after each sweep can be these. The count is a 2-bit down-counter per probe, reloaded while the probe is unselected or calibrated.

### Enable sequence

The datasheet's sequence to start acquisition on probe k:

1. Set VCAL to VDD, the precharge level of the bitlines.
2. Set PSEL to k, set PEN and clear CAL in the same cycle, or clear CAL if probe k has just been calibrated.
3. Keep VCAL at VDD for the three cycles that follow. The readings of these cycles are VCAL's and are dropped.
4. M1 tracks from the fourth cycle, and reconstruction drops two more readings as after any change.

The same applies after a calibration sweep, which ends at -0.1 V. VCAL must be back at VDD by the cycle in which CAL is cleared.

CALM is one bit a probe. With CAL, PSEL = 0 and TEN set, RUN is 1001 and CALM is 0001, so the clock probe keeps sampling CLKI for BEAT through the whole calibration sweep. CALM[3] is set only when probe 3 itself is selected and calibrated.

The decode compares psel with each probe number. An unknown psel therefore gives unknown outputs in simulation, where an indexed write would have dropped it and shown a clean 0.

Reconstruction drops the first two samples after any change, which covers the one cycle of latency of the register. After the preset it drops two more. The beat-trigger conditioner (BEAT in, TRIG out) is not part of this revision.

Outside the flow, we read the RTL into Yosys (read_slang, synth, check -assert). It maps to 17 flops with asynchronous clear or set (nine output flops and four 2-bit preset counters) and 40 gates, and the check reports no problem and no latch. The stock OpenROAD flow is run by its own script.

## Benches

benches/logic.sh compiles both testbenches with `iverilog -g2012`, runs them with vvp in $SIGNOFF_DIR (or in a fresh temporary folder) and prints four figures. It exits non-zero when a compile or a simulation fails, when a figure line is missing, or when a bench made no check.

tb_kaosa_ctrl contains its own reference model, written as a case table rather than the compare-and-mask form of the RTL, with the preset as a count up of the cycles since the probe was last unselected or calibrated. Inputs change on the falling edge of clk. The outputs are compared with the model just after that change, which catches any path from an input to an output, and again just after the next rising edge. The sequence is:

- reset, then every psel with pen on and off, cal on and off, ten on and off, each held for two cycles;
- the R7 case, with TEN held high through 80 cycles (eight VCAL levels of ten cycles) of calibration of probe 0, checking RUN = 1001 and CALM = 0001 at every cycle including the presets before and after, and that CALM[3] never rises from the selection of probe 0 to two cycles after its preset ends;
- calibration of probe 3 itself, where CALM = 1000 is correct;
- the preset: probe 0 selected from idle and then probe 1, each with CALM high for exactly three cycles and low after, a single cycle of CAL that starts the count again, and TEN alone, which gives no CALM;
- 4000 random cycles from a fixed seed, each set of inputs held for 1 to 16 cycles so that presets both run out and are cut short, with a reset pulse in mid-cycle about once in 64 cycles.

tb_kaosa_ctrl_reset runs 40 rounds. In each round all inputs are held at x for two clock edges, so the flops hold x when reset arrives and only the asynchronous clear can remove it. rst_n then falls at a random point within the cycle, and the outputs are sampled 0.2 ns later. Reset is held for two to five cycles while every input bit is driven to 0, 1, x or z at random. It is released in mid-cycle with known random inputs, and 20 more cycles follow. Every output bit that is x or z counts in unknown_outputs, at every sample from the fall of rst_n onwards. reset_cycles counts the clock cycles sampled.

Results of benches/logic.sh on the RTL as it stands:

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| checks | 8527 | |
| unknown_outputs | 0 | 0 |
| reset_cycles | 932 | |

We also ran the reset test on two altered copies of the RTL in a scratch folder. Leaving calm out of the reset branch gave 688 unknown outputs. A synchronous reset gave 480 (every bit in every round), all of them in the sample taken right after rst_n falls.

## Planted fault

tests/faults/ctrl_calm_global.patch drives every CALM bit from CAL (calm = {4{cal}} with the preset), which is the slip of finding R7 in the design review. Applied to a copy of the project with `patch -p1`, it gives:

| Figure | Value |
|---|---|
| failures | 4189 |
| checks | 8527 |
| unknown_outputs | 0 |
| reset_cycles | 932 |

The R7 case reports its own miss as well, because CALM[3] rises once during the calibration of probe 0.

## Co-simulation in ngspice

In the whole circuit the register runs inside ngspice through the XSPICE d_cosim model with Icarus (ivlng.so and ivlng.vpi in /usr/local/lib/ngspice). cells/kaosa_ctrl_io.spice wraps it for the transistor netlist:

- adc_bridge inputs referred to VSS, with in_low 0.85 V and in_high 0.95 V and 10 ps delays;
- a bridge of its own for the clock, with both thresholds at 0.9 V, because Icarus takes 0 to x and x to 1 as two posedges and the preset counter then counted every edge twice;
- the d_cosim instance, which uses the model kaosa_ctrl_cosim;
- dac_bridge outputs from 0 to {vdd} with 50 ps edges;
- a kit sky130_fd_sc_hd__buf_2 on every output, so every port that reaches the core is driven by kit transistors.

The compiled simulation is built from the project root:

```
mkdir -p build/rtl
iverilog -g2012 -o build/rtl/kaosa_ctrl.vvp rtl/kaosa_ctrl.sv
```

The deck defines the model, because the path to the compiled file can't go in a cell file:

```
.model kaosa_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaosa_ctrl.vvp"] delay=50p
```

The deck must define `.param vdd` and use VSS as node 0. The standard cells come from the kit's libs.ref/sky130_fd_sc_hd/spice, which the sign-off set-up adds for each kit cell that a netlist names, so the deck does not include that file itself. The instance is:

```
X1 CLKS RST_N PSEL0 PSEL1 PEN CAL TEN RUN0 RUN1 RUN2 RUN3 SEL0 SEL1 SEL2 SEL3
+ CALM0 CALM1 CALM2 CALM3 VDD VSS kaosa_ctrl_io
```

The scratch deck used the tt models at 27 C and 1.8 V. It drove CLKS at 10.1 ns through 50 ohm with 100 ps edges, with register changes through 50 ohm, and loaded each output with 20 fF. The outputs were compared with the register rules at 3 ns after each rising edge, with 0.1 and 0.9 of VDD as the logic levels.

| Run | Result |
|---|---|
| typical, 20 cycles, every psel, CAL on probe 3 and on probe 0, TEN through a calibration of probe 0 | 20 of 20 cycles correct |
| CLKS 50% to RUN0 50%, typical | 226 ps |
| RUN0 rise and fall, 20 to 80%, typical | 113 ps, 56 ps |
| output high level at 1.98 V and at 1.8 V | equal to vdd |
| 100 cycles, typical, `tran 100p` | 5.0 s analysis time, 100 of 100 cycles correct |
| 100 cycles, typical, `tran 10p` | 33.9 s analysis time, 100 of 100 cycles correct |
| ss at -40 C and 1.62 V, ff at 125 C and 1.98 V, three CLKS phases, `tran 10p` and `tran 100p` | 20 of 20 cycles correct in each of 18 runs |

The two 100-cycle runs were made at the same time on a shared machine. Their times are a guide and were not repeated.

Notes on the set-up:

- Icarus passes a vector port most significant bit first, so the d_cosim instance lists psel1 before psel0 and run3 before run0.
- The module time unit sets the tick of the co-simulation, and the RTL uses 1 ps for that reason.
- ngspice takes the maximum time step from the tran step, so `tran 10p` costs about seven times as much as `tran 100p` here.
- ivlng drives every Verilog input to 0 when the run starts. RST_N should still be held low for the first clock cycle so that the state never depends on it.
- A .model with {vdd} inside the subcircuit is accepted, and the level follows the deck's parameter.
- A path in sim_args is taken from the folder where ngspice runs. A relative path works only from the project root, so the deck should give `$ROOT/build/rtl/kaosa_ctrl.vvp`.
- When the compiled file is missing, ngspice prints "Unable to open input file", runs on with every output at 0 and exits with status 0. `make rtl` builds the file, and the whole bench's post exits with an error when it is missing.
- The kit's buf_2 netlist has no junction areas on its devices, so the buffers carry no junction capacitance.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A missing reset of calm was seen in only some rounds of the reset test | the load phase drove cal at random, so calm often held 0 rather than x when reset arrived | every input is held at x during the load phase |
| "Timestep too small" with `tran 10p` at ss, at the start of the sixth CLKS rise, in every one of three CLKS phases | d_cosim with delay=10p, equal to the maximum step. The exact mechanism in the timestep truncation of d_cosim was not traced. | delay=50p on the d_cosim model, which passed the 18 runs above. With delay=10p the same 18 runs failed the three ss runs at `tran 10p`. |
