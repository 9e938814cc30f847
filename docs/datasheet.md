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
| VREFP, VREFN | reference input | 1.4 V and 0.6 V; the ladders draw 35 to 98 uA from VREFP with the code (tt, schematic ladders and network, 2026-12-20) |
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
the ladders, the network and the bias as schematics. Every figure comes from `.ci/run` on a clean clone of d50a63b
with an empty HOME, 2026-12-21 (`signoff run` of signoff/pomelo.toml and signoff/schematic.toml); the table is written
by `tools/datasheet_table.py` from that run's values.

<!-- electrical characteristics: written by tools/datasheet_table.py -->
| parameter | conditions | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the amplifier | code 512, high range, real load | 140.253 | 144.505 | 146.759 | dB | >= 90 dB | extracted amplifier |
| Loop phase margin | code 512, both ranges | 71.4781 | 73.8102 | 81.3207 | deg | >= 60 deg | extracted amplifier |
| Common-mode loop phase margin | code 512, high range | 59.7768 | 68.0572 | 76.3753 | deg | >= 45 deg | extracted amplifier |
| booster_p loop phase margin | code 512 | 67.3117 | 69.5903 | 71.8195 | deg | >= 45 deg | extracted amplifier |
| booster_n loop phase margin | code 512 | 78.7356 | 80.5393 | 81.9695 | deg | >= 45 deg | extracted amplifier |
| Full-scale settling to 0.05 % | 0 -> 1023 -> 0, high range, 2 pF per output | 131.596 | 147.74 | 152.723 | ns | <= 250 ns | extracted amplifier |
| Carry glitch impulse | 127 <-> 128, 255 <-> 256, 511 <-> 512, high range | 0.19975 | 0.286108 | 0.411923 | nV s | <= 0.6 nV s | extracted amplifier |
| Carry glitch peak | 127 <-> 128, 255 <-> 256, 511 <-> 512, high range | 13.5798 | 15.0338 | 18.6162 | mV | <= 40 mV | extracted amplifier |
| Output noise density | 100 kHz, code 512, high range (.noise) | 58.5702 | 63.6579 | 73.0951 | nV/rtHz | <= 80 nV/rtHz | extracted amplifier |
| Full scale, high range | OUTP - OUTN, code 1023 minus code 0 | 1.59809 | 1.59818 | 1.59818 | V | 1.568 to 1.632 V | extracted amplifier |
| Full scale, low range | OUTP - OUTN, code 1023 minus code 0 | 0.799075 | 0.799109 | 0.799121 | V | 0.784 to 0.816 V | extracted amplifier |
| Ratio of the two full scales | corners | 1.99989 | 1.99995 | 1.99997 |  | 1.998 to 2.002 | extracted amplifier |
| Ratio of the two full scales | 20 mismatch samples, tt | 1.99887 | - | 2.00101 |  | 1.998 to 2.002 | extracted amplifier |
| INL, high range | 20 mismatch samples, tt, endpoint line | 0.168181 | - | 0.503852 | LSB | <= 1 LSB | schematic ladders, model |
| INL, high range | corners, no mismatch | 0.153141 | 0.182369 | 0.21021 | LSB | <= 1 LSB | schematic ladders, model |
| Settled deviation from the endpoint line | short code sequence, both ranges | 0.0566618 | 0.0679802 | 0.081736 | LSB | <= 1 LSB | extracted amplifier |
| Settled deviation from the endpoint line | 10 mismatch samples, tt | 0.072771 | - | 0.29493 | LSB | <= 1 LSB | extracted amplifier |
| Settled deviation, with the sequencer | long code sequence, range changes, tt | 0.1171 | 0.1171 | 0.1171 | LSB | <= 1 LSB | extracted amplifier |
| Full scale, high range, with the sequencer | long code sequence, tt | 1.59819 | 1.59819 | 1.59819 | V | 1.568 to 1.632 V | extracted amplifier |
| Full scale, low range, with the sequencer | long code sequence, tt | 0.799107 | 0.799107 | 0.799107 | V | 0.784 to 0.816 V | extracted amplifier |
| Output offset | code 512, high range, 20 mismatch samples at tt and at ss_cold | -4.38363 | - | 4.81332 | mV | -10 to 10 mV | extracted amplifier |
| Output common mode against VCM | code 512, 20 mismatch samples at tt and at ss_cold | -7.73147 | - | 8.42284 | mV | -25 to 25 mV | extracted amplifier |
| Supply current (VDD) | tt, either range | 1.00929 | 1.00949 | 1.00949 | mA | <= 1.4 mA | extracted amplifier |
| Start-up to valid output | supply ramp and forced states, both ranges | 1.07 | 1.132 | 1.225 | us | <= 10 us | extracted amplifier |
| Restart from latch states | 4 mismatch samples, tt | 0.7044 | - | 0.7992 | us | <= 10 us | extracted amplifier |
| Least VDS - Vdsat of the amplifier | codes 0, 512, 1023 | 64.9125 | 82.1524 | 83.5126 | mV | >= 50 mV | schematic |
| Least VDS - Vdsat of the amplifier | 20 mismatch samples at each corner | 54.9319 | - | 92.5563 | mV | >= 50 mV | schematic |
| Model against transistors, settling | tt, high range | 12.86 | 12.86 | 12.86 | % | <= 15 % | model and extracted amplifier |
| SFDR, 1 kHz full-scale sine | model | 76.7 | 76.7 | 76.73 | dBc | >= 66 dBc | model |
| Sequencer bench: failed checks | RTL around the model | 0 | 0 | 0 |  | <= 0 | RTL in Icarus |
| Sequencer bench: checks made | RTL around the model | 1593 | 1593 | 1593 |  | >= 100 | RTL in Icarus |
| Output bits unknown after reset | RTL | 0 | 0 | 0 |  | <= 0 | RTL in Icarus |
| Routing DRC violations | stock flow | 0 | 0 | 0 |  | <= 0 | routed gates |
| Antenna violations | stock flow | 0 | 0 | 0 |  | <= 0 | routed gates |
| Setup slack, slow | ss, 1.60 V, 100 C, 5 % derate | 37.4584 | 37.4584 | 37.4584 | ns | >= 0 ns | routed gates |
| Setup slack, fast | ff, 1.95 V, -40 C, 5 % derate | 38.9809 | 38.9809 | 38.9809 | ns | >= 0 ns | routed gates |
| Hold slack, slow | ss, 1.60 V, 100 C, 5 % derate | 0.1159 | 0.1159 | 0.1159 | ns | >= 0 ns | routed gates |
| Hold slack, fast | ff, 1.95 V, -40 C, 5 % derate | 0.1057 | 0.1057 | 0.1057 | ns | >= 0 ns | routed gates |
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

