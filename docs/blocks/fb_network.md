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
units in parallel and Cb is one unit, 36 x 36 um (2.647 pF). So Ca = 5.29 pF and Cb = 2.65 pF per side.

## Why the caps are this large

The summing node sees not only the amplifier's gate (about 0.5 pF) and the switch junctions. It also sees the
poly-to-substrate capacitance of the ladder and the string: 0.106 fF/um^2 in the kit model, about 53 fF per
unit, so about 1.6 pF spread along each ladder. With no caps (unit 1 x 1 um), the feedback factor at tt has a
pole near 23 MHz. At 18 / 24 MHz it costs -45 / -56 degrees in the high range and -37 / -45 degrees in the low
range. With a 20 x 20 um unit (Ca = 1.66 pF) it still costs about -21 degrees at 18-24 MHz. A unit of 34 um
flattens the high range (+1.7 %, +0.6 degrees) but leaves the low range at -12 % and -3.9 degrees. A unit of
40 um flattens the low range but lifts the high range by 19 %. 36 um splits the difference:

| feedback factor beta = -(vGP - vGN)/(vOUTP - vOUTN), code 512 | DC | 18 MHz | 24 MHz | 100 MHz | range to 100 MHz |
|---|---|---|---|---|---|
| high range, tt | 0.5000 | 0.513, +1.3 deg | 0.516, +1.3 deg | 0.529, +0.5 deg | +0..+5.8 %, 0..+1.4 deg |
| low range, tt | 0.6667 | 0.606, -1.7 deg | 0.604, -1.2 deg | 0.610, -0.3 deg | -9.4..0 %, -3.1..0 deg |
| high range, ss_cold | 0.5000 | 0.521, +0.6 deg | 0.524, +0.1 deg | 0.534, -5.3 deg | +0..+6.9 %, -5.3..+1.2 deg |
| low range, ss_cold | 0.6667 | 0.609, -1.9 deg | 0.609, -1.8 deg | 0.615, -4.7 deg | -8.6..0 %, -4.7..0 deg |
| high range, ff_cold | 0.5000 | 0.505, +1.0 deg | 0.508, +1.0 deg | 0.517, +0.9 deg | +0..+3.4 %, 0..+1.0 deg |
| low range, ff_cold | 0.6667 | 0.606, -2.5 deg | 0.601, -1.8 deg | 0.601, -0.1 deg | -10.2..0 %, -3.4..0 deg |

The cost is on the amplifier's output: seen from each output with the loop open, the network is about
1.34 pF (high range) / 1.39 pF (low range) at 50 MHz, tt. At ss_cold it is 1.50 / 1.54 pF, at ff_cold
1.19 / 1.24 pF, on top of the 2 pF load. The output pole p2 of ota_main must be placed with this load.

## Sizes

| device | size | reason |
|---|---|---|
| RA*1..3 | res_high_po W=4 L=122, 3 in parallel | Ra = R/3 from the ladder's unit: ratio of identical units |
| RB*1..6 | res_high_po W=4 L=122, 2 x (3 in parallel) | Rb = 2R/3 = two Ra in series |
| CA*1..2 | cap_mim_m3_1 36 x 36 um, 2 in parallel | Ca = 5.29 pF: beta flat within +5.8 / -9.4 % and +1.4 / -3.1 deg to 100 MHz in both ranges (tt) |
| CB* | cap_mim_m3_1 36 x 36 um | Cb = Ca/2 (Rb*Cb = Ra*Ca), the same unit so the time constants track |
| MH*, ML* | nfet_01v8 48/0.15, nf 8, body on the tap | Ron <= 500 Ohm at ss_cold, high range (VGS 0.76 V): 457 Ohm; L minimum |
| MI1, MI2 | n 1/0.15, p 2/0.15 | make rhb and rh; about 5 fF on RANGE_HI, about 0.15 pF of tap gates each |
| wire and well loads | GP/GN 30 fF (300 um route to the amp); OUTP/OUTN 82 fF (300 um route + Cb bottom plate, 2 %); TP/TN 40 fF (route + p-well to deep n-well) + 105 fF (Ca bottom plates, 2 %); LP/LN 30 fF (p-well to deep n-well) | estimates; the kit's MIM model has no bottom-plate capacitance and the nfet model no well junction |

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
