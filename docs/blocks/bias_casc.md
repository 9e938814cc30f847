# bias_casc

Cascode bias network of the amplifier. Ports: `VDD VSS IBIAS VBN VBNC VBP VBPC VREFBP VREFBN`.
Schematic: `xschem/bias_casc.sch`. It produces the bias convention of pomelo-dac: architecture, section 3.

## Topology

- IBIAS (10 uA pushed in by the bench) flows into M0, a diode-connected NMOS mirror unit (W=4, L=2). MN2 and MN3
  are unit copies of M0 that sink 10 uA each; MN1 is four unit fingers (16/2, nf 4) and sinks 40 uA. These four
  devices only copy current, so they run at L = 2 for area: M0's threshold error moves every copy's current, and
  with the first cut's 2/1 unit it alone gave about 4 mV of booster_n's cascode margin per millivolt.
- VBP: MP0, four unit PMOS fingers (32/1, nf 4) at 40 uA, fed by MN1. MP2 and MP3 are two unit PMOS fingers each
  (16/1, nf 2) that source 20 uA; MP1 (32/1, nf 4) sources 40 uA. The PMOS copies keep the diode's L = 1, because
  the kit's PMOS threshold depends on L (design failures).
- VBN: MN0, four unit NMOS fingers (8/1, nf 4) at 40 uA, fed by MP1. It is kept apart from M0 so that IBIAS and
  VBN are separate ports. The diodes of VBP and VBN run at the unit density on four times the unit's area: each
  millivolt of their threshold moved the output common mode by 1.5 to 2.9 mV through cmfb_main (cmfb_main's note,
  "Matching").
- VBNC: MNC1 copies an NMOS cascode (W=2, L=0.5 per 10 uA; two fingers at 20 uA) and is diode-connected. Under it
  sits MNC0, a triode device (two fingers of W=1, L=2) whose gate is VBNC. MNC0's drop (0.24 V at tt) is what the
  VBN sink sees under a VBNC cascode. VBPC is the PMOS mirror image at 10 uA from MN2 (MPC1 W=8, L=0.5; MPC0
  W=4.4, L=2 in triode).
- VREFBN: MNR, a weak NMOS diode (two fingers of 0.84/2.5) at 20 uA from MP3. Its VGS is the threshold plus about
  three times the unit overdrive, so a main NMOS cascode at VREFBN, whose own VGS is the threshold plus one
  overdrive, holds its source (BNS) near twice the overdrive of the sinks under it. BNS then follows the sinks'
  Vdsat over process and temperature. VREFBP is the PMOS counterpart (MPR, 1.4/1, at 10 uA into MN3). The first
  cut set each reference as a cascode replica's VGS plus 10 uA through a 30 kOhm res_high_po; that drop followed
  the poly corner, and at ff, 1.71 V, 125 C with res low it left the CM trims in triode (design failures).
- The weak diodes were 0.42/1.25 and 0.55/0.5 (0.53 and 0.28 um²). Their sizes now have four and five times the
  area, with W/L chosen so that the references keep their corner behaviour (a diode of the new size alone, 10 uA per
  finger, against the old one: VREFBN -5, -31, -12 and +8 mV, and MPR's VSG +16, +17, -12 and +21 mV, at tt, ss_hot,
  ss_cold and ff_cold; design-time decks, 2026-12-21). The lower VREFBN at ss_hot gives booster_n's PMOS cascodes their room there, and the higher
  VREFBP at ss_cold gives booster_p's output sink about 12 mV more.
- Decoupling: C1, a MIM 20x20 um (about 0.8 pF), from VBN to VSS; C2, the same size, from VBP to VDD.
  Estimated wire loads are 20 fF on VBN/VBP/VBNC/VBPC (about 200 um routes) and 10 fF on VREFBP/VREFBN.
- Unique operating point: every loop is a diode-connected device, and the branches only feed forward. With
  nodesets of all nodes at 0 V and at VDD, the operating points agreed within 0.2 mV (tt, ss_cold, ff_cold).

Every size and its reason is written beside its device in the schematic.

## Measured (first cut: poly references, unit diodes; schematic, ngspice 45, `.op`, IBIAS = 10 uA ideal, 2026-12-20)

| corner | VBN | VBNC | VBP | VBPC | VREFBP | VREFBN |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.783 | 1.055 | 0.613 | 0.403 | 0.362 | 1.112 |
| ss, 1.71 V, -40 C, res high | 0.821 | 1.057 | 0.423 | 0.242 | 0.161 | 1.180 |
| ff, 1.89 V, -40 C, res low | 0.784 | 1.005 | 0.628 | 0.443 | 0.416 | 1.066 |
| ss, 1.71 V, 125 C, res high | 0.780 | 1.118 | 0.641 | 0.398 | 0.348 | 1.165 |

- Supply current: 58 uA from VDD at tt (IBIAS excluded), for the first cut; the present sizes draw 20 uA more (10 uA
  more in each of the VBNC and VREFBN branches).
- Convention check with a unit sink plus a cascode (2/1 on VBN, 2/0.5 on VBNC, drain at 0.9 V):
  - Sink VDS: 0.250 V at tt, 0.209 V at ss_cold (Vdsat from the model: 0.144 V), 0.200 V at ff_cold and
    0.313 V at ss_hot (Vdsat 0.230 V).
  - PMOS counterpart, source VSD: 0.251 V at tt, 0.211 V at ss_cold (Vdsat 0.151 V), 0.219 V at ff_cold and
    0.295 V at ss_hot.
- Replica check inside the booster benches: the BPS node of a main-stack copy sat at VDD - 0.30 V
  (1.4976 V at tt, with the booster holding its output CM at VREFBP). BNS sat at 0.295 V.

## Not checked

- The offset of each copy alone. Mismatch is covered only through the amplifier's margins, in the project row
  `headroom_mismatch` (20 fixed seeds at each locked corner).
- Noise of the bias lines.
- Behaviour while the supply ramps, and how VBN/VBP settle when ota_main kicks them. The decoupling MIMs are
  sized by estimate only.
- The table above is the first cut's. With the weak replica diodes the least stack margin over the four corners and
  the six crossings is in the project row `headroom` and the crossings table (docs/crossings_table.md).
