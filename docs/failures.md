# Design failures

## r2r_ladder: N ladder with no conducting switch
- Block: r2r_ladder.
- Symptom: with the references swapped (N ladder: VREFP port at 0.6 V, VREFN port at 1.4 V), the MSB leg's
  switch node followed the ladder instead of its reference (2.5 % of the AC signal at the switch node). The
  feedback factor read 0.512 where 0.500 was expected. Schematic, tt, 2026-12-20.
- Cause: the first cut had a PMOS-led switch to VREFP and an NMOS-led switch to VREFN, with minimum partners.
  In the N instance the PMOS sits at 0.6 V (VSG 0.6 V) and the NMOS at 1.4 V (VGS 0.4 V), so both are off.
- Fix: both switches of a leg are full TGs with equal halves (PMOS 384/0.15, NMOS 120/0.15). The PMOS half
  carries a leg at 1.4 V and the NMOS half a leg at 0.6 V, in either instance.

## r2r_ladder: 50 Ohm switches in uncompensated 2R legs
- Block: r2r_ladder.
- Symptom: an ideal-resistor model of the ladder with 50 Ohm in every 2R leg gives DNL 0.85 LSB and INL 0.42 LSB
  (endpoint line) against the 0.1 LSB goal. R_L is +0.17 %.
- Cause: Ron in series with 2R breaks the R-2R ratio (the leg is 2R + Ron, the series element only R). Ron/2R
  of 0.25 % is multiplied up to about 0.4 % of the MSB weight.
- Fix: shorten each leg unit by half the mean Ron (L 121.91 um against 122 um), so leg + switch = 2R at tt.
  Cut Ron to 15 / 13.7 Ohm, so that the corner spread of bit-1 against bit-0 Ron (not compensable) stays
  below 0.1 LSB: 0.093 LSB INL at ff_cold, the worst of the corners run.

## fb_network: summing-node pole from poly-to-substrate capacitance
- Block: fb_network.
- Symptom: the feedback factor had a pole near 23 MHz (tt). The phase was -45 / -56 degrees at 18 / 24 MHz in
  the high range and -37 / -45 degrees in the low range. With Ca = 1.66 pF (planned for about 0.5 pF of input)
  it was still about -21 degrees.
- Cause: the res_high_po units (W = 4 um for matching) carry about 53 fF each to substrate. That is about 1.6 pF
  spread along each ladder, more than the amplifier's 0.5 pF gate.
- Fix: Ca = 5.29 pF, Cb = 2.65 pF (36 x 36 um MIM units). The network now adds about 1.35-1.4 pF per output at
  tt, which is left to the placement of the amplifier's output pole.

## booster_p: operating point aborted by a model bin
- Block: booster_p (the same holds for any nfet_01v8 cell).
- Symptom: `.op` aborted with "Fatal: Dsub = -0.197 is negative" on the tail, an nfet_01v8 W=4 L=1 nf=2.
  Every later analysis in the deck was empty. Schematic, tt, 2026-12-20.
- Cause: the kit's model bin for 2 um fingers at L=1 with nf=2 has a negative Dsub. The same width with
  nf=1 is valid.
- Fix: the tail is drawn as nf=1 (W=4 or 6). Before use, every W/L/nf combination in the cell was run alone
  through `.op` and checked for a "Fatal" line.

## booster_p: DC gain at the 40 dB edge
- Block: booster_p.
- Symptom: the first cut (10 uA input pair, no output capacitor) gave 40.1 dB of booster gain. Its loop UGF
  was 62 MHz, at the top of the window. Schematic, tt, 2026-12-20.
- Cause: the gain is gm(input) x ro(output sink). The sink cannot be cascoded (headroom), and a longer L buys
  almost no ro at this gm/Id in the kit (gm/gds 158 at L=1, 167 at L=2).
- Fix: the input pair runs 15.6 uA at gm/Id 16.5 (gm 0.26 mS), with a 0.3 pF MIM on each output to bring the
  UGF back to 53 MHz. Gain is now 44.5 dB at tt. The UGF also moves less with the main cascode size
  (52.7/51.1 MHz at half/double size).

## booster_p: output CM 37-44 mV below VCMREF
- Block: booster_p.
- Symptom: the output CM sat 37-44 mV below VREFBP, and BPS 25 mV below VDD - 0.30 V. Schematic, tt,
  2026-12-20.
