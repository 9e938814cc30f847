# r2r_ladder

Schematic: `xschem/r2r_ladder.sch`. Ports (subckt order): `VDD VSS VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 OUT`,
D9 the MSB. Plan: pomelo-dac: architecture, sections 1 and 3 (ladder matching, ladder switches).

## Topology

10-bit voltage-mode R-2R. Nodes n0 (LSB end) .. n8, OUT (MSB end); one series R between neighbours (9 units),
one 2R leg per bit from its node to a switch node s0..s9, and a termination 2R leg from n0 to VREFN. Every leg
bottom goes to VREFP (bit = 1) or VREFN (bit = 0) through a transmission gate; the termination leg has an
always-on copy of the bit-0 TG, so every leg carries exactly one conducting TG.

    V(OUT) = VREFN + (VREFP - VREFN) * code / 1024,   Thevenin resistance R_L = R

Both TGs of a leg are full TGs with equal halves (PMOS 384/0.15, NMOS 120/0.15). The PMOS half carries a
leg whose reference is 1.4 V (VSG = 1.4 V), the NMOS half a leg at 0.6 V (VGS = VDD - 0.6 V); the other half
is off at that level. The N-side ladder has VREFP and VREFN swapped (so that LN is the complement). A cell with a
PMOS-only switch to VREFP and an NMOS-only switch to VREFN would have no conducting switch at all in that instance.
With full TGs both instances see the same switch resistance at each reference level.

Driver per bit: D -> inv1 (1/0.5 um, the only load on D, about 3 fF) -> d1 -> inv2 (8/4 um) -> dt -> inv3
(8/4 um) -> db. The TG to VREFP has PMOS gate = db and NMOS gate = dt. The TG to VREFN has NMOS gate = db and
PMOS gate = dt. Each of dt and db carries about 0.9 pF of TG gate. A gate net halfway through its swing leaves
the conducting half of both TGs off (for example, db at 0.9 V gives VSG = 0.5 V on the PMOS at 1.4 V and
VGS = 0.3 V on the NMOS at 0.6 V), so a leg opens before it closes and VREFP is never shorted to VREFN.

## Switch resistance and leg compensation

A switch in series with a 2R leg breaks the R-2R ratio. With an ideal-resistor model of the ladder
(uniform switch resistance r, endpoint line):

| r (Ohm), not compensated | R_L error | DNL max | INL max |
|---|---|---|---|
| 50 | +0.17 % | 0.85 LSB | 0.42 LSB |
| 25 | +0.08 % | 0.40 LSB | 0.22 LSB |

So a leg switch of 50 Ohm with no compensation misses the 0.1 LSB goal by about 8x. The design compensates
instead: each leg is two units of L = 121.91 um, where the series units are L = 122 um. Each leg unit is
0.09 um (7.3 Ohm) short, so leg resistor + mean switch resistance = 2R at tt, and R_L = R.

What cannot be compensated is the difference between the two switches. The bit-1 and bit-0 resistances r1 and r0
move differently over corners, and the difference bows the transfer curve by about 0.01 LSB per Ohm of r1 - r0.
From the corner spread of the two devices (pfet at VSG 1.4 V: 0.95-1.23x its tt value; nfet at VGS VDD-0.6:
0.52-1.68x), 0.1 LSB at every corner needs r of about 15 Ohm, compensated. So the sizes are
MP 384/0.15 um (nf 32) for r1 = 15.0 Ohm and MN 120/0.15 um (nf 12) for r0 = 13.7 Ohm at tt (r0 about 9 % below
r1, which centres r1 - r0 over corners).

## Sizes

