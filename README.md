# pomelo-dac

pomelo-dac is transistor-level IP for SKY130: a 10-bit fully differential voltage-output DAC with ±0.8 V and
±0.4 V differential ranges, on a 1.71–1.89 V supply from −40 to 125 °C. Its output amplifier is a gain-boosted
folded-cascode stage, sized by gm/Id, followed by an NMOS common-source stage; a full-scale step settles to 0.05 %
within 250 ns into 2 pF per output.

## Block diagram

```
 VREFP VREFN (bench, through 1 ohm + 100 nF)         fb_network (per side)                      amp
   |     |                                                                         +-------------------------+
 +-+-----+----+  LP   Ra = R/3      Rb = 2R/3                                      |  ota_main               |
 | r2r_ladder |---o---[ ]---o TP---[ ]---o OUTN     (Ca || Ra, Cb || Rb: lead)    |   stage 1: NMOS-input   |
 +------------+   |         |                                                    |   folded cascode,       |
 D[9:0] --------> +- sw_hi -+- sw_lo --> GP ------------------------------------> | INP  gain-boosted       |
 (kit buffers)      (NMOS Kelvin taps, body on the tap)                          |   stage 2: NMOS CS,     |
 +------------+   mirror image: LN, TN, Rb to OUTP      GN --------------------> | INN  Miller Cc + Rz     |
 | r2r_ladder |---- LN (references swapped: the complement)                      |  booster_p  booster_n   |
 +------------+                                                                  |  cmfb_main  bias_casc   |
 RANGE_HI: 1 = gate at L, gain 1 (+-0.8 V); 0 = gate at T, gain 1/2 (+-0.4 V)    | OUTP              OUTN  |
                                                                                 +---+---------------+-----+
 IBIAS (bench, 10 uA) --> bias_casc; VCM (bench, 0.9 V) --> cmfb_main                 +-- 2 pF        +-- 2 pF
```

Leaf cells (xschem schematics in `xschem/`): `r2r_ladder`, `fb_network`, `ota_main`, `booster_p`, `booster_n`,
`cmfb_main`, `bias_casc`. Hand-written SPICE above them: `spice/amp.spice` (`amp_core`, whose loops are on ports for
the benches' probes, and `amp`, which joins them) and `spice/pomelo_core.spice` (two ladders, the network, the amp).
Each cell's design note, with the reason for every size, is in `docs/blocks/`. The gm/Id curves of the kit's
devices (`make gmid`, tt, 27 °C, schematic) are in `docs/plots/gmid.png`.

## Results

RESULTS_TABLE

## Commands

On a fresh machine of this kind (the EDA tools and the SKY130 kit installed, `signoff` on the PATH):

    make sim     # the main job: the whole DAC on transistors at typical, a full-scale step and the function
                 # sequence; prints the figures and writes build/sim/step.png
    make test    # what CI runs: the measurement-code tests, then `signoff run signoff/pomelo.toml`

`.ci/run` installs what these use (Debian packages, pytest), then runs `make test` and prints `signoff/pending`.
Other targets: `make netlist` (xschem → `build/netlist/`), `make benches` (regenerates the code-sequence decks),
`make gmid`, `make clean`.

## Sign-off

The project needs `signoff`, the project's sign-off command: `signoff run signoff/pomelo.toml` runs every bench at
the locked corners (tt; ss at 1.71 V and 125 °C; ss at 1.71 V and −40 °C; ff at 1.89 V and −40 °C) and holds each
figure to the specification's locked limits (`signoff/pomelo.limits.toml`, an equal copy of the lock). Only a last
line of **SIGNOFF PASS** is signed off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN;
CI fails on SIGNOFF FAIL or SIGNOFF ERROR.

What is not built yet stands in `signoff/pending`: the model's dynamic part and its agreement with the transistors,
the range sequencer with its bench, reset test and flow, the four drawn blocks, three of the four planted faults, and
the datasheet. Every figure here is from schematic netlists; none is from an extracted layout.

## Layout of the tree

`xschem/` leaf schematics · `spice/` levels above · `benches/` decks, their shared includes (`benches/common/`), the
measurement code (`benches/measure.py`, `benches/post.py`) and the start-up bench · `model/` the real-number model
(static part) and the INL bench · `tb/` its test bench · `tools/` gm/Id characterisation and `make sim` ·
`signoff/` configuration, locked copies, pending list · `tests/` measurement-code and model tests, `faults/` ·
`docs/` block notes, review table, design failures, plots.
