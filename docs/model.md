# Real-number model

`model/pomelo_dac.sv` is the DAC for chip simulations: code and range in, OUTP - OUTN (vod) and the output common mode
(vocm) out, as reals. It has a static part and a dynamic part, each with its own parameter file.

## Static part

vod = g(range_hi) x ladder[code]. The ladder table holds LP - LN of the two ladders for every code, from DC runs of
the ladders on the shared references (bench `inl`, through the corner's or sample's models). The references' 1 Ohm
source carries a current that depends on the whole code, so the table keeps one value per code rather than one
weight per bit. g is the range's gain, 1 and 1/2 ideally, read from the same runs. The `inl` bench reads the model's
output for every code and gives the INL of the rows `inl` and `inl_corners`.

## Dynamic part

The loop is written as three state equations, solved with a fourth-order Runge-Kutta step of 0.05 ns:

| equation | meaning |
|---|---|
| tau_lag de/dt = u - vod - tau_lead dvod/dt - e | summing-node error e through the network's lead (Ra Ca) and the node's lag |
| dramp/dt = sr tanh(wc e / sr), sr = 2 slew | stage 1 charging Cc: gm1/Cc for a small e, (Itail/2)/Cc per output once the pair is switched |
| tau_out dvod/dt = ramp - vod | output pole: stage 2 into the string, the common-mode sense and 2 pF |

u is the code's static value. Small-signal, vod/u = 1 / (1 + (tau_lead + 1/wc) s + (tau_out + tau_lag)/wc s^2 +
tau_out tau_lag/wc s^3). Each parameter comes from a block run that the `model` bench makes at the same corner:

| parameter | block run | tt |
|---|---|---|
| slew (V/us per output) | whole-amplifier step: amp with 10 kOhm input and feedback resistors, 2 pF per output, +-0.8 V, slope from 25 to 75 % of the swing, mean of both edges | 9.31 |
| fc_hi, fc_lo (MHz) | AC run of the whole DAC at code 1023 in each range: the amplifier's integrating gain at its pins over (1 + g) | 15.50, 20.18 |
| tau_lead, tau_lag, tau_out (ns), high range | third-order fit of the same run's closed loop up to 1.5 times its -3 dB frequency | 3.53, 6.48, 1.42 |
| the same, low range | | 4.69, 6.54, 1.80 |
| vocm_hi, vocm_lo (V) | operating points of those runs, each proved by its kicked transient | 0.8933, 0.8928 |

No parameter is taken from the full-scale step that the model is compared with.

## Agreement

| figure | tt |
|---|---|
| full-scale settling, transistors (bench `settle` deck, rise / fall) | 141.3 / 144.5 ns |
| full-scale settling, model (rise / fall) | 129.75 / 129.75 ns |
| settle_err_pct, the edge the model misses most (fall) | 10.2 % (limit 15 %); rise 8.2 % |
| SFDR, 1 kHz full-scale sine, 13 cycles in 1024 samples, dynamic part on | 76.7 dBc |
| bench CPU time | 4.1 to 4.7 minutes |

Run: `signoff sim signoff/pomelo.toml model --corner tt`, 2026-12-21, amplifier cells extracted (ladders, network and
bias as schematics). The error is taken edge by edge (the model's rise against the transistors' rise, fall against
fall), so that opposite errors on the two edges cannot cancel. The run above printed the worse edge of each
side; its four edge times give 10.2 % (fall) and 8.2 % (rise) under the edge-by-edge rule. The same bench at the cold corners (`--corner ss_cold` and `--corner ff_cold`, 2026-12-21), where
the agreement is printed but not judged, gave 145.7 against 145.0 ns (0.5 %, slew 8.04 V/us) at ss_cold and 109.5
against 131.4 ns (16.6 %, slew 10.44 V/us) at ff_cold. The model slews at the transistors' rate (18.6 against 18.3 V/us differential) but overshoots
9 mV after the slew where the transistors overshoot 28 mV and then cross into the 0.8 mV band near 140 ns, so the
model settles 15 ns early. The open-loop gain of the bench's AC run shows no slow doublet between 100 kHz and 3 MHz,
so a slow pole-zero pair does not explain the difference; its cause is not found.

## Not modelled

The common mode is a constant per range. A range change in the middle of a transient, the glitch at the major
carries, noise, and the supply and temperature dependence beyond what each corner's parameters carry are not in
the model.