- Cause: the folding sources at VBP density run at 0.26 V VSD and give 8 % less than the VBP diode. That left
  7.6 uA for the output branch against the 10 uA that the CMFB diode mirrors. The CMFB pair had to unbalance to
  match.
- Fix: folding sources W=22 (10 % above the density). The output CM is now 9 mV below VREFBP, and BPS is at
  VDD - 0.302 V.

## bias_casc: VBNC and VBPC left 0.4 V on the sinks
- Block: bias_casc.
- Symptom: with the triode devices under the cascode copies at W/L = 0.5/2 (NMOS) and 2/2 (PMOS), a unit
  sink under a VBNC cascode had 0.41 V of VDS, and the PMOS source 0.37 V of VSD. The convention asks
  0.25 V. Schematic, tt, 2026-12-20.
- Cause: the triode devices were too narrow.
- Fix: W/L = 1/2 (NMOS) and 4.4/2 (PMOS). The results are 0.250/0.251 V at tt and 0.209/0.211 V at ss_cold
  (Vdsat 0.144/0.151 V).

## booster_p: gain 37 dB at ss_cold (open)
- Block: booster_p.
- Symptom: the booster's DC gain is 37.0 dB at ss, 1.71 V, -40 C (40 dB targeted). Its output CM is 0.151 V.
  Schematic, 2026-12-20.
- Cause: VREFBP is only 0.16 V at ss_cold (the main PMOS cascode needs VSG of about 1.25 V with body effect at
  a 1.41 V source). The single output sink has 0.15 V of VDS and loses ro.
- Fix: not yet made. Candidates are a lower BPS target at that corner, or a longer output sink with the CMFB
  pole kept high. Check first with the real ota_main.

## ota_main / cmfb_main: start-up latch with both outputs at 0 V
- Block: ota_main with cmfb_main.
- Symptom: the DC operating point of the first cut settled in the latch at tt. Both outputs were at 0.01 V,
  X1/X2 at 1.50 V, and each input device carried 7 uA. Schematic, tt, 2026-12-20.
- Cause: the sinks at full CM trim could take only 171 uA (trim) + 9 uA (VBN sink), below the 187 uA of the
  folding source. The degenerated error pair reached only 1.64x its nominal current. At full range its split
  tails lose headroom: their sources sit at VCM - VGS, and one tail ran at VDS 0.13 V.
- Fix: each CMC node gets a fixed 10 uA VBN sink and a x2 PMOS mirror, so the diode carries 2 I(ME2) - 10 uA.
  The error pair is wider (40/1) for a lower VGS. The full range is now 2.2-2.6x nominal: 215-255 uA of trim
  against a 191 uA folding source. From both outputs held at 0 V and released, the amplifier recovers at tt,
  ss_cold, ss_hot and ff_cold, and the latch guess no longer holds as an operating point.

## ota_main / cmfb_main: differential noise from the CM trims
- Block: ota_main with cmfb_main.
- Symptom: input-referred noise of 152 nV/rtHz at 100 kHz, tt, against a 30 nV/rtHz plan. Schematic, .noise,
  2026-12-20.
- Cause: each side's trim mirrored its own CMC diode x14. The diode, the fixed sink and the PMOS mirror of each
  branch are small devices (2-8 um^2). Their flicker reached the two sides' sinks independently, that is as a
  differential signal: 90 % of the output noise power.
- Fix: RCT (res_high_po, 0.5 kOhm) ties CMC1 to CMC2, so the two branches' noise reaches the trims as common
  mode. Trims and CMC diodes moved to L = 1.5. The result is 28 nV/rtHz at tt and 27-31 nV/rtHz over the corners.

## cmfb_main: CM phase margin lost to the trim gates
- Block: cmfb_main.
- Symptom: CM loop PM fell to 55 deg at tt, from 64-70 deg, when the trims went to L = 1.5. Schematic,
  2026-12-20.
- Cause: the tied CMC nodes carry about 2 x 0.45 pF of trim gate on about 0.17 mS of diode gm. That is a pole
  near 24 MHz, only 2.5x f_cm.
- Fix: CD, a 0.3 pF MIM across the degeneration resistor RD, puts a zero near 20 MHz in the error pair. CM PM is
  now 76 deg at tt and 71 deg at ff_cold, with a gain margin of 22 dB.

