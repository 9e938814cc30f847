# ota_main

Main amplifier of the DAC, first cut. Schematic: `xschem/ota_main.sch`.
Ports (subckt order): `VDD VSS INP INN OUTP OUTN CMC1 CMC2 VBN VBP BPS1 BPS2 BPG1 BPG2 BNS1 BNS2 BNG1 BNG2`.
Plan: pomelo-dac: architecture, sections 1 and 3; pomelo-dac: design review, P0, R1, R3, R4, R7.

## Topology

Two stages (design review, P0):

- **Stage 1**: NMOS-input folded cascode, gain-boosted.
  - NMOS input pair M11/M12 on a VBN tail MT.
  - PMOS folding sources MPF1/MPF2 on VBP. Their drains are the folding nodes BPS1/BPS2.
  - PMOS cascodes MPC1/MPC2: sources BPS1/BPS2, gates BPG1/BPG2 (from booster_p).
  - Stage-1 outputs X1/X2, near 0.7 V.
  - NMOS cascodes MNC1/MNC2: gates BNG1/BNG2 (from booster_n), sources BNS1/BNS2.
  - Below BNS, each side has a fixed VBN sink MNS and a CM trim MNT. The trim gate is CMC1/CMC2 from cmfb_main.
- **Stage 2**: NMOS common source M21/M22 (gate at X) with a PMOS current-source load MP21/MP22 on VBP.
  - Stage 1 drives only the stage-2 gates.
  - Stage 2 drives the feedback string, the CM sense and 2 pF.
- **Compensation**: Miller, per side. X, then res_high_po RZ, then cap_mim_m3_1 CC, then the output.

Side mapping, fixed here:

| side | input | folding node | PMOS cascode gate | stage-1 output | NMOS cascode gate / source | trim gate | output |
|---|---|---|---|---|---|---|---|
| 1 | INP (M11) | BPS1 | BPG1 | X1 | BNG1 / BNS1 | CMC1 | OUTP (M21, MP21, RZ1, CC1) |
| 2 | INN (M12) | BPS2 | BPG2 | X2 | BNG2 / BNS2 | CMC2 | OUTN (M22, MP22, RZ2, CC2) |

INP to OUTP is non-inverting. In amp the boosters are wired inverting and crossed (design review, R6):
- booster_p: INP = BPS1, INN = BPS2, OUTN -> BPG1, OUTP -> BPG2.
- booster_n: INP = BNS1, INN = BNS2, OUTN -> BNG1, OUTP -> BNG2.

