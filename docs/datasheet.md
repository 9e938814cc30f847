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
the ladders, the network and the bias as schematics. Every figure comes from `.ci/run` on a clean clone of 62f7ae5
with an empty HOME, 2026-12-21 (`signoff run` of signoff/pomelo.toml and signoff/schematic.toml); the table is written
by `tools/datasheet_table.py` from that run's values.

<!-- electrical characteristics: written by tools/datasheet_table.py -->
| parameter | conditions | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the amplifier | code 512, high range, real load | 138.931 | 143.718 | 145.527 | dB | >= 90 dB | extracted amplifier |
| Loop phase margin | code 512, both ranges | 71.7643 | 74.1908 | 82.1147 | deg | >= 60 deg | extracted amplifier |
| Common-mode loop phase margin | code 512, high range | 61.3522 | 68.9871 | 84.6618 | deg | >= 45 deg | extracted amplifier |
| booster_p loop phase margin | code 512 | 67.2657 | 69.575 | 71.8082 | deg | >= 45 deg | extracted amplifier |
| booster_n loop phase margin | code 512 | 78.4801 | 80.3767 | 81.9042 | deg | >= 45 deg | extracted amplifier |
| Full-scale settling to 0.05 % | 0 -> 1023 -> 0, high range, 2 pF per output | 130.981 | 144.478 | 152.288 | ns | <= 250 ns | extracted amplifier |
| Carry glitch impulse | 127 <-> 128, 255 <-> 256, 511 <-> 512, high range | 0.285375 | 0.285375 | 0.411155 | nV s | <= 0.6 nV s | extracted amplifier |
| Carry glitch peak | 127 <-> 128, 255 <-> 256, 511 <-> 512, high range | 13.3616 | 14.9056 | 18.374 | mV | <= 40 mV | extracted amplifier |
| Output noise density | 100 kHz, code 512, high range (.noise) | 58.5257 | 63.8378 | 73.4532 | nV/rtHz | <= 80 nV/rtHz | extracted amplifier |
| Full scale, high range | OUTP - OUTN, code 1023 minus code 0 | 1.59809 | 1.59818 | 1.59818 | V | 1.568 to 1.632 V | extracted amplifier |
| Full scale, low range | OUTP - OUTN, code 1023 minus code 0 | 0.799075 | 0.799108 | 0.799122 | V | 0.784 to 0.816 V | extracted amplifier |
| Ratio of the two full scales | corners | 1.99983 | 1.99995 | 1.99995 |  | 1.998 to 2.002 | extracted amplifier |
| Ratio of the two full scales | 20 mismatch samples, tt | 1.99894 | - | 2.00101 |  | 1.998 to 2.002 | extracted amplifier |
| INL, high range | 20 mismatch samples, tt, endpoint line | 0.168181 | - | 0.503852 | LSB | <= 1 LSB | schematic ladders, model |
| INL, high range | corners, no mismatch | 0.153141 | 0.182369 | 0.21021 | LSB | <= 1 LSB | schematic ladders, model |
| Settled deviation from the endpoint line | short code sequence, both ranges | 0.0566611 | 0.0679804 | 0.0817372 | LSB | <= 1 LSB | extracted amplifier |
| Settled deviation from the endpoint line | 10 mismatch samples, tt | 0.0727383 | - | 0.295012 | LSB | <= 1 LSB | extracted amplifier |
| Settled deviation, with the sequencer | long code sequence, range changes, tt | 0.117035 | 0.117035 | 0.117035 | LSB | <= 1 LSB | extracted amplifier |
| Full scale, high range, with the sequencer | long code sequence, tt | 1.5982 | 1.5982 | 1.5982 | V | 1.568 to 1.632 V | extracted amplifier |
| Full scale, low range, with the sequencer | long code sequence, tt | 0.799107 | 0.799107 | 0.799107 | V | 0.784 to 0.816 V | extracted amplifier |
| Output offset | code 512, high range, 20 mismatch samples | -3.95841 | - | 5.06515 | mV | -10 to 10 mV | extracted amplifier |
| Output common mode against VCM | code 512, 20 mismatch samples | -19.3303 | - | 3.2833 | mV | -25 to 25 mV | extracted amplifier |
| Supply current (VDD) | tt, either range | 0.97612 | 0.976221 | 0.976221 | mA | <= 1.4 mA | extracted amplifier |
| Start-up to valid output | supply ramp and forced states, both ranges | 0.9748 | 0.9758 | 1.056 | us | <= 10 us | extracted amplifier |
| Restart from latch states | 4 mismatch samples, tt | 0.2903 | - | 0.3729 | us | <= 10 us | extracted amplifier |
| Least VDS - Vdsat of the amplifier | codes 0, 512, 1023 | 51.1583 | 71.8447 | 71.8447 | mV | >= 50 mV | schematic |
| Least VDS - Vdsat of the amplifier | 20 mismatch samples, tt | 57.6652 | - | 74.7699 | mV | >= 50 mV | schematic |
| Model against transistors, settling | tt, high range | 10.2 | 10.2 | 10.2 | % | <= 15 % | model and extracted amplifier |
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
by a 5 us hold: the area of |OUTP - OUTN - final| over the hold, against the DC point of the final code. The worst
edge is 128 -> 127, with 0.29 nV s and 14.9 mV at tt and at most 0.41 nV s (ss_hot) and 18.4 mV (ss_cold) over the
corners. The MIM delay trims on the ladders' two top legs set the major carry (0.12 nV s and 10.1 mV at tt, at most
0.27 nV s and 16.5 mV), which gave 0.85 to 1.66 nV s and 59 to 83 mV without them. The carry 127 <-> 128 has no trim.
At ff_cold the transient settles 67 uV (0.04 LSB) from the DC point of code 255 that ngspice's transient operating
point finds, and that offset over the 5 us hold gives 0.33 of the 0.38 nV s read at 256 -> 255. The bench prints
each carry's figures; those above are from the CI run named below, and the offset at ff_cold was read from the
waveform of `signoff sim signoff/pomelo.toml glitch --corner ff_cold`, 2026-12-21 (amplifier cells extracted).

Over 20 fixed-seed mismatch samples at tt, the output offset at code 512 in the high range (ideal 0 V) is -4.0 to
+5.1 mV with a standard deviation of 2.6 mV (3.3 LSB), and the output common mode sits -19.3 to +3.3 mV from VCM with
a mean of -6.9 mV and a standard deviation of 6.5 mV. The full-scale ratio of the two ranges stays within 1.99894 to
2.00101.

Figures from `.ci/run` on a clean clone of 62f7ae5, 2026-12-21 (amplifier cells extracted), as in the electrical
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
| booster_n | 37.3 x 67.4 | 2510 | 356 | ![booster_n](plots/booster_n_layout.png) |
| cmfb_main | 35.6 x 101.5 | 3617 | 291 | ![cmfb_main](plots/cmfb_main_layout.png) |

Areas from the cells' own configurations in the CI run of 16b596a; extracted wiring capacitance from their
extraction (capacitance only), unchanged since the cells were drawn. Each cell is clean in Magic's DRC and the kit's
KLayout deck and matches its schematic in LVS in that run. The ladders, the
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
