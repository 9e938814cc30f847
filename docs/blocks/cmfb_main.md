# cmfb_main

Common-mode loop of the main amplifier. Schematic: `xschem/cmfb_main.sch`, drawn in Magic (`layout/cmfb_main.tcl`).
Ports (subckt order): `VDD VSS OUTP OUTN VCM CMC1 CMC2 VBN`.
Plan: pomelo-dac: architecture, sections 1 and 3 (CM loop row); pomelo-dac: design review, R3, R4 and L9; review of
the signed-off 10-bit DAC, S6 and S7.

## Topology

- **Sense**: res_high_po RS1/RS2 from OUTP/OUTN to the sense node SNS, each with a MIM (CS1/CS2) across it as a
  feed-forward cap.
- **Error pair**: NMOS pair ME1 (gate SNS) and ME2 (gate VCM) on split tails MET1/MET2 from VBN.
  - MD, an NMOS in triode with its gate on VDD, joins the two sources and degenerates the pair. It carries only
    signal current. CD, a MIM across MD, puts a zero near 30 MHz in the CM loop.
- **Loads**: PMOS diodes MPA (ME1, the matching dummy) and MPB (ME2).
- **Mirror to the CMC nodes**: MPB is mirrored x3 by MPM1/MPM2 into the NMOS diodes MND1/MND2, whose gates are the
  CMC nodes. Nothing else draws current from a CMC node, so I(MND) = 3 I(ME2) over the whole range.
  - ota_main's trims MNT1/MNT2 (36/1.5, nf 12) are 4 times the diode, finger for finger, and carry the CM
    correction into stage 1's sinks.
- **Tie**: RCT (about 0.5 kOhm) ties CMC1 to CMC2, far below the diodes' 2/gm, so the flicker of the diode-branch
  devices reaches the two trims as common mode and not in antiphase.

A rise of the output common mode raises SNS, which takes current from ME2 and so from MPB, the mirrors and the CMC
diodes. The trims then sink less current from stage 1, X1 and X2 rise, and stage 2 pulls both outputs down.

The standing trim current is 12 times the tail current, which is a copy of VBN. The stage-1 sink current that the
trims must supply is the folding current less the input pair's half and the fixed sink MNS. The output CM error
at midscale is the difference between the two, referred to the outputs through the loop's transconductance
(12 Gm_e, about 0.8 mS at tt). The tails are L = 3 because that length tracks the stage-1 currents over
temperature best: with L = 2 the tail fell 2.4 % against its tt ratio at -40 C and rose 2.6 % at 125 C, and with
L = 1 it fell 6 % at ss_cold (design failures, "cmfb_main: tails that drift from the stage-1 sinks").

MD sets Gm_e = 1/(2/gm + R_MD) together with the pair's own gm, so Gm_e falls at high temperature and slow
corners as the transistors do, and so do the loop's other poles: MPB's diode node (about 40 MHz at tt by hand)
and the CMC node (MND's gm against the trims' gates). A poly degeneration kept its value while these poles moved, which
left 51.7 deg at ss with the RC corner low at 125 C. The range that pulls stage 1 off a rail (design review, R4)
is 12 times the tail current above the standing trim current, about 110 uA per side at tt by hand. The start-up bench's
`out_low` and `x_high` cases show it in both ranges.

## Sizes

Operating points at tt, code 512, whole DAC: the offset bench's deck and operating point with cmfb_main as its
schematic and the other amplifier cells extracted, currents and gm read from ngspice's device table (2026-12-21); ME1/ME2 at their present width from the
schematic headroom run of the clean-clone CI run of 9a80918 (tt, code 512).

| device | W/L (um), nf | current | gm/Id | reason |
|---|---|---|---|---|
| RS1, RS2 | res_high_po 1 x 370 | - | - | about 121 kOhm (>= 100 kOhm) per output; CM only, so 1 um wide |
| CS1, CS2 | cap_mim_m3_1 20 x 10 | - | - | 0.42 pF: sense node flat past f_cm against the pair's gates |
| ME1, ME2 | 160/1, 16 | 9.5 uA | 24 | weak inversion; wide for a low VGS, so the tails keep their margin at ss_cold under mismatch |
| MD | 1/1 | - | - | triode, gate on VDD: about 5.3 kOhm at tt, 3.2 to 9.5 kOhm over the four corners |
| CD | cap_mim_m3_1 17 x 28 | - | - | about 1 pF across MD: zero near 30 MHz |
| MET1, MET2 | 4.25/3 | 9.5 uA | 8.1 | split tails from VBN; L = 3 tracks the stage-1 sinks over temperature, area for matching |
| MPA, MPB | 8/1 | 9.3 uA | 10.0 | PMOS diode loads; L = 1 for matching, DB pole above 4 f_cm |
| MPM1, MPM2 | 24/1, 3 | 27.9 uA | 10.0 | x3 mirror into each CMC node |
| MND1, MND2 | 9/1.5, 3 | 27.9 uA | 9.9 | CMC diode; three 3/1.5 fingers, as the trim's twelve |
| RCT | res_high_po 2 x 2 | - | - | about 0.5 kOhm tie CMC1-CMC2 |

