# Crossings

The four signed-off corners pair slow transistors with high passives and fast ones with low. The specification's
ranges also allow the crossings below, which `make crossings` runs once, outside CI, with each block's shortest bench
(configuration `signoff/crossings/crossings.toml`, schematic netlists of every cell, the specification's limits and
the project's own settling target of 175 ns). The table, `docs/crossings_table.md`, is written by that target.

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high (the signed-off corner, for reference) |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_rc_low_hot | ss | 1.71 V | 125 C | low |
| ss_rc_low_cold | ss | 1.71 V | -40 C | low |
| ff_rc_high_hot | ff | 1.71 V | 125 C | high |
| ff_rc_high_cold | ff | 1.89 V | -40 C | high |

Run: `make crossings` (`signoff run signoff/crossings/crossings.toml`) on commit b8de489, 2026-12-21, under a minute
on 8 cores: every point is found by Newton from the nearest locked corner's starting guess. Every row is met at
every crossing. The thinnest are the loop's phase margin at the hot, low-supply crossings (67.5 and 68.0 deg), the
common-mode loop's margin at ss, 1.71 V, -40 C with res low (63.0 deg; 64.9 and 65.3 deg at the two 125 C crossings
with res low, which read 53.5 and 51.7 deg before cmfb_main's degeneration became a MOSFET), the settling at ff,
1.71 V, 125 C with res and cap high (146.0 ns against the 175 ns target) and the headroom at ff, 1.89 V, -40 C with
res high (64.9 mV).

The run on 9a4a61b (with the ladders' delay trims, 2026-12-21) gave every row met, with 50.9 mV of headroom at ss,
1.71 V, 125 C with res low (booster_n's PMOS cascode) and 53.5 and 51.7 deg of CM margin at the 125 C crossings.
The run before the trims (commit 9cce076, 2026-12-20) gave no value for `cmloop` at ss_rc_low_cold: the deck stopped
with "Transient op failed, timestep too small" after a singular matrix at booster_p's common-mode output, and passed
when run again alone (60.2 deg). This run gave 61.5 deg there; the cause of the earlier failure was not found.

Cases that failed earlier and were mended, each kept as a row:

| case | failure | mend | row |
|---|---|---|---|
| ff, 1.71 V, 125 C, res low | CM trims in triode (-2.5 mV of margin): the cascode references followed the poly sheet | weak replica diodes set VREFBN and VREFBP; wider trims | `headroom` (configuration `schematic`, every corner) |
| ff, 1.71 V, 125 C, res and cap high | settling 234.3 ns with the first cut's lead caps | lead caps 12 x 12 um | `settling` |
| ff, 1.71 V, 125 C, res low | Rz 524 Ohm against 1/gm2 = 491 Ohm (booster_p p2/UGF 1.17) | Rz 2 x 4 um | `booster_p_below_p2` |
