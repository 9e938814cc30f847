# bias_casc

Cascode bias network of the amplifier. Ports: `VDD VSS IBIAS VBN VBNC VBP VBPC VREFBP VREFBN`.
Schematic: `xschem/bias_casc.sch`. It produces the bias convention of pomelo-dac: architecture, section 3.

## Topology

- IBIAS (10 uA pushed in by the bench) flows into M0, a diode-connected unit NMOS (W=2, L=1). MN1, MN2 and MN3
  are unit copies of M0 that sink 10 uA each.
- VBP: MP0, a unit PMOS diode (W=8, L=1), fed by MN1. MP1, MP2 and MP3 are unit PMOS copies of VBP that source
  10 uA each.
- VBN: MN0, a unit NMOS diode (W=2, L=1), fed by MP1. It is kept apart from M0 so that IBIAS and VBN are
  separate ports. After the M0 -> MP0 -> MN0 copies its gate is 2.2 mV below M0's at tt, 2 % in current.
- VBNC: MNC1 copies an NMOS cascode (W=2, L=0.5 per 10 uA) and is diode-connected. Under it sits MNC0, a
  triode device (W=1, L=2) whose gate is VBNC. MNC0's drop (0.25 V at tt) is what the VBN sink sees under a
  VBNC cascode. VBPC is the PMOS mirror image (MPC1 W=8, L=0.5; MPC0 W=4.4, L=2 in triode).
- VREFBP: MPR copies a main PMOS cascode (W=8, L=0.5 per 10 uA, body at VDD) and is diode-connected. Its source
  sits at VDD - 0.30 V, set by R1 (res_high_po W=1, L=92, 30 kOhm) carrying 10 uA. So VREFBP is the gate
  voltage that a main cascode needs to hold its source (BPS) at VDD - 0.30 V. It tracks the cascode's VSG,
  including body effect, across corners. VREFBN is the NMOS counterpart (MNR W=2, L=0.5 on R2 to VSS).
- Decoupling: C1, a MIM 20x20 um (about 0.8 pF), from VBN to VSS; C2, the same size, from VBP to VDD.
  Estimated wire loads are 20 fF on VBN/VBP/VBNC/VBPC (about 200 um routes) and 10 fF on VREFBP/VREFBN.
- Unique operating point: every loop is a diode-connected device, and the branches only feed forward. With
  nodesets of all nodes at 0 V and at VDD, the operating points agreed within 0.2 mV (tt, ss_cold, ff_cold).

Every size and its reason is written beside its device in the schematic.

## Measured (schematic netlist from xschem, ngspice 45, `.op`, IBIAS = 10 uA ideal, 2026-12-20)

| corner | VBN | VBNC | VBP | VBPC | VREFBP | VREFBN |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.783 | 1.055 | 0.613 | 0.403 | 0.362 | 1.112 |
| ss, 1.71 V, -40 C, res high | 0.821 | 1.057 | 0.423 | 0.242 | 0.161 | 1.180 |
| ff, 1.89 V, -40 C, res low | 0.784 | 1.005 | 0.628 | 0.443 | 0.416 | 1.066 |
| ss, 1.71 V, 125 C, res high | 0.780 | 1.118 | 0.641 | 0.398 | 0.348 | 1.165 |

- Supply current: 58 uA from VDD at tt (IBIAS excluded).
- Convention check with a unit sink plus a cascode (2/1 on VBN, 2/0.5 on VBNC, drain at 0.9 V):
  - Sink VDS: 0.250 V at tt, 0.209 V at ss_cold (Vdsat from the model: 0.144 V), 0.200 V at ff_cold and
    0.313 V at ss_hot (Vdsat 0.230 V).
  - PMOS counterpart, source VSD: 0.251 V at tt, 0.211 V at ss_cold (Vdsat 0.151 V), 0.219 V at ff_cold and
    0.295 V at ss_hot.
- Replica check inside the booster benches: the BPS node of a main-stack copy sat at VDD - 0.30 V
  (1.4976 V at tt, with the booster holding its output CM at VREFBP). BNS sat at 0.295 V.

## Not checked

- Mismatch and the offset of the copies. Each output is a second-generation copy, so a few percent of
  current error is expected.
- Noise of the bias lines.
- Behaviour while the supply ramps, and how VBN/VBP settle when ota_main kicks them. The decoupling MIMs are
  sized by estimate only.
- The resistor drop follows the res corner: 0.26 to 0.34 V. VREFBP at ss_cold is 0.16 V, below the
  0.3-0.5 V of pomelo-dac: design review, R7. See the note in booster_p.
