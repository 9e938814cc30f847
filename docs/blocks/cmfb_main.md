# cmfb_main

Common-mode loop of the main amplifier. Schematic: `xschem/cmfb_main.sch`, drawn in Magic (`layout/cmfb_main.tcl`).
Ports (subckt order): `VDD VSS OUTP OUTN VCM CMC1 CMC2 VBN`.
Plan: pomelo-dac: architecture, sections 1 and 3 (CM loop row); pomelo-dac: design review, R3, R4 and L9.

## Topology

- **Sense**: res_high_po RS1/RS2 from OUTP/OUTN to the sense node SNS, each with a MIM (CS1/CS2) across it as a
  feed-forward cap.
- **Error pair**: degenerated NMOS pair, ME1 (gate SNS) and ME2 (gate VCM).
  - Split tails MET1/MET2 on VBN.
  - RD between the two sources carries only signal current. CD, a MIM across RD, puts a zero near 20 MHz in the
    CM loop.
- **Loads**: PMOS diodes MPA (ME1, the matching dummy) and MPB (ME2).
- **Mirror to the CMC nodes**: MPB is mirrored x3 by MPM1/MPM2 into the CMC nodes. At each CMC node the NMOS
  diode MND1/MND2 (4.5/1.5) takes what is left after a fixed sink MNF1/MNF2: I(MND) = 3 I(ME2) - I(MNF).
  - ota_main's trims MNT1/MNT2 (36/1.5, nf 12) are 8 times the diode and carry the CM correction into stage 1's
    sinks.
- **Tie**: RCT (about 0.5 kOhm) ties CMC1 to CMC2, far below the diodes' 2/gm, so the flicker of the diode-branch
  devices reaches the two trims as common mode and not in antiphase.

Sign: output CM up -> SNS up -> less ME2 current -> CMC down -> less sink current in stage 1 -> X up -> outputs
down.

The tails and the fixed sinks share L = 2, so the subtraction tracks over the corners. The range that pulls stage 1
off a rail (design review R4) is shown by the start-up bench's `out_low` and `x_high` cases in both ranges, at every
corner and over four mismatch samples.

## Sizes

Operating points at tt, code 512, whole DAC (schematic; `signoff sim signoff/pomelo.toml offset --corner tt`,
2026-12-20).

| device | W/L (um), nf | current | gm/Id | reason |
|---|---|---|---|---|
| RS1, RS2 | res_high_po 1 x 370 | - | - | about 121 kOhm (>= 100 kOhm) per output; CM only, so 1 um wide |
| CS1, CS2 | cap_mim_m3_1 10 x 10 | - | - | 0.21 pF: sense node flat past f_cm |
| ME1, ME2 | 80/1, 8 | 8.7 uA | 23 | weak inversion; wide for a low VGS, so the tails keep their margin at ss_cold |
| RD | res_high_po 1 x 41 | - | - | about 14 kOhm: Gm_e about 42 uS, twice the first cut's |
| CD | cap_mim_m3_1 17 x 17 | - | - | about 0.6 pF: zero near 20 MHz |
| MET1, MET2 | 3/2 | 8.7 uA | 8.6 | split tails from VBN; L = 2 for matching |
| MPA, MPB | 8/1 | 8.7 uA | 10.2 | PMOS diode loads; L = 1 for matching, DB pole above 5 f_cm |
| MPM1, MPM2 | 24/1, 3 | 25.9 uA | 10.3 | x3 mirror into each CMC node |
| MND1, MND2 | 4.5/1.5 | 13.8 uA | 10.1 | CMC diode; the trim is 8 of it |
| MNF1, MNF2 | 3.8/2 | 12.1 uA | 8.6 | fixed sink; L as the tails |
| RCT | res_high_po 2 x 2 | - | - | about 0.5 kOhm tie CMC1-CMC2 |

Supply at tt: error pair 2 x 8.7 uA plus mirrors 2 x 25.9 uA, 69 uA.

## Matching

The first cut's output CM error had a sigma of 22.6 mV over 20 fixed-seed samples at tt. A 1 mV threshold shift on
each of the amplifier's devices in turn showed why: current errors after the error pair are referred to its input
through the degenerated Gm_e, so MPB (4/0.5), the tail MET2 (2/1) and the VBN diode (2/1) moved the output CM by 4.0,
3.3 and 2.9 mV per mV. Halving RD doubled Gm_e; the trim ratio went from 13 to 8 and the mirror from 2 to 3 to keep
the loop gain and the range; the branch devices and bias_casc's mirrors grew. Sigma is now 7.6 mV (-18.6 to +7.6 mV
over the same 20 samples, amplifier cells extracted; `make test` through `.ci/run` on a clean clone of f27ae63,
2026-12-20), held by the project row `output_cm_error`.

## Not checked

- Mismatch of RS1/RS2 alone and the CM error's spread at corners other than tt.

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
(cmfb_main.wiring_fF). On the extracted netlist the CM phase margin is 69.1 deg at tt, 74.1 deg at ss_hot,
84.6 deg at ss_cold and 61.7 deg at ff_cold (configuration cmfb_main, `make test` through `.ci/run` on a clean clone of f27ae63, 2026-12-20).
