# cmfb_main

Common-mode loop of the main amplifier, first cut. Schematic: `xschem/cmfb_main.sch`.
Ports (subckt order): `VDD VSS OUTP OUTN VCM CMC1 CMC2 VBN`.
Plan: pomelo-dac: architecture, sections 1 and 3 (CM loop row); pomelo-dac: design review, R3 and R4.

## Topology

- **Sense**: res_high_po RS1/RS2 from OUTP/OUTN to the sense node SNS, each with a MIM (CS1/CS2) across it as a
  feed-forward cap.
- **Error pair**: degenerated NMOS pair, ME1 (gate SNS) and ME2 (gate VCM).
  - Split tails MET1/MET2 on VBN.
  - RD between the two sources carries only signal current. CD, a MIM across RD, puts a zero at about 20 MHz
    in the CM loop.
- **Loads**: PMOS diodes MPA (ME1, the matching dummy) and MPB (ME2).
- **Mirror to the CMC nodes**: MPB is mirrored x2 by MPM1/MPM2 into the CMC nodes. At each CMC node the
  NMOS diode MND1/MND2 (3/1.5) takes what is left after a fixed 10 uA sink MNF1/MNF2 (1 VBN unit):
  I(MND) = 2 I(ME2) - 10 uA.
  - ota_main's trims MNT1/MNT2 (39/1.5, nf 13: 13 fingers of the same 3/1.5) mirror the diode x13 into
    stage 1's sinks.
- **Tie**: RCT (about 0.5 kOhm) ties CMC1 to CMC2. It is far below the diodes' 2/gm (about 20 kOhm). So the
  flicker of the small diode-branch devices, multiplied by 13, reaches the two trims as common mode and not
  in antiphase.

Sign: output CM up -> SNS up -> less ME2 current -> CMC down -> less sink current in stage 1 -> X up -> outputs
down.

**Range (start-up, design review R4)**: the subtraction of the fixed 10 uA gives a full range of 2.2-2.6x
nominal. A plain mirror gave only the pair's 1.6-1.8x, because the tails run out of headroom at VCM - VGS.
- Trim with the sense node at VCM: 96-107 uA per side.
- Trim at full range (sense node at 0 V, trim drain at 0.3 V): 215-255 uA.
- The folding source is 191 uA.

**Gain**: G_cm = 2 x 13 x Gm_e per side, with Gm_e = 1/(2/gm + RD) = 21 uS. That gives 0.46-0.69 mS over the
corners (0.58 mS at tt, 0.3 gm1) at low frequency. With Cc = 7.2 pF it puts f_cm near 10 MHz (design review, R3). Above the RD-CD zero the error pair's
gain rises by (2/gm + RD)/(2/gm), about 3.7, which advances the phase at f_cm.

## Sizes

| device | W/L (um), nf | current (tt) | reason |
|---|---|---|---|
| RS1, RS2 | res_high_po 1 x 370 | - | 121 kOhm (>= 100 kOhm) per output. CM only, so 1 um wide |
| CS1, CS2 | cap_mim_m3_1 10 x 10 | - | 0.21 pF: sense node flat past f_cm against the ME1 gate (about 0.1 pF, partly bootstrapped) |
| ME1, ME2 | 40/1, 4 | 9 uA | gm/Id 22, weak inversion: source = VCM - VGS stays above the tail Vdsat (54 mV margin at ss_cold). ME2 can reach about 17 uA at full range |
| RD | res_high_po 1 x 82 | - | 27 kOhm: low-gain error pair, G_cm about 0.3 gm1 |
| CD | cap_mim_m3_1 12 x 12 | - | 0.3 pF: zero 1/(2 pi RD CD) about 20 MHz, against the CMC-node pole (trim gates) |
| MET1, MET2 | 2/1 | 9 uA | 1 VBN unit each, split tails |
| MPA, MPB | 4/0.5 | 9 uA | PMOS diodes, short L for a high pole; MPA matches the drain voltage of ME1 to ME2's |
| MPM1, MPM2 | 8/0.5, 2 | 17 uA | x2 mirror into each CMC node |
| MND1, MND2 | 3/1.5 | ~7 uA | CMC diode; the same finger as the trim in ota_main (same L = 1.5), k = 13 |
| MNF1, MNF2 | 2/1 | 10 uA | 1 VBN unit: the subtraction that widens the range |
| RCT | res_high_po 2 x 2 | - | 0.53 kOhm tie CMC1-CMC2 (noise, above) |
| wire loads | capacitors to VSS | - | SNS 10 fF, CMC1/CMC2 15 fF each |