Supply at tt: error pair 2 x 9.5 uA plus mirrors 2 x 27.9 uA, 75 uA.

## Results

The sample rows and the CM phase margin are from the clean-clone CI run of d50a63b (`.ci/run`, 2026-12-21), on the
whole DAC with the four amplifier cells extracted; the tails' margin is from the same run's `signoff/schematic.toml`
(schematic); the CM error without mismatch is from `signoff sim signoff/pomelo.toml offset --corner C --samples 0`
on the design with the 80/1 pair (2026-12-21). Over the six crossings (`make crossings` on b8de489, schematic) the CM
phase margin is 63.0 deg (ss, RC low, -40 C) to 78.4 deg.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output CM error, code 512, no mismatch (mV) | 2.6 | 0.4 | 0.2 | 4.3 |
| output CM error, 20 fixed-seed samples (mV) | -6.6 to 8.4 | - | -7.7 to 6.9 | - |
| output offset, the same samples (mV) | -4.2 to 4.8 | - | -4.4 to 4.8 | - |
| CM phase margin (deg) | 68.1 | 76.4 | 76.3 | 59.8 |
| amplifier's least VDS - Vdsat under mismatch, 20 samples (mV) | 71.8 | 63.5 | 62.2 | 54.9 |

## Error pair width

With ME1/ME2 at 80/1 the tails MET1/MET2 were the least margin of the amplifier at ss_cold under mismatch: 48.9 mV
in one of 20 fixed-seed samples, 56.3 mV without mismatch (`signoff sim signoff/schematic.toml headroom`, schematic,
2026-12-21). The tails' VDS is VCM less the pair's VGS, and their Vdsat is set by VBN, so only a lower VGS gives them
room. At 160/1 the least margin at ss_cold is 62.2 mV over the same samples. The pair's gate capacitance then
divides the sense node's feed-forward path, which cost 8 deg of CM phase margin at ff_cold (52.2 deg, schematic)
until CS1/CS2 doubled with it (62.2 deg). A shorter pair (80/0.5) gave no room: 47.6 mV.

## Matching

Current errors after the error pair are referred to its input through Gm_e, and errors of the trim current through
the loop's 12 Gm_e. By hand, the largest terms are the tail pair MET1/MET2 (12.8 um^2 each), MPB, and the VBN diode
in bias_casc, which moves the tails and the stage-1 sinks in opposite senses. Over 20 fixed-seed samples the output
CM error has a sigma of 4.1 mV at tt and 4.0 mV at ss_cold (CI run of d50a63b), against 6.5 mV at tt before MD and
the L = 3 tails. Larger
loads (MPA/MPB 16/1, MPM 48/1) took about 0.4 mV off that sigma and 5 deg off the CM phase margin at ff_cold, so
they were not taken.

## Not checked

- Mismatch of RS1/RS2 alone, and the CM error's spread under mismatch at ss_hot and ff_cold.

## Layout

The cell is drawn in Magic from the kit's device generators, inside one substrate tap ring. From top to bottom it
holds the PMOS row in its own n-well ring, the error pair, the row of tails and CMC diodes, and the resistor array
with the three MIMs over it. Tap rows separate the NMOS rows from each other and from the array. The error pair is
drawn in two-finger pieces, common-centroid (ABBA four times), with a dummy at each end and MD on the axis between the
halves. MD's gate takes VDD from the n-well ring through a track above the pair. MPM1 and MPM2 are interleaved and
mirrored about the axis around MPA and MPB. MET stands as a mirrored pair, MND1 and MND2 interleaved and mirrored,
with RCT across the axis, and every row ends in dummies. RS1 and RS2 are nine 41.1 um strips each, interleaved
about a common centroid with an empty slot on the axis, and a grounded dummy strip at each end. CD sits on the axis
over the array, and CS1 and CS2 mirror each other below it. OUTP and OUTN leave at the bottom corners, CMC1 and
CMC2 at the sides, and VDD, VBN and VCM at the top.

The cell measures 64.1 x 101.9 um, 6533 um^2 (cmfb_main.area_um2), with 410 fF of extracted wiring capacitance
(cmfb_main.wiring_fF); the error pair's row sets the width. It is clean in Magic's DRC and the kit's KLayout deck and
matches its schematic in LVS (configuration cmfb_main in the clean-clone CI run of d50a63b, 2026-12-21).
