# Switches, clock generator and start-up control

The filter's switches come in two kinds. `sw_vg` is a single NMOS for nodes near the
0.25 V virtual ground, and `tg_out` is a transmission gate for OTA outputs, the filter
input and capacitor plates between 0.3 V and 0.9 V. `clkgen` turns the 1.25 MHz clock
into two non-overlapping phases, each with an early and a delayed version and their
complements. `notch_ctrl` is synthesised from `rtl/notch_ctrl.sv`. It synchronises the
asynchronous enable, starts the clock generator (`run`), holds the filter in reset for
16 periods and then reports `ready` 512 periods later.

## Subcircuits

```
.subckt sw_vg a b g vss
.subckt tg_out a b g gb vdd vss
.subckt clkgen clk run p1 p1b p2 p2b p1d p1db p2d p2db vdd vss
.subckt notch_ctrl clk en run rst rst_n ready vdd vss
```

You build the first three with `make build/xschem/NAME.spice` and the last with
`make synth`, which writes `build/synth/notch_ctrl.v` and `build/synth/notch_ctrl.spice`.
`make cosim` compiles the gate netlist with the kit's Verilog cell models for the
whole-filter decks, where the logic runs at gate level (README).

## Switches

| Block | Device | W/L | Fingers | Reason |
|---|---|---|---|---|
| sw_vg | M1, NMOS | 4u/0.13u | 1 | 0.86 kOhm worst at slow_cold, with margin to 1 kOhm. Kept small for charge injection, so a wider switch repeats the instance. |
| tg_out | M1, NMOS | 10u/0.13u | 1 | Carries the lower half of the range. Wide NMOS fingers have a lower threshold in the model, so one finger is used. |
| tg_out | M2, PMOS | 15u/0.13u | 3 | Carries the upper half of the range. Single PMOS fingers above about 12u lose drive in the model, so the width is split into 5u fingers. |

`benches/tg_sweep.sp` (bench `tg`) holds both terminals at one DC level, forces 100 nA
through the closed switch and reads the drop. It sweeps the gate from 0.3 V to 0.85 V and
the virtual-ground switch from 0.15 V to 0.40 V. `tau_1p5_ns` is the worst on-resistance
times 1.5 pF.

| Corner | tg ron_max (kOhm) | tg ron_min (kOhm) | tau_1p5_ns | sw ron_max (kOhm) | sw ron_min (kOhm) |
|---|---|---|---|---|---|
| tt | 0.461 | 0.108 | 0.69 | 0.439 | 0.202 |
| slow_cold | 2.855 | 0.153 | 4.28 | 0.860 | 0.240 |
| fast_hot | 0.216 | 0.094 | 0.32 | 0.318 | 0.198 |
| slow_hot | 0.884 | 0.155 | 1.33 | 0.721 | 0.270 |

The transmission gate is weakest at slow_cold near 0.60 V, where neither device has much
overdrive. The switch is weakest at 0.40 V, the top of its range.

## Clock generator

`xschem/clkgen.sch` now holds the RC-delay generator of 42 MOS devices described in
`doc/notes_clkgen2.md`, with its own device table and figures. It replaced a version
built from 48 standard cells, whose figures are kept here for comparison:

| Cells | Count | Reason |
|---|---|---|
| inv_2 (clk, run) | 2 | Inverted clock and run for the NOR gates. |
| nor3_1 | 2 | Sets each phase from its clock level, `run` and the other delayed phase. |
| inv_2 (pre-drivers) | 8 | Fan-out into the output stage and the one-stage complement. |
| inv_8 | 8 | Drives 1 pF with 1.0 ns edges at slow_cold. |
| dlygate4sd3_1, early to delayed | 8 (4 per phase) | 1.36 ns lead at fast_hot. |
| dlygate4sd3_1, feedback | 20 (10 per phase) | 3.7 ns non-overlap at fast_hot. |

| Corner | nonoverlap_ns | early_ns | edge_ns | skew_ns | idle_mv |
|---|---|---|---|---|---|
| tt | 3.79 | 1.54 | 0.81 | 0.12 | 0.001 |
| slow_cold | 4.56 | 1.75 | 1.00 | 0.14 | 0.001 |
| fast_hot | 3.70 | 1.36 | 0.69 | 0.07 | 0.005 |
| slow_hot | 5.40 | 2.13 | 1.08 | 0.15 | 0.001 |