Supply at tt: 2 x 9 uA (error pair) + 2 x 17 uA (mirrors, which also feed MNF) = 53 uA.

## Measured (schematic)

The runs are the same decks and date as in the ota_main note (plain ngspice-45 on the xschem netlists, ideal
booster and bias stand-ins, resistive network stand-in, 2 pF, 2026-12-20).

- The CM loop is broken at both outputs: series voltage and shunt current injection, in common mode.
- The range sweep runs cmfb_main's devices alone, with a trim device at 0.3 V drain and SNS swept 0 to 1.5 V.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| CM loop gain at 1 Hz (dB) | 92.0 | 95.2 | 83.7 | 96.9 |
| f_cm (MHz), high / low range | 9.6 / 9.5 | 8.5 / 8.3 | 7.0 / 6.9 | 12.6 / 12.5 |
| CM PM (deg), high / low range | 76.1 / 75.5 | 87.1 / 86.2 | 78.8 / 78.3 | 71.1 / 70.6 |
| CM gain margin (dB) | 21.8 | - | - | 21.5 |
| output CM (VCM = 0.9 V) | 0.903 | 0.890 | 0.913 | 0.895 |
| CMC at midscale (V) | 0.733 | 0.776 | 0.715 | 0.744 |
| least VDS - Vdsat in the cell (mV) | 81 (MET) | 54 (MET) | 71 (MET) | 88 (MET) |
| trim per side, sense node at VCM / at 0 V (uA) | 104 / 247 | 96 / 215 | 107 / 234 | 100 / 255 |
| G_cm per side at DC, sense node 0.85-0.95 V (mS) | 0.58 | 0.55 | 0.46 | 0.69 |

The last two rows come from a DC sweep of the cell alone: OUTP = OUTN swept 0 to 1.45 V, a trim device
(39/1.5, nf 13) on each CMC with its drain held at 0.3 V.

With fb_network's feed-forward caps in the deck: CM PM is 75 deg at tt, 70 deg at ff_cold, 86 deg at ss_cold
and 78 deg at ss_hot.

## Not checked

- The output CM error of -10..+13 mV comes from the mirror's VDS differences (MPB against MPM, MNF against the
  VBN diode). It was not trimmed.
- Mismatch of RS1/RS2 and of the error pair (CM offset); the loop with real boosters and bias_casc.
- Layout.

## Layout

The cell is drawn in Magic from the kit's device generators, inside one substrate tap ring. From top to bottom it
holds the PMOS row in its own n-well ring, the error pair, the row of tails, fixed sinks and CMC diodes, and the
resistor array with the three MIMs over it. Tap rows separate the NMOS rows from each other and from the array.
The error pair is drawn in two-finger pieces, common-centroid (ABBA twice), with a dummy at each end. MPM1 and
MPM2 are interleaved and mirrored about the axis around MPA and MPB. MET, MNF and MND stand as mirrored pairs with
RCT across the axis, and every row ends in dummies. RS1 and RS2 are nine 41.1 um strips each, interleaved about a
common centroid, with RD as one strip on the axis and a grounded dummy strip at each end. CD sits on the axis over
the array, and CS1 and CS2 mirror each other below it. OUTP and OUTN leave at the bottom corners, CMC1 and CMC2 at
the sides, and VDD, VBN and VCM at the top.

The cell measures 35.6 x 101.5 um, 3617 um^2 (cmfb_main.area_um2), with 291 fF of extracted wiring capacitance
(cmfb_main.wiring_fF). On the extracted netlist the CM phase margin is 69.0 deg at tt, 74.0 deg at ss_hot,
84.6 deg at ss_cold and 61.7 deg at ff_cold (`signoff run signoff/cmfb_main.toml -j 2`, all four corners, 2026-12-20).