Start-up (design review, R4): the PMOS folding source is 191 uA at tt. With both outputs at 0 V the input pair is
off, so the whole folding current goes toward X. The sinks at full CM trim can take more than that:
- MNS gives 10 uA.
- MNT at full range gives about 216 uA, four times the CMC diode's current at the top of cmfb_main's range
  (by hand; cmfb_main's note).

So X falls and stage 2 lets go of the outputs. With the outputs held at 0 V, X sits at 0.14-0.23 V at every
corner run.

## Sizes

Bias convention: every VBN device is a multiple of the nfet_01v8 2/1 unit at 10 uA. Every VBP device is a
multiple of the pfet_01v8 8/1 unit at 10 uA. The main cascodes use the VREFBP/VREFBN densities (PMOS 8 um and
NMOS 2 um per 10 uA, both at L = 0.5).

| device | W/L (um), nf | current (tt) | reason |
|---|---|---|---|
| MT | 32/1, 16 | 160 uA | 16 VBN units. gm/Id 9. VDS 0.21 V at ss_cold (input CM 0.93 V), Vdsat + 59 mV |
| M11, M12 | 160/0.5, 16 | 80 uA | gm/Id 21. Weak inversion keeps VGS low enough for the tail's headroom at ss_cold. 80 um^2 for flicker. L = 0.5 keeps the gate near 0.35 pF, for the summing-node pole. 160/1 was 2 nV/rtHz quieter but cost 9 deg of PM on the resistive network |
| MPF1, MPF2 | 160/1, 20 | 191 uA | 20 VBP units (loses 4 % to its 0.3 V VSD). gm/Id 10, 160 um^2 for flicker. More than Itail, so a cascode keeps about 30 uA when the pair is fully switched |
| MPC1, MPC2 | 96/0.5, 12 | 111 uA | Contract density, so VREFBP gives BPS = VDD - 0.30 V. gm/Id 13 |
| MNC1, MNC2 | 24/0.5, 12 | 111 uA | Contract density, so VREFBN gives BNS = 0.30 V. gm/Id 13 |
| MNS1, MNS2 | 2/1 | 9 uA | 1 VBN unit: a floor of sink current when the trim is off |
| MNT1, MNT2 | 36/1.5, 12 | 110 uA | 4 x the 9/1.5 CMC diode in cmfb_main (3/1.5 fingers, same L). L = 1.5 for flicker; 12 fingers for a low Vdsat (gm/Id 10.0), which keeps 50 mV of margin at every crossing |
| M21, M22 | 60/0.5, 6 | 148 uA | gm/Id 16, gm2 2.4 mS (output pole). W sets X = VGS = 0.70 V at tt |
| MP21, MP22 | 120/1, 15 | 148 uA | 15 VBP units. L = 1 for ro. VSD - Vdsat = 0.18 V at OUT = 1.31 V, ss_hot |
| RZ1, RZ2 | res_high_po 2 x 4 | - | about 0.75 kOhm, held above 1/gm2 at every corner and crossing (0.49 kOhm at ff, 1.71 V, 125 C); 2 x 2.5 left only 33 Ohm there |
| CC1, CC2 | cap_mim_m3_1 60 x 60 | - | 7.2 pF. GBW = gm1/(2 pi Cc) = 36 MHz at tt. Slew (Itail/2)/Cc = 11 V/us per output |

The cell is drawn, so its own wiring comes from extraction; the routes between the cells are estimated in amp_core
(OUT 30 fF, BPG/BNG 15 fF, BPS/BNS 10 fF, CMC 15 fF, IN 5 fF).

The table's currents are the first cut's, with ideal stand-ins. In the whole DAC at tt (schematic, 2026-12-20) the
tail carries 158 uA, each folding source 198 uA, each cascode 119 uA (sink 9 plus trim 110) and each stage-2 branch
160 uA.

## Measured (schematic)

The runs were plain ngspice-45 decks on the xschem netlists of ota_main and cmfb_main, 2026-12-20. The decks
hold ideal stand-ins for the blocks being designed alongside:

- booster_p and booster_n: each an ideal differential amplifier (gain 1000, one pole, UGF 50 MHz, output
  clipped to the rails). Its output CM is VREFBP or VREFBN, wired inverting and crossed as above.
- Bias: the unit diodes of the convention fed by ideal 10 uA. VREFBP and VREFBN come from a diode-connected
  cascode unit (8/0.5 or 2/0.5) whose source is held at VDD - 0.3 V or 0.3 V.
- Network, the resistive stand-in: each ladder is an ideal 1.0 V source. Then R_L = 10 kOhm to L, Ra = 3.33 kOhm
  to T, Rb = 6.67 kOhm to the crossed output. The gate is at L in the high range and at T in the low range.
- Load: 2 pF per output.

Open-loop gain is vod/vid at the amplifier pins, with AC sources in series with INP/INN. Loop gain uses
series-voltage and shunt-current injection at the same pins (T = -(v1 + i2)/(1 + v1 + i2), differential).
The CM loop is broken at the outputs in the same way, with CM injection.

Corners:
- tt: 1.8 V, 27 C.
- ss_cold: ss, res/cap high, 1.71 V, -40 C.
- ss_hot: ss, res/cap high, 1.71 V, 125 C.
- ff_cold: ff, res/cap low, 1.89 V, -40 C.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| open-loop gain at 1 Hz / DC, boosters 60 dB (dB) | 150.2 / 157.5 | 151.2 / 162.0 | 146.1 / 149.9 | 152.6 / 161.3 |
| open-loop gain at 1 Hz, cascodes not boosted (dB) | 99.2 | - | - | - |
| GBW (MHz) | 36.4 | 44.4 | 26.5 | 46.0 |
| p2: open-loop phase -135 deg (MHz) | 348 | 393 | 304 | 377 |
| high range: fc (MHz) / PM (deg) | 17.7 / 75.9 | 19.1 / 82.6 | 13.1 / 80.1 | 22.2 / 70.2 |
| low range: fc (MHz) / PM (deg) | 23.3 / 73.1 | 25.6 / 81.6 | 17.3 / 77.9 | 29.1 / 66.4 |
| CM loop: f_cm (MHz) / PM (deg) | 9.6 / 76.1 | 8.5 / 87.1 | 7.0 / 78.8 | 12.6 / 71.1 |
| slew per output, 20-80 % (V/us) | 10.4 | 9.7 | 9.3 | 11.6 |
| full-scale step settled to 0.8 mV, high range (ns) | 95 | 111 | 127 | 98 |
| outputs at full scale, OUTP / OUTN (V) | 1.304 / 0.504 | 1.291 / 0.491 | 1.313 / 0.513 | 1.295 / 0.495 |
| output CM (VCM = 0.9 V) | 0.903 | 0.890 | 0.913 | 0.895 |
| X at midscale (V) | 0.697 | 0.750 | 0.672 | 0.715 |
| least VDS - Vdsat, stage 1, input CM 0.93 V (mV) | 88 (MT) | 59 (MT) | 74 (MT) | 99 (MT) |
| least VDS - Vdsat, stage 2, at full scale (mV) | 317 | 264 | 184 | 411 |
| input-referred noise at 100 kHz, differential (nV/rtHz) | 28.3 | 27.0 | 30.6 | 27.6 |
| output noise at 100 kHz with the stand-in network's resistors (nV/rtHz) | 62.1 | 58.5 | 67.9 | 59.7 |
| VDD current, ota_main + cmfb_main (uA) | 732 | 731 | 734 | 729 |
| recovery from both outputs held at 0 V, high / low range (ns to 10 mV) | 125 / 125 | 153 / 155 | 173 / 179 | 123 / 117 |

How the rows were taken:

- **Noise**: `.noise` with the default solver, v(OUTP, OUTN) against the INP series source, with the network
  resistors noiseless. The input-referred figure is the OTA's own.
  - Top contributors at tt, output-referred per device: input pair 29 nV, trims 23 nV, VBN sinks 10 nV,
    folding sources 9 nV. All are mostly flicker.
  - The poly resistors make noise in the run (RZ, RCT and RS show 4kTR terms).
- **Settling**: the ladder sources step 0.6 <-> 1.4 V with a 1 ns edge. The error is judged against the value
  at the end of a 2 us hold, rising and falling.
- **Recovery**: switches of 10 Ohm hold both outputs at 0 V for 1 us, then open.
  - A DC operating point started from the latch guess (X at 1.5 V, outputs at 0 V) also converged to the
    normal point at every corner.

With fb_network's feed-forward caps in the same deck, the rows change as follows. The caps are Ca = 5.29 pF
across Ra and Cb = 2.65 pF across Rb, with 0.8 pF of ladder poly lumped at L.

- tt: high range fc 20.6 MHz, PM 91 deg; low range fc 24.9 MHz, PM 88 deg. CM PM 75 deg.
- ff_cold: high range PM 88 deg, low range PM 85 deg. CM PM 70 deg.
- Full-scale settling: 176 ns at tt, 194 ns at ss_hot, 164 ns at ff_cold.
  - The signal path gains a first-order term with tau = Ra*Ca = 17.6 ns. The ladder's own resistance R_L has no
    matching cap across it.
  - That term, not the amplifier, sets the tail of the step.

## Not checked

- Real boosters and bias_casc: every figure above uses the ideal stand-ins.
  - The booster doublets are not in these PM, p2 or settling figures.
  - The DC gain with real boosters will be lower. The unboosted gain is 99 dB, so about 30 dB of booster gain
    gives 128 dB.
- The output CM depends on the error pair's balance: 0.890-0.913 V over the corners.
- Mismatch and offset; CMRR/PSRR; a supply ramp (only the forced-output release was run); the stage-1 outputs or
  booster outputs forced to a rail.
- The project benches (openloop, loop, cmloop, settle with the final code's DC point, noise, headroom) on the
  whole DAC.
- Slew is about 10 V/us per output, below the 16-18 V/us of the plan. The weak-inversion input pair that the
  tail's headroom needs has gm/Id near 21, so at GBW = 36 MHz, Cc has to be 7.2 pF.

## Layout

`layout/ota_main.tcl` draws the cell in Magic from the kit's device generators (`docs/plots/ota_main_layout.png`). It
is mirror-symmetric about a vertical axis, with side 1 on the left. The n-well at the top holds the folding sources as
two rows of shared diffusion with alternating drains (the sides swapped in the second row, for a common centroid) and
the PMOS cascodes below them. Under the well follow the input pair in one ABBA row of half-devices with a dummy finger
tied to TAIL at each end, the tail, the NMOS cascodes, and the trim sinks interdigitated in two rows like the folding
sources, with MNS1/MNS2 at the ends of the first. Beside the core each side holds MP2x (in line with the folding
sources), M2x and RZx, and CC1/CC2 sit at the outer ends as mirror images. The rows are strapped in metal2 and joined by
metal3 lines that end as pins on the top and bottom edges. X1 and X2 are labelled on their metal3 lines. VDD and VSS
are rails of 2 um metal1 and metal2 along the top and bottom. A p-tap ring surrounds the cell and an n-tap ring the well.

| extracted, configuration ota_main, `make test` through `.ci/run` on a clean clone of f27ae63, 2026-12-20 | value |
|---|---|
| size, area (`ota_main.area_um2`) | 187.0 x 67.8 um, 12676 um^2 |
| wiring capacitance (`ota_main.wiring_fF`) | 1481 fF, of which about 620 fF is metal4 over metal3 across the MIM plates |
| open-loop gain, tt / ss_hot / ss_cold / ff_cold | 143.7 / 138.9 / 141.7 / 145.5 dB |

At tt the extracted cell gives GBW 40.8 MHz and p2 238 MHz, against 41.3 and 267 MHz on the schematic (`signoff sim`).