| device | size | reason |
|---|---|---|
| unit resistor (RS*, series) | res_high_po W=4 L=122 | W >= 4 um for matching: body 2.06 %/sqrt(W*L) = 0.093 % per unit; the head (about 83 Ohm, 6.3 %/sqrt(W)) adds 0.026 % of R; 0.097 % in all. L for R = 10.003 kOhm at 325 Ohm/sq (model at tt) |
| leg units (RL*a, RL*b) | res_high_po W=4 L=121.91 | same unit, 7.3 Ohm short each: leg + mean Ron = 2R at tt |
| MP1_k, MP0_k, MP0_t | pfet 384/0.15, nf 32 | PMOS half of each TG: Ron 15.0 Ohm at VSG 1.4 V (tt), L minimum for Ron |
| MN1_k, MN0_k, MN0_t | nfet 120/0.15, nf 12 | NMOS half: Ron 13.7 Ohm at VGS 1.2 V (tt), about 9 % below the PMOS half |
| MI1 | n 0.5/0.15, p 1/0.15 | input inverter: keeps the load on each D input at about 3 fF |
| MI2, MI3 | n 4/0.15, p 8/0.15 (nf 2) | drive dt and db (about 0.9 pF each) with edges of about 1 ns |
| CD9 | cap_mim_m3_1 14.6 x 14.6 um (435 fF) at m9 | MSB delay trim: with CW_m9, equal first-moment delay of the MSB and of bits 0 to 8 at OUT |
| CD8 | cap_mim_m3_1 10.6 x 10.6 um (231 fF) at m8 | the same trim for bit 8 against bits 0 to 7 |
| wire loads | OUT 30 fF (300 um to fb_network), n0..n8 10 fF, m8 and m9 5 fF (to the trims), s* 5 fF, db/dt 5 fF, VREFP/VREFN 100 fF (1 mm bus) | estimates at 0.1 fF/um |

Resistor bodies connect to VSS (substrate), so the model's poly-to-substrate capacitance (about 53 fF per unit)
is in every simulation. That capacitance, spread along the ladder, sets its output impedance at high frequency.

## Major-carry trims

At a major carry the bit that turns on reaches OUT through its own 2R leg, while the bits that turn off reach it
through the series units as well, whose poly-to-substrate capacitance delays them. Their weights cancel at DC, so
the difference of the two arrivals is a spike. At 511 -> 512 the MSB leads bits 0 to 8 by about 0.6 ns of
first-moment delay, which gave 72 mV at LP - LN. A skew in the MSB's driver cannot match this over the corners,
because the carry's impulse moves 0.4 nV s per ns of skew and inverter delay does not follow the poly RC.

The two top legs therefore carry a MIM to VSS at their midpoints (CD9, CD8). The added delay is that MIM against
the legs' own poly, so it follows the resistor corner, and the MIM follows the cap corner as the poly capacitance
does. CD8 is set first (bit 8 against bits 0 to 7, the same structure one node down), then CD9 with CD8 in place,
since CD8 slows bit 8's share of the lower bits. Bits 7 and below are not trimmed: their carries are half, a quarter
and so on of the 511 -> 512 spike, and each trim makes the one above it larger.

LP - LN of the two ladders with fb_network in the high range and both outputs held at 0.9 V (design-time deck,
ideal code edges of 0.1 ns, 2026-12-21, schematic):

| carry | untrimmed, tt | trimmed, tt | trimmed, worst of tt, ss_hot, ss_cold, ff_cold |
|---|---|---|---|
| 511 -> 512 | +72 mV, 0.48 nV s | -5.3 mV, 0.06 nV s | -7.3 mV (ff_cold), 0.07 nV s (ss_hot) |
| 512 -> 511 | -90 mV, 0.60 nV s | -17 mV, 0.08 nV s | -21 mV (ss_cold), 0.14 nV s (ss_hot) |
| 255 -> 256 | +33 mV, 0.24 nV s | +0.4 / -1.7 mV, 0.01 nV s | not run |
| 127 -> 128 | +15 mV, 0.11 nV s | +13 mV, 0.11 nV s | not run |

The falling carry keeps more because the drivers' rising and falling delays differ, so the skew between the MSB
and the lower bits changes sign with the direction of the carry. At the DAC's output the glitch is 0.12 to 0.27 nV s
with a 7 to 17 mV peak over the four corners (bench `glitch`). The trims add about 22 ns to the full-scale settling at tt.

## Measured (schematic)

Runs: plain ngspice-45 on the xschem netlist of this schematic. The bench is a design-time deck, not kept in the project: ideal sources for
VDD, VREFP = 1.4 V, VREFN = 0.6 V and the D inputs (D = VDD for 1), with nothing on OUT. Operating points were
run at each code. Corners: tt = 1.8 V, 27 C; ss_cold = ss, res/cap high, 1.71 V, -40 C; ff_cold = ff, res/cap
low, 1.89 V, -40 C; ss_hot = ss, res/cap high, 1.71 V, 125 C. Date: 2026-12-20.

V(OUT) against the ideal VREFN + 0.8 V * code / 1024, in LSB of 781.25 uV (tt):

