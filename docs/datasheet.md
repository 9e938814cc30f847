# pomelo-dac datasheet

pomelo-dac is a 10-bit, fully differential, voltage-output digital-to-analog converter for SKY130, delivered as
transistor-level IP with a range sequencer in standard cells. Two R-2R ladders on shared references make
complementary ladder voltages; a resistive feedback network around a two-stage amplifier turns their difference into
OUTP - OUTN with a gain of 1 (high range, ±0.8 V) or 1/2 (low range, ±0.4 V). The amplifier's first stage is an
NMOS-input folded cascode whose cascodes are gain-boosted by two auxiliary amplifiers (booster_p, booster_n); the
second stage is an NMOS common source with Miller compensation. A resistive common-mode loop (cmfb_main) holds the
outputs' common mode at VCM. The sequencer (pomelo_seq) registers the code and changes range only with the ladders
parked at midscale, where both ranges give 0 V.

## Block diagram

```
                         VREFP VREFN                                   VCM      IBIAS
                           |     |                                      |         |
code_in[9:0] --+---------+ |     |   +-------------+    +----------------+---------+------+
range_in ----->| pomelo_ | +-----+-->| r2r_ladder  |-LP-+                                 |
clk, rst_n --->|  seq    |-D[9:0]--->|  (P)        |    |  fb_network  GP  amp            |--> OUTP
busy <---------|         |   |       +-------------+    |  Ra Ca, Rb Cb --> ota_main      |
               |         |   |       +-------------+    |  range taps  GN   booster_p     |--> OUTN
               |         |   +------>| r2r_ladder  |-LN-+  (RANGE_HI)       booster_n     |
               |         |-RANGE_HI->|  (N, refs   |                        cmfb_main     |
               +---------+           |   swapped)  |                        bias_casc     |
                                     +-------------+    +---------------------------------+
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VREFP, VREFN | reference input | 1.4 V and 0.6 V; the ladders draw 35 to 98 uA from VREFP with the code |
| VCM | input | output common-mode level, 0.9 V; drives gates only |
| IBIAS | input | 10 uA into the pin |
| clk | digital input | sequencer clock, 20 MHz |
| rst_n | digital input | asynchronous reset, active low |
| code_in[9:0] | digital input | code, straight binary; 0 gives OUTP - OUTN at minus full scale |
| range_in | digital input | 1 requests the high range (±0.8 V), 0 the low range (±0.4 V) |
| busy | digital output | high while a range change is in progress |
| OUTP, OUTN | analog output | differential output, each loaded with up to 2 pF |

The analog core alone (pomelo_core) has D0 to D9 and RANGE_HI in place of the sequencer's pins; they are driven by
the sequencer's code_out and range_hi.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.71 | 1.8 | 1.89 | V | |
| temperature | -40 | 27 | 125 | C | |
| VREFP | | 1.4 | | V | |
| VREFN | | 0.6 | | V | |
| reference source resistance | | | 1 | Ohm | with 100 nF at the pins; at 10 Ohm the code-dependent reference current gives 1.8 LSB of INL |
| IBIAS | | 10 | | uA | |
| VCM | | 0.9 | | V | |
| load per output | | | 2 | pF | |
| clk | | 20 | | MHz | |

## Electrical characteristics

Conditions as above unless stated. Minimum and maximum are taken over the four corners (tt at 1.8 V and 27 C;
ss with resistors and capacitors high at 1.71 V and 125 C and at 1.71 V and -40 C; ff with them low at 1.89 V and
-40 C) and over the fixed-seed mismatch samples where the conditions say so. Typical is the tt value, the worse one
where a row has two (both ranges or both step directions). The netlist column gives what was simulated: "extracted
amplifier" means ota_main, booster_p, booster_n and cmfb_main extracted from their layouts (capacitance only) with
the ladders, the network and the bias as schematics.

<!-- electrical characteristics: written by tools/datasheet_table.py -->
<!-- end of electrical characteristics -->

## Range sequencer

pomelo_seq registers the code and the range request on the rising edge of clk. When the registered request differs
from range_hi (after reset too, and again at the end of each sequence), it parks the ladders at code 512, where both
ranges give 0 V, waits N1 cycles, sets range_hi to the request (never toggling it), waits N2 cycles, and restores
the registered code. A request that changes again during a sequence starts the next one with the code still parked,
so no code is ever driven in the old range. The logic is synthesised to sky130_fd_sc_hd by the kit's stock
OpenROAD flow (`make flow`): 147 cells, 32 of them flip-flops.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz, rising edge |
| rst_n | in | active low; clears the outputs at once and is released on the second clock edge |
| code_in[9:0] | in | code, registered on clk |
| range_in | in | range request (1 = ±0.8 V), registered on clk |
| code_out[9:0] | out | the ladders' D9 to D0, all bits from one edge |
| range_hi | out | RANGE_HI of the analog core, set to the request |
| busy | out | 1 while the code is parked, and in reset |

| timing | value |
|---|---|
| code latency when idle | 2 rising edges |
| request registered to park (code 512, busy 1) | next edge |
| park to range_hi set (N1) | 8 cycles, 400 ns |
| range_hi set to code restored, busy 0 (N2) | 6 cycles, 300 ns |
| whole sequence | 14 cycles, 700 ns |
| in reset | code_out 512, range_hi 0, busy 1 |
| after release | first comparison on the 8th rising edge after rst_n rises |

N1 covers the half-scale step to midscale (at most 152 ns at the slowest corner) with margin, and N2 the range
switch's own transient at midscale. The routed block has no DRC or antenna violation, and its worst slacks with a
5 % derate are given in the electrical characteristics' logic rows below.

## Glitch, offset and output common mode

## Main curves

Each curve is written by `make plots` (tools/plots.py) from its own run at tt, 2026-12-21, with the amplifier
cells extracted; the caption of each names the command.

![Full-scale step](plots/fs_step.png)

The full-scale step slews at about 18 V/us differential for roughly 90 ns and then settles linearly; it enters the
0.05 % band at 141.3 ns rising and 144.5 ns falling.

![Major-carry glitch](plots/glitch.png)

At 511 -> 512 the output dips 4.7 mV below its final value and recovers within about 40 ns (0.10 nV s); at 512 -> 511
the dip is 10.1 mV (0.12 nV s). The delay trims on the ladders' two top legs set these figures.

![INL and DNL](plots/inl_dnl.png)

INL and DNL of the high range over the 20 mismatch samples. The worst sample reaches 0.50 LSB of INL and 0.84 LSB of
DNL, both at the 511 -> 512 carry, where the MSB's leg meets the rest of the ladder. Without mismatch the INL is
0.18 LSB.

![Noise density](plots/noise.png)

Differential output noise density at code 512 in the high range, from ngspice's small-signal noise analysis:
63.8 nV/rtHz at 100 kHz.

![Loop gain](plots/loop.png)

Loop gain and phase at code 512 in both ranges: crossover 14.2 MHz with 74.2 deg of margin in the high range and
18.5 MHz with 75.5 deg in the low range.

## Layout

| cell | size (um) | area (um^2) | extracted wiring (fF) | picture |
|---|---|---|---|---|
| ota_main | 187.0 x 67.8 | 12676 | 1481 | ![ota_main](plots/ota_main_layout.png) |
| booster_p | 31.4 x 67.5 | 2117 | 276 | ![booster_p](plots/booster_p_layout.png) |
| booster_n | 37.3 x 67.4 | 2510 | 356 | ![booster_n](plots/booster_n_layout.png) |
| cmfb_main | 35.6 x 101.5 | 3617 | 291 | ![cmfb_main](plots/cmfb_main_layout.png) |

Each cell is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in LVS. The ladders, the
feedback network, the bias and the sequencer's placement beside the core are not drawn.

## Not covered

- Only the amplifier's four cells are drawn. The ladders, the feedback network, the bias, the sequencer's placement
  beside the core and the wiring between the blocks are schematics with estimated wire loads; the extraction is
  capacitance only, with no wire resistance.
- Mismatch is run at tt only (20 samples for INL, offset, output common mode and the full-scale ratio, 10 for the
  function, 4 for the restart from latch states). Its spread at the other corners is not simulated.
- Noise is ngspice's small-signal estimate at a fixed code; the sequencer's clock and the switching of the ladders
  make no noise in a transient, so clock feedthrough into the output noise is not covered.
- SFDR comes from the model, whose dynamic part has one pole set per range and a constant output common mode; the
  transistors' own distortion at 1 kHz is not simulated.
- At -40 C every operating point is found by ngspice's transient operating point (Newton and the stepping methods
  fail); each is proved by a kicked transient.
- The sequencer's timing is signed off at ss 1.60 V 100 C and ff 1.95 V -40 C, the nearest Liberty views; the gate
  netlist on transistors runs at tt only.
- The glitch at carries other than 511 -> 512 was run only on the two ladders with ideal code edges (255 -> 256 and
  127 -> 128), not through the whole DAC; the charge injection of the ladders' switches was not separated from it.
