# booster_p

Gain booster of stage 1's PMOS cascodes. Ports: `VDD VSS INP INN OUTP OUTN VCMREF VBN VBNC VBP VBPC`.
Schematic: `xschem/booster_p.sch`. In the amplifier it is wired inverting, from each cascode's source to that
cascode's gate: INP = BPS1, OUTN -> BPG1, INN = BPS2, OUTP -> BPG2 (pomelo-dac: design review, R6).
VCMREF = VREFBP from bias_casc. VBNC is a port but is not used: the output branch has no NMOS cascode.

## Topology

A fully differential folded cascode, as in "Design of Cryogenic Fully Differential Gain Boosting-OTA by the
gm/Id methodology used for a 14 bit Pipelined-SAR ADC" (Wen, Luo, Zeng, Guo), section IV. Two things decide
the topology. The inputs sit near VDD - 0.30 V. The output must drive the cascode gates at
VDD - 0.30 V - VSG, which is 0.36 V at tt and 0.16 V at ss_cold. A plain five-transistor or telescopic stage
cannot span that difference.

- Input: NMOS pair M1/M2 (W=12, L=1, nf=2; 15.6 uA each, gm/Id 16.5, gm 0.26 mS). Tail MT runs 30 uA from VBN.
- Folding: PMOS sources MS1/MS2 (W=22, L=1, 25 uA) on VBP, and PMOS cascodes MC1/MC2 (W=8, L=0.5, 10 uA) on
  VBPC. MS is 10 % wider than the VBP density would give. Its VSD is 0.26 V, against 1.19 V in the VBP diode,
  so it loses about 8 % of its current. The extra width puts the nominal 10 uA back in the output branch,
  where the CMFB sits balanced.
- Output: a single NMOS sink MK1/MK2 (W=16, L=1, 10 uA, gm/Id 19, Vdsat 80 mV) on each output, with no
  cascode, for headroom (pomelo-dac: design review, R7). MK's ro sets the gain.
- Loop bandwidth: a MIM of 12x12 um (about 0.3 pF) on each output. With gm(M1) it sets the loop UGF. It
  outweighs the main cascode's gate (that gate is bootstrapped by the source follower), so the UGF hardly
  moves with the size of the main cascode.
- CT-CMFB: two PMOS pairs ME1..ME4 (W=8, L=1, about 2.5 uA each, gm/Id 14.7) with 5 uA tails (MT3/MT4, VBP).
  A PMOS pair is used because the output CM is low. The reference-side drains feed the diode MD1 (W=8, L=1),
  which mirrors 1:2 into MK. The sensing side feeds the balancing diode MD2. Sign: output CM up -> more MD1
  current -> more sink current -> output CM down.
- Supply: 61 uA from VDD at tt (2 x 25.3 uA folding sources + 2 x 5.4 uA CMFB tails).
- The cell is drawn, so its wiring comes from extraction (about 40 fF on each output).

## Measured (schematic netlist from xschem, ngspice 45, 2026-12-20)

The bench is an AC analysis on a copy of the part of stage 1 that booster_p regulates:
- PMOS folding sources W=104, L=1 on VBP.
- 80 uA and 0.2 pF at each BPS node, standing in for the input-pair drain.
- PMOS cascodes W=40, L=0.5 into X held at 0.7 V.
- 0.2 pF of extra load on each BPG.
- bias_casc from 10 uA.

The differential loop is broken at the booster outputs by a Middlebrook double-injection probe (series voltage and shunt current
injection, combined as T = (Tv*Ti - 1)/(Tv + Ti + 2)). The CMFB loop is broken by a second probe between MD1's
node and the MK gates, in a copy of the netlist.

| figure | tt 1.8 V 27 C | ss 1.71 V -40 C | ff 1.89 V -40 C |
|---|---|---|---|
| differential loop UGF | 53.1 MHz | 56.6 MHz | 65.4 MHz |
| differential loop PM | 72.5 deg | 72.9 deg | 70.7 deg |
| loop gain at 1 kHz | 42.5 dB | 35.1 dB | 43.5 dB |
| booster DC gain (loop / source-follower factor 0.79) | 44.5 dB | 37.0 dB | 45.5 dB |
| CMFB loop UGF / PM | 18.3 MHz / 67.6 deg | 19.0 MHz / 70.7 deg | 23.4 MHz / 64.2 deg |
| VCMREF (= VREFBP) / output CM | 0.362 / 0.353 V | 0.161 / 0.151 V | 0.416 / 0.406 V |
| BPS (cascode source) | VDD - 0.302 V | VDD - 0.297 V | VDD - 0.260 V |