## inl bench: bit weights summed by the model missed 0.6 LSB
- Block: the inl bench and the model's static part.
- Symptom: INL from summed single-bit steps was 0.33-0.62 LSB over 20 samples at tt; from DC runs of every code
  it was 0.17-0.39 LSB. `superposition_lsb` (each code against the sum of its bits' steps) was 0.60 LSB at tt.
  Schematic, `signoff sim signoff/pomelo.toml inl --corner tt`, 2026-12-20.
- Cause: the two ladders draw a code-dependent current through the references' source resistance (none at code 0,
  about 40 uA for any single bit), so every single-bit step carries about 100 uV of reference drop that the
  full-scale code does not repeat ten times. A sum of bit weights is not the ladder's transfer.
- Fix: the inl bench runs every code of both ladders on the shared references (1 Ohm each, as in all benches),
  and the model keeps one LP - LN value per code.

## openloop / boost: p2 read from the phase at 1 Hz, and undefined at ss_hot
- Block: the measurement code (benches/measure.py, open_loop).
- Symptom: p2 came out about 30 % high at tt, and at ss_hot the benches stopped with "open-loop phase never falls
  135 deg within the sweep". Schematic, `signoff run`, 2026-12-20.
- Cause: two. The dominant pole sits near 1 Hz in a 145 dB amplifier, so the phase at 1 Hz is already about
  -33 deg, and the drop was counted from there. At ss_hot the nulling resistor's zero cancels the output pole:
  the phase stops at -116 deg near 190 MHz and returns towards 0 over a -20 dB feed-forward floor.
- Fix: the drop counts from the DC phase (the multiple of 180 deg nearest the first point, A being real at DC),
  and where the phase turns back before -135 deg, p2 is the frequency of its lowest point. Tests of both cases.
  The sweeps went from 20 to 50 points a decade, so a notch cannot hide between two points.

## whole DAC: no DC solution from a cold start at -40 C
- Block: amp (all its cells together).
- Symptom: at ss_cold and ff_cold every stepping method failed and ngspice's transient fallback gave the operating
  point; in the start-up bench's ramp deck it ended with VBP near 0 V and the output common mode at 0.45-0.74 V,
  a non-physical state. Schematic, `signoff run`, 2026-12-20.
- Cause: many high-gain loops (main amplifier, two boosters, three common-mode loops) with bias nets that start at
  0 V; more Newton iterations and more gmin or source steps did not help.
- Fix (first cut): a `.nodeset` at the typical operating point inside amp_core (spice/amp.spice). It did not help:
  with or without it, every deck built on the amplifier fell back to the transient operating point at -40 C.
- Second look: each block converges alone at ss_cold (bias_casc, either booster with fixed inputs, cmfb_main with
  fixed outputs and a trim device), and so do the amplifier with fb_network driven from ideal ladder nodes, the
  ladders alone, and the whole DAC in the low range. The whole DAC in the high range fails, and so does the
  amplifier with fb_network fed through 10 kOhm from ideal sources. A 1e10 or 1e12 ohm shunt on every node, more
  Newton iterations and 200 gmin or source steps change nothing, so no node floats. The failure needs the loop
  closed at the ladder node through the ladder's own resistance; its cause inside the stepping algorithms was not
  found. The `.nodeset` is out of the IP netlist. Every bench's operating point, whichever way ngspice found it,
  is proved by a kicked transient, and a bench whose log shows the transient operating point says so in a note.

## booster_n: common-mode loop at 40 deg in the DAC at ff_cold
- Block: booster_n.
- Symptom: in the whole DAC, booster_n's own common-mode loop had 45.1 deg at tt and 40.3 deg at ff_cold (limit
  45 deg), with its UGF at 57 / 70 MHz; its differential loop crossed at 120 / 156 MHz, leaving p2 / UGF at 1.53
  at ff_cold. Schematic, `signoff run signoff/pomelo.toml` (bench boost), 2026-12-20.
- Cause: the cell was sized on a copy of stage 1 whose cascodes carried 50 uA at a larger gate load than the real
  ones (116 uA, about 0.08 pF at BNG); both loops of the booster ran about twice as fast in the DAC, and its
  output MIMs (6x6 um, about 0.08 pF) were the smallest in the amplifier.
- Fix: output MIMs 12x12 um (about 0.3 pF, as in booster_p). In the DAC: differential UGF 34-63 MHz (UGF / fc
  2.0-2.3, p2 / UGF 3.8-6.9), common-mode loop 62.6-78.4 deg over the four corners
  (`signoff run` through `.ci/run`, clean clone of 0e7e1bf).

