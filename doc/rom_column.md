# ROM read column

The ROM is a 1.8 V NOR column on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 devices, drawn from transistors without standard cells. Both bitlines are precharged to VDD while CLK is low. While CLK is high, one wordline and the reference wordline are raised for a short self-timed window, the sense amplifier is fired by SE, and DOUT holds the result until the next SE.

| Cell | Contents |
|---|---|
| rom_bitline | eight programmed rows, 248 off rows as one device, wire estimate, two idle neighbour bitlines with their own precharge and load |
| rom_refline | the same load with a half-current reference cell (two cells in series) on REFWL |
| rom_periph | CLK buffer, 3-to-8 decoder, wordline drivers, wordline timing, replica column, SE driver, precharge and equaliser, StrongARM sense amplifier, DOUT latch |
| rom_column | the three cells above |

## Ports

| rom_column port | Direction | Function |
|---|---|---|
| CLK | in | ROM clock, 10 ns, read while high |
| A0, A1, A2 | in | row address, changed only while CLK is low |
| DOUT | out | read data at VDD |
| BL | probe | bitline |
| BLREF | probe | reference bitline |
| SE | probe | sense enable |
| CLKI | probe | buffered ROM clock, which also gates the precharge |
| VDD, VSS | supply | 1.8 V core and the single ground |

| Sub-cell ports | |
|---|---|
| rom_bitline | BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N VDD VSS |
| rom_refline | BLREF REFWL PRE_N VDD VSS |
| rom_periph | CLK A0 A1 A2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 REFWL BL BLREF SE CLKI DOUT VDD VSS |

PRE_N is tied to CLKI in rom_column. Rows 0 to 7 read 1, 0, 0, 1, 0, 1, 1, 0 on DOUT. A 0 is a cell transistor that discharges BL, and a 1 has no diffusion under its wordline.

Internal nodes that a testbench can probe, named from a rom_column instance X1:

| Node | Meaning |
|---|---|
| X1.WL0 to X1.WL7, X1.REFWL | wordlines and the reference wordline |
| X1.XPERIPH.RWL, X1.XPERIPH.RBL | replica wordline and replica bitline |
| X1.XPERIPH.WLEN_B | wordline enable, active low |
| X1.XPERIPH.OUT1, X1.XPERIPH.OUT2 | sense amplifier outputs, both high between reads |
| X1.XPERIPH.Q | latched data before the output inverter |
| X1.XBITLINE.BL_LEFT, X1.XBITLINE.BL_RIGHT | neighbour bitlines |

## Bitline capacitance

The cell is W 0.42 um and L 1.0 um. Two rows share one drain contact, and two pairs share one source strip.

| Geometry | Value |
|---|---|
| drain length between gates (licon 0.17 plus 0.055 to poly on each side) | 0.28 um |
| row pitch | 1.28 um |
| column pitch | 0.84 um |
| bitline | metal 1, 0.14 um wide, 0.70 um to each neighbour |
| bitline length, 256 rows | 328 um |

Per row the bitline sees half a shared drain, which is 0.0588 um2 of n+ to p-well junction, 0.28 um of field sidewall and 0.42 um of gate edge, plus the gate-drain overlap of its cell. The kit's nfet_01v8 figures (cj 1.35 fF/um2, cjsw 0.037 fF/um, cjswg 0.238 fF/um, cgdo 0.245 fF/um at typical) give at 1.7 V on the bitline:

| Device part, per row, typical | fF |
|---|---|
| drain area junction | 0.047 |
| field sidewall | 0.010 |
| gate-edge sidewall | 0.044 |
| gate-drain overlap | 0.103 |
| total | 0.204 |

The wire was estimated from the metal 1 figures in the kit's Magic technology file: 25.78 aF/um2 to substrate, 40.57 aF/um of fringe on each edge (taken unshielded) and a sidewall term of 44/(s + 0.25) aF/um to a line at spacing s.

| Bitline part | typical, fF | slow_cold, fF |
|---|---|---|
| 256 rows of cell drains and overlaps | 52 | 57 |
| metal 1 area and fringe | 28 | 33 |
| contacts and poly crossings | 4 | 5 |
| coupling to the two neighbours, 15.2 fF each | 30 | 36 |
| total, computed | 114 | 131 |
| rom_bitline alone, simulated | 110.9 | 125.1 |
| BL node in rom_column, simulated, without the probe | 112.9 | 127.1 |

At slow_cold the junctions follow the ss corner (cj 1.55 fF/um2), and every wire estimate is scaled by the kit's field-oxide capacitance factor sw_fox_cap, which is 1.19 at cap high and 0.81 at cap low. At fast_hot the BL node of rom_bitline simulates at 96.8 fF.

The simulated figures come from a 0.4 V ramp over 10 ns on BL through a voltage source, with the precharge off and every wordline low, taken as i/(dv/dt) at VDD - 0.1 V (scratch run, schematic). The neighbours float during the ramp as they do in a read, so their coupling is seen in series with their own load. This is why the simulation reads a few femtofarads below the computed sum. The reference line has the same load within 0.5 fF.

## Timing

CLKI rises about 110 ps after CLK. A chain of four inverters with L 0.26 um delays CLKI to CLKD, and a wide three-input NAND forms WLEN_B = NAND(CLKI, CLKD, SE_B), which drives ten identical NOR drivers directly (WL0 to WL7, REFWL and the replica wordline RWL). Each driver is loaded by a 60 fF estimate for the rest of its row. The replica column has 26 rows with one array cell on RWL. It crosses the trip point of the first SE inverter when the bitline has fallen about 220 mV, and two inverters later SE rises. SE_B then closes the wordlines.