The glitch is measured at the carries 127 <-> 128, 255 <-> 256 and 511 <-> 512 in the high range, each edge followed
by a 5 us hold: the area of |OUTP - OUTN - final| over the hold, where the final is the level that the hold settles
to (the mean over its last 0.5 us), which must lie within 0.4 mV of the DC point of the final code. The worst edge is
128 -> 127, with 0.29 nV s and 15.0 mV at tt and at most 0.41 nV s (ss_hot) and 18.6 mV (ss_cold) over the corners.
The MIM delay trims on the ladders' two top legs set the major carry, which gave 0.85 to 1.66 nV s and 59 to 83 mV
without them; the carry 127 <-> 128 has no trim. The bench prints each carry's figures; those above are from the CI
run named below.

Over 20 fixed-seed mismatch samples at tt, the output offset at code 512 in the high range (ideal 0 V) is -4.2 to
+4.8 mV with a standard deviation of 2.6 mV (3.3 LSB), and the output common mode sits -6.6 to +8.4 mV from VCM with
a mean of +1.5 mV and a standard deviation of 4.1 mV. Over 20 samples at ss_cold the offset is -4.4 to +4.8 mV
(2.7 mV) and the common mode -7.7 to +6.9 mV from VCM (mean +0.2 mV, 4.0 mV). The offset's and common mode's spread
at ss_hot and ff_cold is not simulated. The full-scale ratio of the two ranges stays within 1.99887 to 2.00101 over
20 samples at tt. The amplifier's least VDS - Vdsat under mismatch is at least 71.8, 63.5, 62.2 and 54.9 mV over 20
samples at tt, ss_hot, ss_cold and ff_cold (schematic).