- Sensitivity to the main cascode and folding-source size at tt (the whole copy scaled):
  - Half size: UGF 52.7 MHz, PM 65.5 deg.
  - Double size: UGF 51.1 MHz, PM 76.7 deg.
  - CMFB PM: 66.5 deg at half size, 69.4 deg at double size.
- Output CM range at tt: VCMREF swept from a bench source, booster gain measured at 1 kHz.
  - Gain >= 40 dB for VCMREF from about 0.23 V up to at least 0.75 V.
  - Gain is 38.3 dB at 0.20 V and 32.6 dB at 0.15 V.
- Start-up (transient, 1.2 us): both outputs were forced by switches (10 Ohm) and released at 200 ns.
  - Four forced states: both at VDD, both at VSS, and each crossed pair.
  - In every case the outputs returned to the free operating point. They were within 10 mV of it 23-81 ns
    after release, at tt, ss_cold and ff_cold.
  - No latch found.

## Not checked, and open

- **ss_cold gain**: 37.0 dB, below the 40 dB target. At ss_cold, VREFBP is 0.16 V, so MK has 0.15 V of VDS
  and loses ro. The cause is the kit's PMOS threshold at ss_cold plus body effect in the main cascode. It is
  the case the review's R7 expected ("lower at ss_cold"). Possible mends:
  - Move the BPS target (the VDD - 0.30 V of the bias convention) lower at that corner.
  - Use a longer MK with the CMFB pole kept above 5x the CM UGF.
  - Check ss_cold with the real ota_main before choosing.
- The UGF at ff_cold is 65.4 MHz, at the top of the 45-65 MHz plan. The window's upper side (p2/1.5) must be
  judged with the real ota_main.
- Slew of each output is 10 uA into about 0.55 pF, about 18 V/us. How it recovers after main-amp slewing is
  not checked.
- The copy of stage 1 is only a copy. X is held by a source, and the input-pair drains are ideal 80 uA
  sources. Not run: the loop with the real ota_main, mismatch, noise, ss_hot.

## Layout

The cell is drawn by `layout/booster_p.tcl` from the kit's device generators, each device as separate fingers of
W/nf, and measures 31.4 x 67.5 um (2117 um²). The bottom NMOS row holds the input pair M1/M2 in ABBA order with
an end dummy on each side. The output sinks MK1/MK2 are split about the axis around the pair (MK1 outermost), and
the diodes MD2 and MD1 and the tail MT sit at the ends. In the n-well above, the cascodes MC1/MC2 (ABBA) stand in
line with the fingers of the folding sources MS1/MS2 (ABBA) in the top row, where the CMFB tails MT3/MT4 and the
pairs ME1/ME2 and ME4/ME3 flank them. The two output MIMs sit side by side at the top, mirrored about the axis,
with their bottom plates on VSS. A substrate tap ring surrounds the cell, a tap bar separates the NMOS row from the
n-well, and the n-well has its own tap ring on VDD. Sources and drains leave each row downwards to metal2 tracks,
gates leave upwards, and metal3 spines join the rows. Finger directions alternate and mirror about the axis, and
each differential pair has mirrored spines and side-by-side tracks of equal span. The signal ports end on metal3
at the bottom edge (VBNC as a stub with no connection), and VDD and VSS are labelled on the tap rings.

Extracted by `signoff run signoff/booster_p.toml -j 2` (2026-12-20), the wiring adds 276 fF in all. That includes
42.4 and 40.7 fF on OUTN and OUTP, mostly to VSS, and 22.3 and 21.2 fF on F1 and F2. The phase margin of the
booster's loop in the boost bench with the extracted cell, with the final bias and cmfb sizes
(`make test` through `.ci/run` on a clean clone of f27ae63, 2026-12-20), is 70.7 deg at tt, 72.8 deg at ss_hot, 71.4 deg at ss_cold and 68.5 deg at ff_cold.
