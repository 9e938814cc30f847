# pomelo_seq

RTL: `rtl/pomelo_seq.sv`. Ports and timing are in the datasheet (section "Range sequencer").

## Design

The block is a two-flop reset synchroniser, a one-cycle input register for the code and the range request, and a
three-state machine (IDLE, PARK, SETTLE) with one down-counter. In IDLE the registered code passes to code_out on
every edge. When the registered request differs from range_hi, the state machine drives code 512 and counts N1 = 8
cycles (PARK), sets range_hi to the request and counts N2 = 6 cycles (SETTLE), and then either restores the code or,
if the request has changed again, parks for the next sequence without showing a code. Reset enters SETTLE with the
code parked and range_hi at 0, so the first comparison after reset takes the same path as the end of every sequence.

The code and the request share one register stage, so a code that arrives together with a range request is never
driven in the old range. The cost is one more cycle of code latency (two edges in all).

## Checks

| check | run | result |
|---|---|---|
| self-checking bench around the model (`tb/seq_bench.sv`) | `python3 tb/seq_run.py bench`, Icarus, 2026-12-21 | 0 failures in 1593 checks |
| reset test (`tb/seq_reset.sv`) | `python3 tb/seq_run.py reset`, Icarus, 2026-12-21 | 0 unknown output bits |
| logic fault `seq_toggle_range` (range_hi toggled instead of set) | bench on the patched copy | 8 failures |

The bench drives codes while idle, single and back-to-back range requests, a request reversed while busy, range_in
held at 0 through reset, and reset in the middle of a sequence. It compares code_out, range_hi and busy with their
expected values on every edge, and reads the model's vod at each park and restore. The model runs without its
dynamic part in this bench.

## Flow

`make flow` runs `flow/run.sh`: the kit's stock OpenROAD flow on sky130hd (synthesis by Yosys with slang, placement,
clock tree, routing), repaired at CORNERS = slow fast with a hold margin of 0.1 ns, and then an OpenROAD timing run per
corner on the routed design with its extracted capacitance and a 5 % derate (`flow/sta.tcl`). Slow is ss at 1.60 V
and 100 C and fast is ff at 1.95 V and -40 C, the nearest Liberty views outside the supply range, because the kit
has no ss view at 125 C. `flow/gates_spice.py` then writes the routed netlist as kit cells for ngspice.

| figure | value |
|---|---|
| core | 60 x 60 um, 55 % utilisation, 1878 um^2 of cells |
| cells | 147, of which 32 flip-flops and 55 hold-delay cells; 1902 transistors |
| routing DRC / antenna violations | 0 / 0 |
| setup slack slow / fast | 37.46 / 38.98 ns |
| hold slack slow / fast | 0.116 / 0.106 ns |
| flow run time | 144 s wall, 184 s CPU on two threads |

Figures from `flow/run.sh build/flow` and `python3 flow/report.py build/flow`, 2026-12-21. The hold-delay cells
come from the inputs' 0.5 ns minimum input delay against the clock tree's insertion delay.

## On transistors

The gate netlist drives the analog core in the `func_typ` bench at tt: reset, the first change to the high range,
every major carry, and two range changes. A run of the gates alone costs about 2.7 CPU-minutes per microsecond at a
20 MHz clock, about twelve times the analog core's own cost, because every clock edge forces short time steps on
1902 transistors.