Figures from `.ci/run` on a clean clone of d50a63b, 2026-12-21 (amplifier cells extracted), as in the electrical
characteristics.

## Main curves

Each curve is written by `make plots` (tools/plots.py) from its own run at tt, 2026-12-21, with the amplifier
cells extracted; the caption of each names the command.

![Full-scale step](plots/fs_step.png)

The full-scale step slews at about 18 V/us differential for roughly 90 ns and then settles linearly; it enters the
0.05 % band at 141.3 ns rising and 144.5 ns falling.

![Carry glitches](plots/glitch.png)

Each panel shows one carry at tt, from the edge at the digital inputs. At 511 -> 512 the output dips 4.7 mV below its
final value and recovers within about 40 ns (0.10 nV s); at 512 -> 511 the dip is 10.1 mV (0.12 nV s), set by the
delay trims on the ladders' two top legs. The untrimmed carry 127 <-> 128 gives the largest excursions, 12.4 mV up
and 14.9 mV down (0.25 and 0.29 nV s), and 255 <-> 256 the smallest (1.7 and 5.1 mV).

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
| booster_n | 45.5 x 69.4 | 3154 | 407 | ![booster_n](plots/booster_n_layout.png) |
| cmfb_main | 64.1 x 101.9 | 6533 | 410 | ![cmfb_main](plots/cmfb_main_layout.png) |

Areas and extracted wiring capacitance (capacitance only) from the cells' own configurations in the CI run of
d50a63b, 2026-12-21; the sizes from the bounding boxes of the layouts that run drew. Each cell is clean in Magic's DRC
and the kit's KLayout deck and matches its schematic in LVS in that run. The ladders, the
feedback network, the bias and the sequencer's placement beside the core are not drawn.

## Not covered

- Only the amplifier's four cells are drawn. The ladders, the feedback network, the bias, the sequencer's placement
  beside the core and the wiring between the blocks are schematics with estimated wire loads; the extraction is
  capacitance only, with no wire resistance.
- Mismatch is run with fixed seeds: 20 samples at tt for INL and the full-scale ratio, 10 for the function and 4 for
  the restart from latch states; 20 at tt and at ss_cold for the output offset and common mode; 20 at each of the
  four corners for the amplifier's headroom. The offset's and common mode's spread at ss_hot and ff_cold is not
  simulated.
- Noise is ngspice's small-signal estimate at a fixed code; the sequencer's clock and the switching of the ladders
  make no noise in a transient, so clock feedthrough into the output noise is not covered.
- SFDR comes from the model, whose dynamic part has one pole set per range and a constant output common mode; the
  transistors' own distortion at 1 kHz is not simulated.
- Every operating point is found by Newton from a starting guess that follows the corner and the code (generated by
  `make guesses`); each is proved by a kicked transient, every amplifier device in saturation (the triode devices in
  their windows) and each booster's output common mode at its reference.
- The sequencer's timing is signed off at ss 1.60 V 100 C and ff 1.95 V -40 C, the nearest Liberty views; the gate
  netlist on transistors runs at tt only, from the kit's cell netlists (which give no junction areas), with no
  extracted wiring inside the block and no wire load between its outputs and the ladders' inputs.
- The glitch is run at the carries 127 <-> 128, 255 <-> 256 and 511 <-> 512; the carries below 127 <-> 128 are not
  run through the whole DAC, and the charge injection of the ladders' switches is not separated from the glitch.