## amplifier: DC figure read on an unstable equilibrium
- Block: amp, with booster_n wired straight (the planted fault).
- Symptom: `openloop` read 146.6 dB at tt with the fault in, while a 1 uA, 2 ns kick into BNO1 sent OUTP to 1.63 V.
  Schematic, 2026-12-20.
- Cause: the DC solution of a circuit with a positive-feedback loop can sit on its unstable equilibrium, where the
  small-signal gain is high.
- Fix: every bench that reads a DC point runs a transient from it with 1 uA, 2 ns kicks into BNG1, BPG1, X1 and
  OUTP, and the figure stands only when the outputs and their common mode return within 1 mV and the inner nets
  (X1/X2, BPG1/2, BNG1/2) within 10 mV. `openloop` measures the gain again
  about the state the circuit settled in (a .nodeset from the transient's end): -32.5 dB with the fault at tt.

## kicks: current source into a net that does not exist
- Block: benches (kick_core.sp).
- Symptom: ngspice stopped with exit code -11 (a crash) in the first `offset` deck. Schematic, tt, 2026-12-20.
- Cause: the kick was aimed at xdac.xamp.xcore.BNG1, but BNG1 is a port of amp_core; the net is named in the
  parent, xdac.xamp.BNG1, so the source made a new node with nothing else on it.
- Fix: kicks and probes name each net where it is created (xdac.xamp.BNG1, xdac.xamp.xcore.xota.X1).

## cmfb_main: output common-mode error sigma 22.6 mV
- Block: cmfb_main (and bias_casc's mirrors).
- Symptom: 20 fixed-seed samples at tt gave an output CM error of -47..+34 mV (sigma 22.6 mV). Schematic, `signoff
  sim signoff/pomelo.toml offset --samples 20`, 2026-12-20.
- Cause: a 1 mV threshold shift moved the output CM by 4 mV at MPB (4/0.5), 3.3 mV at the tail MET2 (2/1) and
  2.9 mV at the VBN diode (2/1): current errors after the error pair are referred back through its degenerated
  Gm_e of 21 uS. The sensitivities were found by a 1 mV delvto on each of the amplifier's 80 devices in turn; with
  5 mV um for Avt they predicted sigma 23.6 mV.
- Fix: RD halved (Gm_e about 42 uS) with the trim ratio cut from 13 to 8 and the PMOS mirror raised from 2 to 3;
  MPA/MPB 8/1, MPM 24/1, tails 3/2 and fixed sinks 3.8/2 at the same L; the bias mirrors as four unit fingers at
  40 uA. Sigma 6.4 mV (-20.4..+6.4 mV) over the same 20 samples right after; 7.6 mV (-18.6..+7.6 mV) in the final
  circuit (weak replica diodes in bias_casc, amplifier cells extracted; CI run of f27ae63).

## bias_casc: cascode references follow the poly sheet resistance
- Block: bias_casc (VREFBN and VREFBP).
- Symptom: at ff, 1.71 V, 125 C with res and cap low the CM trims MNT1/MNT2 sat in triode (VDS - Vdsat = -2.5 mV).
  Schematic, `signoff sim signoff/crossings/crossings.toml headroom --corner ff_hot_low`, 2026-12-20.
- Cause: each reference was a cascode replica's VGS plus 10 uA through a res_high_po of about 30 kOhm, whose drop
  moves with the poly corner and not with the sinks' Vdsat.
- Fix: each reference is a weak diode (NMOS 0.42/1.25, PMOS 0.55/0.5) at 10 uA, whose VGS is Vt plus about three
  times the unit overdrive, so the cascodes' sources sit near twice the sinks' overdrive at every corner; the trims
  went to 36/1.5 (nf 12) for a lower Vdsat. Least margin over the six crossings 50.9 mV (booster_n's PMOS cascode at
  ss, 1.71 V, 125 C, res low).

## fb_network: lead caps twice the size the margin needs
- Block: fb_network.
- Symptom: Ra*Ca = 17.6 ns in the signal path: settling 230.8 ns at ss_hot and 234.3 ns at ff, 1.71 V, 125 C with
  res and cap high; the full-scale edges kicked the output about 17 mV the wrong way. Schematic, 2026-12-20.
- Cause: the caps were sized for a flat feedback factor, not for a phase margin.
- Fix: units of 12x12 um (Ra*Ca about 2 ns), sized for about 70 deg at the worst corner (71.3 deg at ff_cold, low
  range); with Rz 2x4 um the loop keeps 71-81 deg. Settling 135.6 ns at tt (schematic, `signoff sim ... settle`).


## settle: finals of the wrong code at -40 C
- Block: benches (settle, glitch).
- Symptom: at every crossing `settle` stopped with "never settled: 1.6 V off the final value". Schematic, `signoff run
  signoff/crossings/crossings.toml`, 2026-12-20.
- Cause: the DC point of each final code was taken after `alter`ing the dc values of the PWL code sources, but at
  -40 C the operating point comes from ngspice's transient operating point, which uses each source's value at t = 0:
  both finals were the start code's.
- Fix: the sources start at a parameter (`fin` in settle, `g` in glitch) that `alterparam` sets to the final code
  before its operating point, so both ways of finding it see the same code.

## benches: transient operating point stopped at ss_cold
- Block: benches (boost, cmloop).
- Symptom: with `optran 1 0 0 10n 20u 0` in the decks (Newton, then straight to a transient operating point of 10 ns
  steps), `boost` at ss_cold and `cmloop` at ss, 1.71 V, -40 C with res low stopped with "Transient op failed,
  timestep too small" after a singular matrix at booster_p's common-mode output; the same deck passed when run again
  alone. 2026-12-20.
- Cause: not found.
- Fix: the decks keep ngspice's own sequence (Newton, gmin stepping, source stepping, then a transient operating
  point of 100 ns steps), which the earlier runs at every corner passed. Its result leaves the stage-1 outputs up
  to about 3 mV from where the circuit settles at -40 C, which the 10 mV window of the inner nets allows.

## r2r_ladder: major-carry spike of the ladders
- Block: r2r_ladder.
- Symptom: at 511 -> 512 the ladder pair's output (LP - LN, outputs held) rose 72 mV within 3 ns before settling to
  its 1.6 mV step, and 90 mV the other way at 512 -> 511. At the DAC's output the glitch was 0.85 to 1.66 nV s with a
  59 to 83 mV peak over the corners. Schematic, bench `glitch` in `signoff run signoff/pomelo.toml`, 2026-12-20.
- Cause: the MSB's 2R leg reaches OUT directly, while the change of bits 0 to 8 arrives through the series units and
  their poly-to-substrate capacitance (about 53 fF a unit). The MSB's step leads theirs by about 0.6 ns of first-moment
  delay, and the two 0.4 V steps of each ladder cancel only after both have arrived. A delay in the MSB's driver
  does not track: the carry's impulse moves 0.4 nV s per ns of skew, and inverter delay and poly RC follow different
  corners.
- Fix: a MIM from each of the two top legs' midpoints to VSS (CD9 435 fF at m9, CD8 231 fF at m8, with 5 fF of
  wire), so that the MSB's and bit 8's steps reach their nodes with the same first-moment delay as the bits below
  them. The delay is made of the legs' own poly resistance, so it follows the resistor corner. The ladder pair's
  spike fell to 4 to 21 mV over the four corners (design-time deck of the two ladders and fb_network with the
  outputs held at 0.9 V, 2026-12-21), and the DAC's glitch to 0.12 to 0.27 nV s with a 7 to 17 mV peak
  (`signoff sim signoff/pomelo.toml glitch --corner C` for each corner, amplifier cells extracted, 2026-12-21).
  The full-scale step settles about 22 ns later at tt (144.5 ns against 122.1 ns) and 7 ns later at ss_hot.

