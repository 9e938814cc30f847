# booster_n

Gain booster of stage 1's NMOS cascodes. Ports: `VDD VSS INP INN OUTP OUTN VCMREF VBN VBNC VBP VBPC`.
Schematic: `xschem/booster_n.sch`. In the amplifier it is wired inverting: INP = BNS1, OUTN -> BNG1,
INN = BNS2, OUTP -> BNG2 (pomelo-dac: design review, R6). VCMREF = VREFBN from bias_casc.

## Topology

This is the mirror image of booster_p. It is a fully differential folded cascode ("Design of Cryogenic Fully
Differential Gain Boosting-OTA by the gm/Id methodology used for a 14 bit Pipelined-SAR ADC", section IV),
because its inputs sit at 0.30 V while its outputs sit at 0.30 V + VGS (1.07-1.18 V).

- Input: PMOS pair M1/M2 (W=28, L=0.5, nf=4; 10.1 uA each, gm/Id 16.4 in the DAC at tt). L=0.5 keeps the gate
  capacitance on BNS small; the width (doubled from the first cut's 14) lowers VSG, which keeps the tail in
  saturation at ss_cold. Tail MT is 20 uA from VBP.
- Folding: NMOS sinks MS1/MS2 (W=4, L=1, 20 uA) on VBN, and NMOS cascodes MC1/MC2 (W=4, L=0.5, 10 uA) on VBNC.
  The cascodes run at half the convention density, so their lower VGS leaves the sinks above them room under
  mismatch at ff_cold.
- Output load: PMOS sources ML1/ML2 (W=16, L=1, 10 uA) driven by the CMFB, under PMOS cascodes MPC1/MPC2 (W=8,
  L=0.5) on VBPC. VBPC leaves the load about 0.25 V, and ML runs at half the VBP density so that its Vdsat keeps
  its margin in that 0.25 V at ss_cold under mismatch. Both sides are cascoded, so the gain is about 64 dB.
- Loop bandwidth: a MIM of 12x12 um (about 0.3 pF) on each output, with gm(M1), sets the UGF near 47 MHz in the
  DAC at tt. The first cut had 6x6 um; in the DAC its common-mode loop had only 40 deg at ff_cold (see below and
  the design failures).
- CT-CMFB: two NMOS pairs ME1..ME4 (W=4, L=1, about 4.6 uA each, gm/Id 16) with 10 uA tails (MT3/MT4, VBN).
  The reference-side drains feed the PMOS diode MD1 (W=16, L=1), which mirrors 1:1 into ML. The sensing
  side feeds the balancing diode MD2 (the same size). Sign: output CM up -> less MD1 current -> less load current -> output CM
  down.
- Supply: about 56 uA from VDD at tt (19 uA tail, 2 x 9.3 uA loads, 2 x 9.3 uA CMFB).
- The cell is drawn, so its wiring comes from extraction (about 40 fF on each output).

## Measured (schematic netlist from xschem, ngspice 45, 2026-12-20)

The bench is an AC analysis on a copy of the part of stage 1 that booster_n regulates:
- NMOS sinks W=10, L=1 on VBN (about 50 uA), with 0.1 pF at each BNS node.
- NMOS cascodes W=10, L=0.5 up to X held at 0.7 V.
- 0.2 pF of extra load on each BNG.
- bias_casc from 10 uA.

The loops are broken by Middlebrook double-injection probes as for booster_p (differential loop at the outputs; CMFB loop between
MD1's node and the ML gates). The table below is of the first cut (6x6 um output MIMs) on that copy; the figures
of the cell as it is now, in the whole DAC, follow it.

| figure | tt 1.8 V 27 C | ss 1.71 V -40 C | ff 1.89 V -40 C |
|---|---|---|---|
| differential loop UGF | 54.6 MHz | 58.8 MHz | 68.2 MHz |
| differential loop PM | 82.0 deg | 82.2 deg | 81.2 deg |
| loop gain at 1 kHz | 62.5 dB | 61.5 dB | 63.6 dB |
| booster DC gain (loop / source-follower factor 0.82) | 64.2 dB | 63.2 dB | 65.3 dB |
| CMFB loop UGF / PM | 30.7 MHz / 64.6 deg | 21.2 MHz / 78.8 deg | 36.9 MHz / 62.3 deg |
| VCMREF (= VREFBN) / output CM | 1.112 / 1.105 V | 1.180 / 1.155 V | 1.066 / 1.066 V |
| BNS (cascode source) | 0.295 V | 0.297 V | 0.256 V |

- Sensitivity to the main cascode and sink size at tt (the whole copy scaled):
  - Half size: UGF 55.1 MHz, PM 78.1 deg.
  - Double size: UGF 53.1 MHz, PM 83.9 deg.
  - CMFB PM: 63.7 deg at half size, 66.0 deg at double size.
- Output CM range at tt: VCMREF swept from a bench source.
  - Gain >= 57 dB for VCMREF from 0.8 V to 1.4 V.
  - Gain >= 62 dB from 0.8 V to 1.3 V.
- Start-up (transient, 1.2 us): both outputs were forced by switches (10 Ohm) and released at 200 ns.
  - Four forced states: both at VDD, both at VSS, and each crossed pair.
  - In every case the outputs returned to the free operating point. They were within 10 mV of it 33-62 ns
    after release, at tt, ss_cold and ff_cold.
  - No latch found.

In the whole DAC (the project's boost bench in `signoff run signoff/pomelo.toml`, through `.ci/run` on a clean clone
of commit 0e7e1bf, schematic, 2026-12-20), with the 12x12 um output MIMs:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| differential loop UGF | 47.0 MHz | 34.4 MHz | 47.8 MHz | 63.1 MHz |
| differential loop PM | 85.4 deg | 86.2 deg | 85.8 deg | 84.5 deg |
| CMFB loop UGF / PM | 27.2 MHz / 66.5 deg | 20.3 MHz / 70.4 deg | 18.6 MHz / 78.4 deg | 34.8 MHz / 62.6 deg |
| UGF over the worse range's crossover | 2.14 | 2.09 | 2.03 | 2.32 |
| main amplifier's p2 over UGF | 5.90 | 5.30 | 6.90 | 3.80 |

With the 6x6 um MIMs the same bench (an earlier `signoff run` of the same day) gave a UGF of 120 MHz at tt and 156 MHz at ff_cold (p2 over UGF 1.53 there)
and a CMFB loop of 57 MHz / 45.1 deg at tt and 70 MHz / 40.3 deg at ff_cold: the real main cascodes carry more
current than the copy, and the copy's BNG load was larger than the real one.

## Not checked, and open

- ss_cold: the output CM is 25 mV below VCMREF, and the CMFB loop gain falls to 25 dB. At 1.71 V the load and
  its cascode have only 0.53 V between them.
- The copy of stage 1 is only a copy. X is held by a source. Not run: the loop with the real ota_main,
  mismatch, noise, ss_hot, and slew recovery.

## Layout

The cell is drawn by `layout/booster_n.tcl` by the plan of booster_p, and measures 45.5 x 69.4 um (3154 um²). The
bottom NMOS row holds the folding sinks MS1/MS2 between the CMFB tails MT3/MT4 and the pairs ME1/ME2 and ME4/ME3,
with the cascodes MC1/MC2 in line above them. In the n-well, the next row holds the input pair M1/M2 in ABBA order,
repeated, with an end dummy on each side, the two fingers of the tail MT either side of it, and the PMOS cascodes
MPC1/MPC2 (ABBA, split about the axis) at the ends. The top row holds the loads ML1/ML2, each finger in line with
its cascode, around the CMFB diodes in the order MD2 MD1 MD1 MD2. The output MIMs, tap rings, tap bar, tracks,
spines and ports are arranged as in booster_p, mirrored about the axis, and every signal port ends on metal3 at the
bottom edge.

With the wider cascodes, loads and CMFB diodes, the extraction in the clean-clone CI run of d50a63b (2026-12-21)
adds 407 fF of wiring in all (356 fF before). The phase margin of the booster's loop in the boost bench with the
extracted cell is 80.5 deg at tt, 82.0 deg at ss_hot, 80.7 deg at ss_cold and 78.7 deg at ff_cold, its CM loop's
62.0, 65.5, 65.6 and 58.8 deg, and the loop gain at 1 kHz is 67.6 dB at ss_cold against 63.0 dB before (`signoff sim
signoff/pomelo.toml boost --corner ss_cold --samples 0`, 2026-12-21).