| code | 0 | 1 | 85 | 341 | 511 | 512 | 682 | 1023 |
|---|---|---|---|---|---|---|---|---|
| V(OUT) (V) | 0.600000 | 0.600781 | 0.666401 | 0.866395 | 0.999208 | 0.999993 | 1.132800 | 1.399220 |
| error (LSB) | 0.000 | 0.000 | -0.006 | -0.014 | -0.013 | -0.009 | -0.012 | 0.000 |

| figure | tt | ss_cold | ff_cold | ss_hot |
|---|---|---|---|---|
| Ron, bit-1 switch at VREFP (Ohm), MSB leg | 15.0 | 18.4 | 14.3 | 15.4 |
| Ron, bit-0 switch at VREFN (Ohm), MSB leg | 13.7 | 18.3 | 7.2 | 22.7 |
| R_L at code 512 (10 uA into OUT) | 10003.1 Ohm | 11035 Ohm | 8308 Ohm | 12048 Ohm |
| R_L against the unit R at that corner | 0.00 % | +0.01 % | -0.01 % | 0.00 % |
| largest bit-weight error (endpoint line, 2^k codes) | -0.010 LSB (b8) | -0.018 LSB (b9) | -0.068 LSB (b8) | +0.048 LSB (b8) |
| INL, worst of 29 codes (0, 1, 2^k, 2^k-1, 85, 341, 682, 1023) | 0.014 LSB | 0.018 LSB | 0.093 LSB | 0.066 LSB |
| DNL at the 511->512 carry | +0.005 LSB | -0.034 LSB | +0.029 LSB | -0.020 LSB |
| VREFP current, code 512 / 1023 / 341 | 20.0 / 26.7 / 97.7 uA | - | - | - |
| VDD current, static (drivers only) | 10-13 nA | 0.1 nA | 3 nA | 0.16-0.22 uA |

Unit R at each corner (res_high_po W=4, L=122, same model): 10003 Ohm tt, about 11035 Ohm ss_cold, about 8309 Ohm
ff_cold, about 12048 Ohm ss_hot. The tt value is simulated; the corner values are scaled from a simulated
L = 121.8 um unit, so the R_L rows at the corners are good to about 0.01 %.

All-code sweeps (1024 operating points each, same bench, V(OUT) printed to 1 uV = 0.0013 LSB), endpoint line:

| corner | INL max | DNL max | error against ideal |
|---|---|---|---|
| tt | 0.019 LSB (code 731) | 0.011 LSB | -0.018..+0.005 LSB |
| ss_cold | 0.023 LSB (code 518) | 0.035 LSB (511->512) | -0.022..+0.017 LSB |
| ff_cold | 0.098 LSB (code 439) | 0.029 LSB (511->512) | -0.097..+0.003 LSB |

ff_cold is at the limit of the 0.1 LSB goal. There the NMOS halves are at half their tt resistance (7.2 Ohm
against 14.3 Ohm for the PMOS halves), and the bow follows that difference. With ideal switches (resistors only)
the ladder is exact by construction, because leg + switch = 2R.

Reference current of the pair as used, from the fb_network bench at tt (two ladders, the N one with the
references swapped, and the network held by the loop): VREFP supplies 45.0 uA at codes 0 and 512 and 98.1 uA at
code 1023 (high range), and 35.0 / 45.0 / 88.2 uA at codes 0 / 512 / 1023 in the low range. Through a 10 Ohm
reference impedance, VREFP would move by about 0.5 mV (0.7 LSB of 781 uV) with the code. The reference
impedance therefore belongs in the INL budget.

## Not checked

- Mismatch: no Monte Carlo run here. The plan's worst of 20 (0.3-0.5 LSB) rests on sigma(unit) of about 0.1 %;
  the switches add little, since a Ron mismatch of 10 % is 1.5 Ohm, about 0.02 LSB on the MSB.
- Transients: charge injection of the 0.9 pF TG gates into the legs was not separated from the carry glitch, and
  the break-before-make claim comes from the gate levels, not from a transient run. Carries below 127 -> 128 were
  not run.
- The N instance (references swapped) was simulated only inside the fb_network bench (codes 0, 512, 1023, with
  gains as expected). No INL run was made with the references swapped.
- ss_hot was run once with the key codes above. No all-code sweep at any corner other than tt.
- Layout: legs and series units must be interleaved with dummies, and the 2R legs shortened by 0.09 um as drawn
  above. The isolated wells are not needed here, since all PMOS bodies are on VDD and all NMOS bodies on VSS.