## benches: a deck run by hand lands in another state
- Block: benches (design-time decks outside signoff).
- Symptom: the glitch deck of the DAC, copied from a signoff run folder and run by plain `ngspice -b`, gave 0.98 and
  1.17 nV s where the signoff run gave 0.10 and 0.12 nV s; a copy of the settle deck found an operating point with the
  output common mode at 0.8814 V instead of 0.8933 V and settled in 157 ns instead of 144 ns. tt, 2026-12-21.
- Cause: signoff runs ngspice with its own .spiceinit, which sets the HSPICE compatibility mode (`ngbehavior=hsa`)
  that the kit's models are written for. A folder without it reads the same models differently.
- Fix: a design-time copy of a deck takes the run folder's `spice/.spiceinit` with it; every figure in the project
  comes from signoff's runs or from decks run that way.

## func_typ: the run with the sequencer's gates timed out
- Block: benches (func_typ).
- Symptom: with the sequencer's routed netlist driving the DAC, `signoff sim signoff/pomelo.toml func_typ --corner tt`
  stopped at signoff's 30-minute limit for one ngspice run before the 10 us sequence ended; a first sequence of 20 us
  with 0.5 us holds would have taken about an hour. 2026-12-21.
- Cause: the gates (147 cells, 1902 transistors) cost about 2.7 CPU-minutes per microsecond at 20 MHz, because every
  clock edge forces short time steps on the whole matrix, and the operating point with them takes about 3 minutes.