We chose a replica over a loaded inverter chain because a cell with L 1.0 um changes its current by only about 20% between slow_cold and fast_hot, while an inverter chain changes its delay by a factor of two. The replica carries the same cell and the same junction load, so the swing at SE stays between 217 and 240 mV at the three corners while SE moves from 1.14 to 2.34 ns.

CLKI also enters the wordline gate, so a late CLKD can never reopen the wordlines after CLK falls, when the replica precharge lets SE fall before CLKD does.

| Edge, CLK 50% to node 50% | typical | slow_cold | fast_hot |
|---|---|---|---|
| CLK rise to CLKI rise | 111 ps | 153 ps | 92 ps |
| CLK rise to WL rise | 842 ps | 1328 ps | 627 ps |
| CLK rise to SE rise | 1.50 ns | 2.34 ns | 1.14 ns |
| SE rise to WL fall | 278 ps | 393 ps | 218 ps |
| CLK fall to SE fall | 428 ps | 695 ps | 317 ps |

## Sense amplifier and latch

The sense amplifier is a StrongARM latch with an NMOS input pair on BL and BLREF, reset high while SE is low. OUT1 falls when BL is above BLREF, which is a read of 1. A NAND set-reset latch follows, and both outputs are high between reads, so DOUT holds the read value through the rest of the cycle and the next precharge.

The input pair (W 0.7, L 0.2 um) and a weak tail (W 0.5, L 0.3 um) keep the kick on both lines at SE between 8 and 16 mV, spread over about 100 ps. The reference cell pair is widened to W 0.52 um, so it draws half the cell current despite the body effect on the upper cell, and the two margins come out nearly equal.

## Results

Scratch run, schematic. Each corner reads rows 0 to 7 once, with 5 fF added on BL and BLREF, 12 fF on SE and CLKI, and 10 fF on DOUT. CLK is driven through 50 ohm with 100 ps edges. Margin is BL - BLREF at the 50% crossing of SE. Swing is the BL drop from its level at the CLK edge to the SE crossing. Slope is the largest magnitude of dV/dt over a whole cycle, with a 2 ps print step.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| rows 0 to 7 read correctly on DOUT, mid-cycle and just before the next CLK | 8 of 8 | 8 of 8 | 8 of 8 |
| SE delay after CLK, 50% to 50% | 1.50 ns | 2.34 ns | 1.14 ns |
| margin, read of 1 | +114 to +117 mV | +125 to +128 mV | +105 to +108 mV |
| margin, read of 0 | -112 mV | -118 mV | -124 mV |
| BL swing at SE, read of 0 | 219 mV | 237 to 240 mV | 217 mV |
| BLREF swing at SE | 104 to 107 mV | 118 to 121 mV | 91 to 94 mV |
| BL max slope, falling and rising | 0.61 and 0.37 mV/ps | 0.44 and 0.21 mV/ps | 0.78 and 0.24 mV/ps |
| BLREF max slope | 0.45 mV/ps | 0.31 mV/ps | 0.57 mV/ps |
| SE rise and fall, 10 to 90% | 75 and 60 ps | 100 and 70 ps | 68 and 58 ps |
| CLKI rise and fall, 10 to 90% | 104 and 71 ps | 145 and 78 ps | 91 and 71 ps |

A read of 0 leaves BL at 1.44 V (typical) once the wordline has closed, and the precharge restores it within the low half of CLK. A read of 1 starts about 10 mV above VDD because CLKI couples through the precharge gates as it rises.

With a 50 mV downward kick on BL just before SE at slow_cold (a 160 uA current pulse for 40 ps, ending about 55 ps before SE, scratch run, schematic), all eight rows still read correctly. The margin of a read of 1 falls to +75 to +78 mV, and that of a read of 0 grows to -168 mV. The 1 margin is under the 100 mV that the bitline kick budget assumes. A 32-row replica gave +87 to +91 mV in the same case, at the cost of a 259 mV swing at slow_cold.

Simulation cost for 8 ROM cycles at typical (85 ns) is 9.1 CPU seconds with a 10 ps print step and 38 s with a 2 ps print step, on one thread. The column has 161 MOS devices.

## Design failures

- The first sense amplifier (input pair W 2.0, L 0.3 um and tail W 2.0 um) pulled 33 mV out of both lines within 30 ps of SE, above 1 mV/ps. We shrank the input pair and weakened the tail, which brought the kick to about 10 mV.
- With a tail of W 1.0 um the kick still added 0.4 mV/ps to the cell current at fast_hot, so BL reached 0.95 mV/ps. A tail of W 0.5, L 0.3 um brought it to 0.78 mV/ps.
- The wordlines stayed high about 500 ps after SE, and BL fell by 580 mV, because a small NAND drove the ten driver inputs. A two-inverter taper brought this to 356 ps. A single wide NAND now drives the drivers, which gives 278 ps and one gate less.
- Two L 1.0 um cells in series gave only 0.41 of the cell current, because the upper cell sits on a raised source. The reference pair was widened to W 0.52 um, which gives 0.50.
- With L 0.5 um delay inverters and a 48-row replica, SE came at 2.3 ns and the swing was 300 mV at typical. The swing at slow_cold stayed above 250 mV down to a 29-row replica, because the SE inverters are slower there. We settled on 26 rows and L 0.26 um.

## Open items

- The 50 mV kick case at slow_cold leaves +75 mV on a read of 1, against the 100 mV that the bitline kick budget assumes. Meeting it needs about 300 mV of swing, which is outside the planned swing window.
- The column costs about 1.1 CPU seconds a cycle at a 10 ps step, so about 14 minutes for 740 cycles on its own. This is most of the whole-circuit budget.
- Mismatch, the supply and temperature crossings and an extracted bitline have not been run. The sense amplifier offset under mismatch is not known yet.