These were taken with the bench's former 1 ns step cap, which can read an edge long, so
`edge_ns` is an upper bound. Copies of the bench at 45% and 55% duty moved every figure by
less than 0.1 ns at fast_hot and slow_cold.

`benches/clkgen.sp` (bench `clkgen`) drives clk through 100 ohm with 1 ns edges, loads
every output with 1 pF and raises `run` just after a rising clk edge, as `notch_ctrl`
does. It measures six hand-overs. A phase counts as on above 10% of vdd and its
complement below 90%, so `nonoverlap_ns` is the time during which every switch of both
sets is off. `early_ns` is how far an early falling edge (or its complement's rising
edge) leads the delayed one at mid-supply, and `edge_ns` is the slowest 10-90% edge of any
output. `skew_ns` is the largest mid-supply offset between a phase and its complement, and
`idle_mv` is the largest excursion of any output while `run` is low. Measure results go to
`/dev/null`, and a failed measure still reaches the log and voids the run.

## Start-up control

| Port | Direction | Function |
|---|---|---|
| clk | input | The 1.25 MHz clock. |
| en | input | Asynchronous enable. Low clears every flip-flop. |
| run | output | Enables `clkgen`. |
| rst | output | High in reset. |
| rst_n | output | Complement of `rst`. |
| ready | output | High once the filter has settled. |

| Interval | Periods |
|---|---|
| en high to run high | run rises at the second rising clk edge that samples en high |
| run high to rst low | 16 |
| rst low to ready high | 512 |

Every flip-flop is clocked by the rising edge of clk and cleared at once by a low `en`.
Two flip-flops synchronise the release of `en`, and `run` is the second of them. Only the
first can leave its clear next to a clock edge, and its output is resampled before
anything uses it. One 10-bit counter, enabled by `run` and stopped by `ready`, counts the
periods from `run`. `rst_n` and `rst` are set and cleared when the count reaches 15, and
`ready` when it reaches 527, so each output comes straight from its own flip-flop and
cannot glitch.

The synthesised netlist holds 49 cells: 15 `dfrbp_1` flip-flops (`rst` is the inverted
output of its own flip-flop) and 34 gates for the counter and its two compares.
Synthesis writes its statistics to `build/synth/notch_ctrl.stat` and stops on an unmapped
cell. `scripts/v2spice.tcl` turns the netlist into a subcircuit on the kit's transistor
netlists, which only `make ctrl-transistors` uses (design notes).

`make logic-smoke` runs `tests/notch_ctrl_tb.sv` on the RTL and on the synthesised netlist
with the kit's Verilog cell models. It checks the idle state, the intervals above, that
each output changes once per start-up, `en` falling with clk held high, with clk held low
during the reset interval and after `ready`, a restart, and an `en` pulse shorter than the
synchroniser. Each run prints `1193 passed, 0 failed` and writes the four outputs at
every falling clk edge. The two traces must be equal, so the RTL and the netlist agree
period for period.

## Simulation cost

These figures are from the first cut, whose `notch_ctrl` was a ripple counter of 17
cells, run with `clkgen` on transistors with `en` high and 1 pF on every phase output.
The cost per period is the difference between a 4.1 us and a 15.3 us run, divided by the
14 periods between them, in seconds of one thread per 800 ns period.

| notch_ctrl | clkgen | Options | Step cap | tt | slow_cold |
|---|---|---|---|---|---|
| ripple, 450 transistors | RC, 42 devices | ngspice defaults | 10 ns | 2.8 | stopped at 7.3 us |
| ripple | standard cells, 272 transistors | gear, `vntol=1e-5`, `abstol=1e-10` | 10 ns | stopped at 6.1 us | 34.5 |
| Gray code, 704 transistors | standard cells | ngspice defaults | 1 ns | 24.4 | about 41 |
| Gray code | standard cells | ngspice defaults | 5 ns | 13.0 | 29.3 |

Those stops are why the logic now runs at gate level in the whole-filter decks.

## Open items

- The on-resistance rests on the model's width dependence (wide NMOS fingers stronger,
  PMOS fingers above about 12u weaker). Mismatch samples were not run.