- Fix: holds of 0.3 us (two edges of latency and the full-scale settling fit in them), the low range reduced to its
  endpoints, a longest step of 5 ns between edges, and `minutes = 60` on the bench. The run takes 33 CPU-minutes, over
  the 15 CPU-minute aim.

## benches: a stable latch passes the kicked transient
- Block: benches (loop, cmloop, and every bench that reads a figure at code 512).
- Symptom: with booster_n wired straight, `cmloop` read 81.3 deg at ss_cold and 62.8 deg at ff_cold after the
  kicked transient had been added to it: the kicks returned within microvolts, while vod sat at 1.673 V (1.706 V at
  ff_cold). At tt and ss_hot the same fault was refused. `signoff sim ... cmloop --corner ss_cold,ff_cold` on a copy
  with the fault, 2026-12-21.
- Cause: at -40 C ngspice's transient operating point lands straight in the latched state, which is stable, so a
  kick cannot show that it is not the working point. In `loop` at ff_cold the AC run's operating point and the
  transient's own were even different states (1.703 V against 8 uV).
- Fix: the kicked transient must start at the operating point that the analysis wrote, and at code 512 that point's
  vod and output common mode must lie within the `output_offset` and `output_cm_error` rows' limits. Every run of
  `loop` and `cmloop` with the fault is now refused at the four corners.

## startup: a forced case that was never forced
- Block: benches (startup).
- Symptom: `bp_low` in the high range read valid at 0 us at tt: its first sample had BPG1/2 at 0.394 V, their working
  level, instead of 0 V. The same at ff_cold. `signoff sim signoff/pomelo.toml startup --corner tt`, 2026-12-21.
- Cause: the forced state was set by .ic. Where ngspice cannot find that operating point it falls back to its
  transient operating point, which drops the .ic but keeps every source and switch.
- Fix: each forced net is held at its rail through a bench switch (0.01 ohm; 1 ohm left OUTP at 1.787 V with 13 mA
  through it) that opens at 0.6 ns, and the bench fails a forced case whose first sample is more than 10 mV from its
  rail.

## openloop: the settled-state measurement read a file that no longer exists
- Block: benches (openloop).
- Symptom: in the clean-clone CI run of 2e379fe the planted fault `booster_n_straight` was not caught: `openloop`
  gave no value at tt and ss_hot ("missing data file .../kick.dat"), where it had read about -35 dB.
- Cause: the deck's kicked transient had moved to the shared probe include, which writes `kick`, while the
  settled-state measurement still opened `kick.dat`. The unit tests fed it `kick.dat` and so passed.
- Fix: the measurement finds the file as every other reader does (with or without `.dat`), and a test runs it on
  the file name that the deck writes, with the second ngspice run replaced. The fault reads -34.7 to -36.8 dB again.

## bias_casc: longer PMOS copies of an L = 1 diode
- Block: bias_casc.
- Symptom: with MP2 and MP3 enlarged to 16/2 for matching, the headroom bench at ss_hot (schematic, no mismatch)
  fell from 79 mV to 45 mV, booster_n's folding sink MS1 the least; MP2 and MP3 delivered 8.3 uA where 9.8 uA was
  meant. `signoff sim signoff/schematic.toml headroom --corner ss_hot`, 2026-12-21.
- Cause: VBP comes from an L = 1 PMOS diode, and the kit's PMOS threshold depends on L, so an L = 2 copy at the same
  W/L passes about 15 % less at ss_hot. Less current into the VBNC and VREFBN replicas lowered both references.
- Fix: the PMOS copies keep L = 1 and gain area as two unit fingers (16/1, nf 2) at twice the current, with the
  replicas they feed doubled beside them (MNC1, MNC0 and MNR as two fingers each). Only the NMOS mirror units, all
  copies of one another, moved to L = 2.

