# fb_network

Schematic: `xschem/fb_network.sch`. Ports (subckt order): `VDD VSS RANGE_HI LP LN OUTP OUTN GP GN`.
Plan: pomelo-dac: architecture, section 1 (network) and section 3 (phase margin, ratio); pomelo-dac: design
review, R1 and R2.

## Topology

Per side, crossed: LP --Ra-- TP --Rb-- OUTN and LN --Ra-- TN --Rb-- OUTP, with Ra = R/3 and Rb = 2R/3.
Kelvin taps choose the node that the amplifier input sees:

- RANGE_HI = 1: GP = LP, GN = LN. Gain (Ra + Rb)/R_L = 1, span +-0.8 V, amplifier input CM 0.95 V.
- RANGE_HI = 0: GP = TP, GN = TN. Gain Rb/(R_L + Ra) = 1/2, span +-0.4 V, amplifier input CM 0.933 V.

The tap switches carry only the amplifier's gate current, so the gains are ratios of resistors alone. Every
resistor, here and in r2r_ladder, is the same res_high_po unit (W = 4 um, L = 122 um, 10.003 kOhm at tt).
Ra is 3 units in parallel, and Rb is two such groups in series (6 units). A unit of the same W at L/3 would
have other heads and another end effect, so the same-unit series/parallel combination keeps the ratio
R_L : Ra : Rb a ratio of identical units.

Tap switches: nfet_01v8 only (a PMOS half would not conduct at 0.93-0.95 V). Each sits in an isolated p-well
whose body is tied to its tap node (B pin on LP or TP), so the switch has VSB = 0 and VGS = VDD - 0.95 V.
In the off range the tap and GP differ by at most about 0.13 V, so the well junction stays below forward
conduction. Two inverters make rh and rhb from RANGE_HI: MH* gates on rh, ML* gates on rhb.

Feed-forward caps (cap_mim_m3_1): Ca across Ra and Cb across Rb, with Ra*Ca = Rb*Cb, so Ca = 2 Cb. Ca is two MIM
units in parallel and Cb is one unit of 12 x 12 um (about 0.3 pF), so Ra*Ca is about 2 ns.

## How the caps are sized

The summing node sees the amplifier's gate (about 0.5 pF), the switch junctions and the poly-to-substrate
capacitance of the ladder and the string (0.106 fF/um^2 in the kit model, about 53 fF per unit, 1.6 pF spread
along each ladder). Without lead caps the feedback factor has a pole near 23 MHz, against crossovers of 14 to 24
MHz. The first cut made the feedback factor flat to 100 MHz with 36 x 36 um units (Ca = 5.29 pF), which put
Ra*Ca = 17.6 ns in the signal path: it set the settling tail (230.8 ns at ss_hot) and coupled each full-scale step
of the summing node to the outputs (a 17 mV wrong-way kick). The caps are now sized for about 70 deg of phase margin
at the worst corner and no more. With 12 x 12 um units the loop has 71.3 deg at ff_cold in the low range
(schematic, `signoff sim signoff/pomelo.toml loop --corner ff_cold`, 2026-12-20), settling is 135.6 ns at tt and
the full-scale kick is 1.8 mV.

## Sizes

| device | size | reason |
|---|---|---|
| RA*1..3 | res_high_po W=4 L=122, 3 in parallel | Ra = R/3 from the ladder's unit: ratio of identical units |
| RB*1..6 | res_high_po W=4 L=122, 2 x (3 in parallel) | Rb = 2R/3 = two Ra in series |
| CA*1..2 | cap_mim_m3_1 12 x 12 um, 2 in parallel | Ca about 0.6 pF: about 70 deg of loop margin at ff_cold |
| CB* | cap_mim_m3_1 12 x 12 um | Cb = Ca/2 (Rb*Cb = Ra*Ca), the same unit so the time constants track |
| MH*, ML* | nfet_01v8 48/0.15, nf 8, body on the tap | Ron <= 500 Ohm at ss_cold, high range (VGS 0.76 V): 457 Ohm; L minimum |
| MI1, MI2 | n 1/0.15, p 2/0.15 | make rhb and rh; about 5 fF on RANGE_HI, about 0.15 pF of tap gates each |
| wire and well loads | GP/GN 30 fF (300 um route to the amp); OUTP/OUTN 36 fF (300 um route + Cb bottom plate, 2 %); TP/TN 40 fF (route + p-well to deep n-well) + 12 fF (Ca bottom plates, 2 %); LP/LN 30 fF (p-well to deep n-well) | estimates; the kit's MIM model has no bottom-plate capacitance and the nfet model no well junction |

## Measured (schematic)

Runs: plain ngspice-45 on the xschem netlists of fb_network and r2r_ladder, in a design-time deck not kept in the
project. The bench holds
two real r2r_ladder cells (the N one with the references swapped), ideal sources for VDD, VREFP = 1.4 V,
VREFN = 0.6 V, VCM = 0.9 V, the D inputs and RANGE_HI. In place of the amplifier it has a bench stand-in:
0.5 pF from each input to ground and a VCVS pair of gain 5e5 around VCM, with its input low-passed at about
1e-10 Hz. The stand-in closes the loop at DC only: AC sources in series with the outputs drive the open loop
for beta, and a 1 A AC current into GP gives the tap Ron as v(GP) - v(tap). Corners as in r2r_ladder (tt 1.8 V
27 C; ss_cold ss, res/cap high, 1.71 V, -40 C; ff_cold ff, res/cap low, 1.89 V, -40 C). Date: 2026-12-20.
Gains are (vod(1023) - vod(0)) / (2 * 0.8 V * 1023/1024).

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| gain, high range | 1.000004 | 0.999929 | 1.000037 |
| gain, low range | 0.500001 | 0.499974 | 0.500012 |
| full-scale ratio high/low | 2.000003 (+0.0002 %) | 1.999963 (-0.0018 %) | 2.000027 (+0.0014 %) |
| vod at codes 0 / 1023, high range (V) | -0.800004 / +0.798441 | -0.799944 / +0.798380 | -0.800029 / +0.798467 |
| vod at codes 0 / 1023, low range (V) | -0.400001 / +0.399220 | -0.399979 / +0.399198 | -0.400009 / +0.399228 |
| tap Ron, high range (at 0.95 V) | 89 Ohm | 457 Ohm | 36 Ohm |
| tap Ron, low range (at 0.933 V) | 80 Ohm | 345 Ohm | 34 Ohm |
| amp input CM, high / low range (V) | 0.9500 / 0.9333 | 0.9500 / 0.9333 | 0.9500 / 0.9333 |
| VDD current, network and both ladders, static | 21 nA | - | - |

## Not checked

- With a real amplifier: loop gain, phase margin and settling. Above they use the stand-in.
- ss_hot. The tap Ron there lies between tt and ss_cold, by the device runs made for sizing.
- Noise. The switches add 4kT*Ron: 457 Ohm at ss_cold is about 2.4 nV/rtHz per tap.
- Transient of a range change, and charge injection from the tap switches into GP/GN.
- Mismatch of Ra/Rb against the ladder units (the ratio row is judged without mismatch).
- Layout: the deep n-well of the tap switches (its junction capacitance is an estimate here), the MIM arrays
  with a dummy ring, and resistor dummies.