## booster_p: a longer output sink for gain at ss_cold
- Block: booster_p.
- Symptom: MK1/MK2 and the CMFB diodes at L = 2 (32/2 and 16/2) raised the booster's loop gain at 1 kHz at ss_cold
  by only 0.8 dB (39.7 to 40.5 dB), while its CM loop's phase margin at ff_cold fell from 58.0 to 35.6 deg, under the
  45 deg row. `signoff sim signoff/pomelo.toml boost --corner ss_cold,ff_cold --schematic --samples 0` on a copy,
  2026-12-21.
- Cause: at ss_cold the sink runs about 80 mV above its Vdsat, where its output resistance is set by the knee and
  hardly by L, while four times the gate area on CMI slows the CM loop.
- Fix: not taken. The sink gets room instead from VREFBP, which the larger replica diode MPR (1.4/1) sets about
  12 mV higher at ss_cold.

## cmfb_main: tails that drift from the stage-1 sinks
- Block: cmfb_main.
- Symptom: with the subtracting sinks MNF taken out and the CMC diodes carrying 3 I(ME2), the output CM error at
  code 512 read -15.1 mV at tt and -24.6 mV at ss_cold with the tails at L = 1 (1.9/1), and +1.5 mV at tt against
  -8.6 mV at ss_cold and +4.1 mV at ss_hot with the tails at L = 2 (3.2/2). The offset bench's deck at its operating
  point, cmfb_main as schematic, the other amplifier cells extracted, 2026-12-21.
- Cause: the error is the difference between the standing trim current, 12 copies of the tail, and what stage 1
  needs, divided by the loop's transconductance of about 0.8 mS, so 1 % of the tail current moves it about 1.4 mV.
  An L = 1 tail at 0.22 V of VDS lost 6 % of its current at ss_cold. An L = 2 tail, against the L = 1 VBN diode,
  fell 2.4 % at -40 C and rose 2.6 % at 125 C, while the stage-1 need rose 3.7 % at ss_cold.
- Fix: the tails at L = 3 (4.25/3), whose ratio to the VBN diode rises a little at ss_cold and holds at ss_hot and
  ff_cold, with twice the gate area of the L = 2 tail. On the extracted cell the error is 0.2 to 4.3 mV at the four
  corners (offset, `--samples 0`).

## cmfb_main: a shorter poly degeneration
- Block: cmfb_main.
- Symptom: with MNF taken out and RD shortened to 1 x 14.6 (about 5 kOhm) to keep the loop's transconductance,
  the CM phase margin fell from 71.3 to 65.8 deg at tt and stayed at 52.8 deg at ss with the RC corner low at 125 C
  (cmloop, schematic, 2026-12-21).
- Cause: the zero of RD with CD rose as RD fell, and RD still followed the poly corner while the pair's gm and the
  mirror poles followed the transistors.
- Fix: MD, a 1/1 NMOS in triode with its gate on VDD, in place of RD, and CD enlarged to 17 x 28 um. The margin is
  61 deg or more at every crossing (schematic) and 57.5 deg at ff_cold on the extracted cell.

## guesses: DC points from a deck run outside signoff
- Block: benches (starting guesses).
- Symptom: the first guesses, written from a plain ngspice run at ss_cold, lay 5 to 28 mV from the points that the
  benches found (X1 4.6 mV, BNG 28 mV). A design-time headroom deck read booster_n's cascode margin as 28 mV where
  the bench read 52 mV at ss_hot. 2026-12-21.
- Cause: signoff starts ngspice in HSPICE compatibility mode (`ngbehavior=hsa`), which changes how the kit's
  instance expressions are read; a plain run does not.
- Fix: the generator starts ngspice with the same settings, and design-time decks carry a `.spiceinit` with them.

## guesses: Newton from the amplifier's own nets alone
- Block: benches (starting guesses).
- Symptom: with every amp_core net set at its solution, Newton still failed at ff_cold and at tt code 0 in the low
  range, and ngspice fell back to its transient operating point. 2026-12-21.
- Cause: cmfb_main's inner nodes DA and DB started at 0 V, where the error pair's loads are off.
- Fix: the guess sets DA and DB too (their extracted names follow the schematic's, so a layout change must keep
  them), and Newton converges at once.
