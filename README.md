# aboard-notch

aboard-notch is a fully differential switched-capacitor low-pass notch biquad
for a power-management chip on IHP SG13G2 (sg13_lv devices, 1.14 V to 1.26 V,
−40 °C to 85 °C). Clocked at 1.25 MHz, it picks out the 100 kHz tone of the
chip's loop-impedance monitor with 28 dB of gain at a pole Q of 30 and notches
the buck converter's 250 kHz ripple. Both integrators are Nagaraj gain- and
offset-compensated integrators, so the finite gain of the cheap OTAs moves Qp
only through a residue that falls as 1/A², and the filter needs no trim.

```
             inp/inn ──┬──────────────── CF3 (p2) ─────────────┐
                       │                                       ▼
                       └─ CF1 (p2) ─► integ1 ── v1 ─ CF2 (p1) ─► integ2 ──┬──► outp/outn
                                   (integrates p1)            (integrates p2)
                                        ▲                                  │
                                        └──────── CB1 (p2) ◄───────────────┘
   clk ──► notch_ctrl ── run ──► clkgen ──► p1, p2, p1d, p2d and complements
   en  ──►            ── rst ──► both integrators
   iref ─► bias ──► OTA biases, vocm, vicm
```

The loop is the Martin–Sedra type-I biquad of *Reduction of Operational
Amplifiers Finite Gain Effects in Switched-Capacitor Low-Pass Notch Biquads*
(Radev and Ivanov, section 3). The switching, its charge equations and the
refined capacitor table are in [doc/integrators.rst](doc/integrators.rst).

## Results

Both integrators are drawn. Every bench that holds one of them simulates its
extracted netlist (capacitance only, parallel fingers merged), and every
other block comes from its schematic; the view column of
[doc/datasheet.md](doc/datasheet.md) names the view of each row. The model
rows come from the real-number model, whose OTA curve comes from the
schematic at each corner. Unless the run column names another, each figure
comes from the clean-clone `.ci/run` at commit 92005f8, where `signoff run`
gave SIGNOFF PASS for `signoff/notch.toml` (75 of 75 items, 5 of 5 faults,
the lock compared), `signoff/integ1.toml` and `signoff/integ2.toml`. The
run at 1ba39b4 gave the same figures. The run at 7848586 gave the
same figures, through a gate-level wrapper that mapped its ports to the
logic's bits by name; the run at 5a9765d gave them too, except that its
noise fixtures still had the arrays without their banks, so it did not
measure the stretch row `dr`.

| figure | value | limit | run |
|---|---|---|---|
| pole frequency fp | 99.66 to 99.91 kHz (corners), 99.79 to 99.86 kHz (mismatch) | 99 to 101 kHz | `filter` at tt, slow_cold, fast_hot and 8 mismatch samples ([doc/corners.rst](doc/corners.rst)) |
| pole Q | 30.16 to 30.22 (corners), 30.18 to 30.26 (mismatch) | 28.5 to 31.5 (29.4 to 30.6 stretch) | the same runs |
| notch frequency fz | 248.9 to 250.8 kHz | | the same runs |
| gain at fp, Hp | 28.05 to 28.11 dB | | the same runs |
| 250 kHz below the peak | 80.8 to 95.6 dB | at least 50 dB | the same runs |
| the same with every block from its schematic | fp 99.77 to 99.95 kHz, Qp 30.05 to 30.12, fz 247.8 to 249.2 kHz, Hp 28.00 to 28.06 dB, notch 74.2 to 79.4 dB (corners and mismatch) | as above | `make corners-schematic` on the netlists of commit 28e8aa6, with Sparse 1.3 ([doc/corners_schematic.rst](doc/corners_schematic.rst)) |
| supply current | 401.5 µA at tt | at most 500 µA | `filter` |
| impulse in p2: fz, notch | 248.1 to 249.0 kHz, 77.2 to 82.4 dB | 247.5 to 252.5 kHz, at least 50 dB (project rows) | `filter_half`, three corners, clock with 5 ns edges |
| 250 kHz ripple against the 100 kHz tone | 76.3 to 78.8 dB | at least 50 dB | `tone`, three corners |
| start-up from `en` | 10.6 to 11.4 µs from the first enable, 0.5 to 1.3 µs after a re-enable | at most 40 µs | `startup`, three corners |
| release into 0.77 Vpp at 20 kHz and 0.4 Vpp of ripple | no restart at any corner or mismatch sample; largest output at the end of p2 0.677 to 0.681 V, 0.528 to 0.532 V after the window | no restart (project rows, DR24) | `release`, three corners and 8 mismatch samples |
| OTA DC gain | 56.1 to 58.2 dB | at least 40 dB | `ota`, three corners |
| phase margin, integrator 1 (extracted) | 69.1° to 88.9° differential, 75.5° to 89.2° CM | at least 60° | `stb1`, three corners; `pm_drawn_int1_ph2` in `signoff/integ1.toml` |
| phase margin, integrator 2 (extracted) | 81.4° to 91.1° differential, 81.2° to 88.2° CM | at least 60° | `stb2`, three corners |
| transmission-gate on-resistance, worst | 2.85 kΩ (slow_cold) | at most 6 kΩ (project row) | `tg` |
| integrator 1 charge gain at fsel code 3 against CF1/C1 | −0.77 % to −0.39 % (extracted) | within 1 % (project row) | `bank1`, three corners |
| phase non-overlap, early lead | 3.86 ns, 1.27 ns (fast_hot) | at least 3 ns, 1 ns (project rows) | `clkgen` |
| dynamic range, .noise estimate | 43.6 to 45.6 dB | 66 dB (stretch, missed) | `noise` (schematic fixtures of both integrators) |
| `integ1` layout | 869.3 µm × 296.2 µm with its bank, DRC clean, LVS match | | `make core`, `signoff run signoff/integ1.toml` ([doc/layout.rst](doc/layout.rst)) |
| `integ2` layout | 828.8 µm × 348.9 µm with its banks, DRC clean, LVS match, CB2 coupling 0.052 fF at most | coupling at most 0.15 fF | `make core`, `signoff run signoff/integ2.toml` |
| crossings | every row met at five crossings, fit residual 0.03 % to 0.79 % | | `make crossings` ([doc/crossings.rst](doc/crossings.rst)), on the cells before the banks |
| code 3 at 45 % duty, slow_hot_low | fp 99.62 kHz, Qp 30.08, notch 90.2 dB, fit residual 0.041 % | the code 3 rows | `make crossings-code3` |
| HD3, 20 kHz at 0.8 Vpp out (model) | −92.9 dBc (tt), −97.1 dBc (slow_cold), −90.8 dBc (fast_hot) | at most −60 dBc | `model`, with each corner's OTA curve from the schematic |
| HD3, 20 kHz at 0.8 Vpp out (transistors) | HD3 −73.8 dBc and HD5 (at fp) −58.9 dBc, against the model's −92.9 dBc and −79.8 dBc; the excess comes from the transmission gates ([doc/hd3.rst](doc/hd3.rst)) | | `make hd3` at 1ba39b4, tt, code 1, both integrators extracted, outside CI |
| Qp, model against transistors | 0.33 / 0.37 / 0.52 % above the transistors' on both extracted integrators, with every extracted coupling and the floating plates solved | at most 3 % | `model_match` (tt / slow_cold / fast_hot) |
| model against the ideal biquad | fp 3.2e−7 %, Qp 1.1e−9 %, Qp error falls 111-fold from A = 100 to 1000 | 0.1 %, 0.1 %, at least 30-fold | `model_ideal` |
| bank lines at the integrators, top level on the synthesised logic | 0 lines off the thermometer at each of the four codes | 0 (project row `top_bank_lines`) | `ctrl_top`, tt, the logic on the kit's transistor cells |
| control logic with `fsel` | 0 failed checks (36,339 on each of the RTL, the synthesised and the routed netlist, traces equal), 0 unknown outputs in 1469 samples of the reset test | 0, 0 | `logic` |
| routed control logic with `fsel`, 5 % derate | setup slack 398.03 ns (slow) and 398.85 ns (fast), hold slack 0.358 ns (slow) and 0.094 ns (fast), 0 routing violations, 197 cells | at least 0 ns, 0 violations | `flow` |
| overload of 0.1 Vpp at fp | recovers 230.6 µs after the burst at tt through one restart by `ovdet` (without it, a limit cycle that only a low `en` ends) | recovery (DR1) | `make overload` (outside CI, design notes; run with integrator 2 extracted and integrator 1 from its schematic) |
| overload detector trip, differential | 0.657 V (slow_cold) to 0.749 V (fast_hot), 0.663 V to 0.737 V over 8 mismatch samples | 0.5 V to 0.95 V (project rows) | `ovdet`, schematic |

Each corner and mismatch sample of the filter is listed in
[doc/corners.rst](doc/corners.rst) (written by `scripts/corners.tcl` from
the `filter` runs of that sign-off; `make corners` writes it from its own
runs) and, with every block from its schematic, in
[doc/corners_schematic.rst](doc/corners_schematic.rst); the layout is in
[doc/layout.rst](doc/layout.rst).

At tt against the banked schematics (`signoff sim signoff/notch.toml filter
--corner tt --schematic` at 1ba39b4), the extracted integrators move fz up by 0.54 %
(248.64 kHz to 249.98 kHz), Qp up by 0.40 % (30.095 to 30.215) and fp down
by 0.05 % (99.866 kHz to 99.813 kHz). The first banked layout had moved Qp
down by 3.6 %, through wiring couplings into CF3's floating bottom plates
and between the CMFB tracks, until the channel got ground tracks between
them (design notes). `doc/corners_schematic.rst` was made before the
banks, on the netlists of commit 28e8aa6.

## Programmable pole frequency

The clock comes from the buck converter at five times its switching
frequency, so the notch at fs/5 follows the ripple by itself. `fsel`
selects the pole's place in fs, so the pole stays at 100 kHz at each of four
switching frequencies. C1 in integrator 1 and C2 and CF3 in integrator 2 are
banked, each as a base and three increments of whole and fractional cells
([doc/integrators.rst](doc/integrators.rst)), and the bank lines come from
`notch_ctrl`. The DC gain is one at every code, so Hp rises with fs. Each
code's figures at tt on both extracted integrators, from the `filter` deck
at that code's clock, in the clean-clone `.ci/run` at commit 92005f8:

| `fsel1` `fsel0` | fsw | fs | fp | Qp | fz | Hp (design) | fs/5 below the peak | supply |
|---|---|---|---|---|---|---|---|---|
| 00 | 200 kHz | 1.0 MHz | 99.91 kHz | 30.51 | 199.8 kHz | 27.16 dB (27.03 dB) | 86.0 dB | 400.5 µA |
| 01 | 250 kHz | 1.25 MHz | 99.81 kHz | 30.21 | 250.0 kHz | 28.07 dB (28.02 dB) | 84.3 dB | 401.5 µA |
| 10 | 312.5 kHz | 1.5625 MHz | 99.71 kHz | 30.12 | 312.6 kHz | 28.65 dB (28.60 dB) | 91.4 dB | 402.7 µA |
| 11 | 400 kHz | 2.0 MHz | 99.67 kHz | 30.04 | 397.3 kHz | 29.00 dB (28.98 dB) | 90.0 dB | 404.4 µA |

The rows of the project hold fp within 1 % of 100 kHz, Qp within 5 % of 30
(2 % as a stretch row), fs/5 at least 50 dB below the peak, Hp within
0.5 dB of its design value and no restart at every code at tt in CI.
`make modes` runs every code at every corner and over the mismatch samples
([doc/modes.rst](doc/modes.rst)).

## Logic in the whole-filter decks

The kit's standard cells on transistors stop ngspice with "timestep too
small" in long transients, through the gate-current terms of the kit's MOS
model ([doc/design_notes.rst](doc/design_notes.rst)). In the whole-filter
decks (`filter`, `filter_half`, `tone`, `startup`, `release`) `notch_ctrl` therefore runs
at gate level: the Yosys netlist, compiled by Icarus Verilog with the kit's
Verilog cell models, runs inside ngspice through d_cosim
([benches/ctrl_gates.inc](benches/ctrl_gates.inc)). clk, en, fsel and the overload
flags `ovl_p` and `ovl_n` reach it through adc_bridge with one threshold at vdd/2, and its outputs leave through dac_bridge
into the kit's `sg13g2_buf_2` cells on transistors, which drive `clkgen`, the
reset switches and the `ready` pin. An unknown logic output stops the deck
with an error, and each deck prints the periods from `run` to the release of
the integrators (`ready_periods` too in `tone`), which rows of the project
hold at every corner. `filter_half` drives clk with 5 ns edges.

The top level joins `notch_ctrl` by position, in the port order of the
synthesised subcircuit (`scripts/v2spice.tcl`: each vector most
significant bit first, so `fsel1 fsel0` and the bank lines from `bank2`
down). The gate-level subcircuit of the decks takes those ports name for
name and in their order (`tests/ctrl_ports.test`), so the decks join the
top level's instance line as it is written. The `ctrl_top` bench
([benches/ctrl_top.tcl](benches/ctrl_top.tcl)) writes its deck from
`spice/notch.spice` as it stands (the `notch_ctrl` instance, the kit cells
and the resistors and capacitors on the way to the integrators' bank
pins), joins it to the synthesised netlist on the kit's transistor cells,
raises `en` once at each code and reads every integrator's bank pins
against the thermometer below (row `top_bank_lines`, at tt).

The `logic` bench runs the testbench of `notch_ctrl`
([benches/logic/notch_ctrl_tb.sv](benches/logic/notch_ctrl_tb.sv): start-up,
`en` falling with clk high, low and stopped, a short `en` pulse, the counts to
the release and to `ready`, overloads inside and after the settling window,
`ready` at the sample after an overload, start-up and overloads at every
code, `fsel` changes in every phase of the sequencer, bit by bit and while
`en` is low) and a reset test that counts unknown
outputs, on the RTL, on the synthesised netlist and on the routed netlist,
each with the kit's cell models. Its `failures` also count the periods in
which a netlist's trace differs from the RTL's. One netlist runs from RTL
to layout: `make synth` maps the constants onto the kit's tie cells, the
filter decks simulate that netlist through d_cosim, and the `flow` bench
routes it in the kit's stock OpenROAD flow
([flow/config.mk](flow/config.mk), die 160 µm × 160 µm), then times the
routed database with its extracted parasitics at the slow (1.08 V, 125 °C)
and fast (1.32 V, −40 °C) Liberty corners, one at a time, with a 5 %
derate early and late. `make flow` keeps the routed netlist for the `logic`
bench. `en`, `ovl_p`, `ovl_n` and `fsel` are false paths, because `en`
clears every flip-flop at once, each flag is resampled before it is used,
and a code is taken only once three samples agree. `run`, `rst`, `rst_n`
and the bank lines get half a period after the rising edge to reach
`clkgen`, the reset switches and the banks, and `ready` half a period after
the falling edge.

## Real-number model

[model/notch_model.sv](model/notch_model.sv) solves each integrator's
charge equation ([doc/integrators.rst](doc/integrators.rst)) once a clock
phase, with the OTA as its measured transfer curve (differential output
against differential input) and the capacitors of the capacitor table. The
`model` bench runs the OTA with its CMFB and bias at the corner, loaded as
in integrator 2 ([benches/ota_curve.sp](benches/ota_curve.sp), a staircase
of input steps in the closed loop), writes the curve, its gain and the
OTA's input capacitance into the model's parameters, and runs the model
with a 20 kHz tone at 0.8 Vpp differential output. `model_match` also runs
the whole-filter deck at the corner and compares the two Qp values, and
`model_ideal` compares the model with the ideal biquad of the capacitors.
The model takes every coupling of both integrators from the extracted
netlist at the corner. `make model` sweeps the response and HD3 at every
fsel code over OTA gains of 40 dB to 80 dB, sets the model beside
`model_match` and runs the overload recovery with each corner's curve
([doc/model.rst](doc/model.rst)). `make hd3` runs the 20 kHz tone at
0.8 Vpp through the whole filter on transistors at tt beside the model
([doc/hd3.rst](doc/hd3.rst)).

## Ports

| port | direction | level | notes |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.14 V to 1.26 V | one supply for analog, clocks and logic |
| `iref` | input | 10 µA into the pin | reference current |
| `clk` | input | CMOS, 1.25 MHz (1.0 MHz to 2.0 MHz with `fsel`), duty 45 % to 55 % | p2 is the high half of clk, p1 the low half |
| `en` | input | CMOS, asynchronous | low clears the logic at once, holds both integrators in reset and forces every phase low; keep it low until vdd and clk are up, and across any change of the switching frequency |
| `fsel1`, `fsel0` | input | CMOS, static | bits 1 and 0 of the code (`fsel[1]` and `fsel[0]` of `notch_ctrl`): code 0 to 3 for a clock of 1.0, 1.25, 1.5625 or 2.0 MHz (code 1, `fsel1` low and `fsel0` high, is the specified mode); set them at least two rising edges of clk before `en` rises |
| `inp`, `inn` | input | common mode near vdd/2 | at fp up to 35.6, 31.8, 29.7 or 28.5 mVpp at codes 0 to 3 for 0.8 Vpp out (the specified mode is rated at 30 mVpp), 0.77 Vpp at 20 kHz, plus 0.4 Vpp of ripple at fs/5 |
| `outp`, `outn` | output | common mode vocm, 0.8 Vpp differential | valid at the end of p2: sample on the falling edge of clk; 1 pF each |
| `ready` | output | CMOS | changes at the falling edge of clk; marks the sample at each falling edge from 410.5, 512.5, 640.5 or 819.5 periods after the release (codes 0 to 3); falls at the falling edge that samples an overload |

The output moves in p1 (integrator 2's hold phase), so a next stage that
samples on the rising edge of clk reads a wrong value.

## Timing

`notch_ctrl` is synchronous to the rising edge of clk, and a low `en` clears
every flip-flop but the `fsel` samples at once. The release of `en` passes
two flip-flops and raises `run`, which starts `clkgen`. The integrators are
held in reset for 16 periods, then released. At code 1 `ready` rises at the
falling edge of clk 511.5 periods after the release, so the first sample that it marks valid is the
one 512.5 periods after the release, as before it moved to the falling edge.
`ready` comes from a flip-flop on the falling edge of clk and every other
output from one on the rising edge. `clkgen` makes early phases
(summing-node switches) and delayed phases (bottom-plate switches) with
3.9 ns of non-overlap and a 1.3 ns lead at fast_hot (`clkgen` bench,
[doc/notes_clkgen2.md](doc/notes_clkgen2.md)).

`fsel` is sampled on every rising edge of clk, also while `en` is low, and
a code is taken once three samples agree, so a code between two bits that
change up to two periods apart is never taken. The code present when `en`
rises is taken at the edge that raises `run`. A later change is taken at
the fourth rising edge after it and restarts the integrators as an
overload does, with `ready` falling half a period before, and a change
while `rst` is high starts the 16 periods again. The bank lines
`bank[2:0]` and `bank_n[2:0]` of the capacitor banks come straight from
flip-flops and change at the edge that takes a code. `bank[k]` is high
when the code is at least k + 1, and while `en` is low every bank line
reads code 0. `ready` and the window in which overloads are ignored span
the same number of pole time constants at every code:

| code | clock | `ready` rises after the release | flags ignored up to the falling edge |
|---|---|---|---|
| 0 | 1.0 MHz | 409.5 periods | 90th |
| 1 | 1.25 MHz | 511.5 periods | 112th |
| 2 | 1.5625 MHz | 639.5 periods | 140th |
| 3 | 2.0 MHz | 818.5 periods | 179th |

`ovdet` flags an output that falls below `vicm`, that is a differential
output beyond about 0.7 V, above the 0.41 V peak that a legal input gives
at the end of p2 once the filter has settled, and below the ±1.15 V of the
limit cycle that an overload otherwise leaves behind. A settled output is
not the largest legal one: after a release it rings higher (below). The flags are sampled on the falling edge of clk, at the end of p2
where the output is valid, and resampled on the next rising edge. `ready`
falls at the falling edge that samples an overload, so the next stage never
takes the following sample as valid, and rst rises at the second rising edge
after it (1.5 periods, 1.2 µs). The integrators are released 16 periods
after the restart and `ready` rises 511.5 periods after that.

A release into a legal input is a step into the Q = 30 pole, and the ring
that follows can pass the trip level for about one pole time constant: up to
0.713 V at the end of p2 in the model over every release phase (`make
release-scan`), against the lowest trip of 0.657 V, and 0.680 V in the
`release` deck at tt (0.678 V to 0.682 V over the corners and mismatch samples), which releases at the phase that is worst after the
window. The flags are therefore
ignored from the restart or start until the 112th falling edge after the
release (0.94 pole time constants). The limit cycle that an overload leaves
persists, so it is caught by the first sample after that window, and an
input that keeps overloading the filter restarts it once per window and
keeps `ready` low until it is removed
([doc/notes_ovdet.md](doc/notes_ovdet.md)).

Code 3 has the largest Hp, so its release rings highest: up to 0.730 V at
the end of p2 in the model over every release phase and 0.523 V after its
window of 179 periods (`make release-scan`, straight-line OTA of 57 dB).
The `release_code3` deck releases at the phase that is worst after that
window and read 0.694 V and 0.534 V at tt on the extracted cells, with no
restart.

## Simulation cost

Seconds for each simulated clock period of the whole-filter decks, with the
logic at gate level and both banked integrators extracted, at reltol 1e-4,
gear integration, a 10 ns largest step, ngspice's trtol of 1 for XSPICE
decks and the KLU solver. Each is the wall time of one run on one thread
divided by its simulated periods, in the clean-clone `.ci/run` at commit
5a9765d, where the runs of CI shared the eight cores with one or two other
ngspice runs (the HD3 records), so they include the cost of a loaded
machine:

| deck | periods | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `filter` (800 ns) | 186.75 | 2.58 | 2.66 | 2.76 |
| `filter_half` | 187.25 | 2.83 | 2.58 | 2.69 |
| `tone` | 662 | 2.67 | 2.73 | 2.89 |
| `startup` | 225.6 | 2.38 | 2.41 | 2.59 |
| `release` | 150.5 | 2.07 | 2.27 | 2.51 |
| `filter_code0` (1 µs) | 150 | 2.04 | | |
| `filter_code2` (640 ns) | 233.8 | 1.84 | | |
| `filter_code3` (500 ns) | 299.1 | 1.66 | | |
| `release_code3` (500 ns) | 219.5 | 1.77 | | |

The mismatch samples of `filter` took 429 s to 484 s a run and those of
`release` 316 s to 398 s. No deck is within the budget of 1.5 s a period:
the same decks took 1.05 s to 1.29 s a period at commit 2c9d416, before
the banks. The banks add 72 transistors to the 175 that the PSP model
evaluates at every time point (bank switches and their clamps, 30 in
`integ1`, 42 in `integ2`), and the banked cells extract 1691 and 865
coupling capacitors against 625 and 455.

| clean-clone `.ci/run`, eight cores, empty HOME | wall | CPU (user + system) |
|---|---|---|
| 28e8aa6: configurations one after another, Sparse 1.3 | 1789 s | 10,947 s |
| f7fcb1b: configurations side by side, Sparse 1.3 | 1633 s | 10,756 s |
| 89c4ae9: the same decks as f7fcb1b | 1815 s | 11,277 s |
| 2c9d416: KLU in the whole-filter decks, the project's whole-filter rows first | 1556 s (25.9 min) | 9,988 s |
| 5a9765d: banked integrators, four fsel codes, `release_code3`, `bank1` | 3187 s (53.1 min) | 19,553 s |
| 7848586: the same decks, the noise fixtures banked, one HD3 run beside it | 2882 s (48.0 min) | 17,500 s |
| 1ba39b4: the same decks, `ctrl_top` and its planted fault | 3333 s (55.6 min) | 22,241 s |
| 92005f8: the same decks | 3578 s (59.6 min) | 23,944 s |

The runs at 5a9765d, 7848586, 1ba39b4 and 92005f8 are beyond the aim of 30 minutes
and the bound of 12,000 s of CPU time, inside CI's limit of 120 minutes; it
is listed in `signoff/pending`. At 1ba39b4 the `ctrl_top` bench took 244 s
(32.5 periods of 50 ns at a 0.2 ns largest step, 7.5 s a period, the logic
on the kit's transistor cells), and its planted fault runs it once more
after the rows, so the faults took 268 s of wall time against 69 s at
5a9765d. The whole-filter decks of that run took about as long a period as
in the table above (`filter` at tt 453 s, 2.43 s a period, from the times
of its run files). The filter at the three new codes and `release_code3`
took 1622 s of it, and the rest is the cost of the banked cells in the decks
that were there before. By arithmetic, not a run, that CPU time on a
two-core machine would take about 163 minutes, beyond CI's limit of 120
minutes.

Each was timed by `/usr/bin/time -v`, and each gave SIGNOFF PASS for all
three configurations (the run at 28e8aa6 then stopped in `make datasheet`,
see the design notes). In the run at 5a9765d, `signoff/notch.toml` took
2960 s for its rows and 69 s for its faults. In the run at 2c9d416, `signoff/notch.toml` took
1339 s for its rows and 96 s for its faults, and each integrator's
configuration about a minute beside it; the `tone` deck, 789 s to 854 s a
corner, is the longest run. By arithmetic, not a run, the same CPU time on
a two-core machine would take about 85 minutes, inside CI's limit of 120
minutes and beyond its aim of 30. The whole-filter decks are most of the
CPU time. A profile (`perf`) of the `filter` deck at tt with Sparse 1.3
puts about 55 % of it in the PSP transistor model (175 instances) and 15 %
in the maths library; of the analysis time the matrix load is 81 %, the
factorisation 11 % and the solve 2 %. KLU took about 7 % off the
whole-filter decks with every figure equal to 0.004 % or 0.03 dB, and stays
out of the block benches, where `.noise` does not run with it
([doc/design_notes.rst](doc/design_notes.rst), "KLU in the whole-filter
decks"). The deck takes about 277 time points a period, 23 %
of them rejected, most within 10 ns of a clock edge. A 50 ns largest step with an
XSPICE truncation tolerance of 3 cut the CPU time by a quarter but stopped
three runs with "timestep too small", so it was dropped
([doc/design_notes.rst](doc/design_notes.rst), "A 50 ns largest step and
xtrtol 3, tried and dropped").

## Building and checking

The project needs the machine's ngspice 45, xschem, Yosys (with read_slang),
Icarus Verilog, Magic, KLayout, OpenROAD with the stock flow under
`$FLOW_HOME`, tclsh with tcllib, gnuplot, Graphviz, the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges the
project: its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | netlists the schematics, synthesises `notch_ctrl`, compiles its netlist for d_cosim, routes it (`make flow`), and draws `integ1` and `integ2` |
| `make typ` | the whole filter at typical, printing fp, fz, Qp and Hp |
| `make corners` | the whole filter at every corner and over the 8 mismatch samples, written to [doc/corners.rst](doc/corners.rst) |
| `make corners-schematic` | the same with every block from its schematic, written to [doc/corners_schematic.rst](doc/corners_schematic.rst), outside CI |
| `make core` | draws `integ1` and `integ2` with one script, runs the kit's DRC, LVS and extraction through `signoff`, and lists the couplings |
| `make rules` | the project's own LU.b and wide-metal spacing check on both drawn cells |
| `make test` | the Tcl tests, the logic testbench and reset test on the RTL, the synthesised and the routed netlist (`make logic-smoke`), and a check that the array schematics match their generator |
| `make flow` | the stock OpenROAD flow on the synthesised `notch_ctrl`, timed at the slow and fast Liberty corners with a 5 % derate, keeping the routed netlist |
| `make model` | the real-number model's response and HD3 at every fsel code over OTA gains of 40 dB to 80 dB with each corner's transfer curve, beside `model_match`, outside CI ([doc/model.rst](doc/model.rst)) |
| `make model-codes` | the model's fp, Qp, fz and Hp at every fsel code and corner, one line each, in [doc/model_codes_run.txt](doc/model_codes_run.txt) (`make modes` writes its own copy), outside CI |
| `make hd3` | HD3 of the whole filter on transistors at tt and the default code, beside the model at the same input, outside CI ([doc/hd3.rst](doc/hd3.rst)) |
| `make datasheet` | [doc/datasheet.md](doc/datasheet.md) and its plots from the last `signoff run signoff/notch.toml` (`SIGNOFF_COMMIT` names the commit of that run) |
| `make crossings`, `make overload`, `make overload-clear` | the crossings, the overload recovery and its clear by `en`, outside CI ([doc/crossings.rst](doc/crossings.rst)) |
| `make ctrl-ports` | the gate-level `notch_ctrl` subcircuit of the filter decks alone at each code, checking its port order, counts and unknown-output flags, outside CI |
| `make ctrl-transistors`, `make ctrl-cells` | the filter deck with the logic on the kit's transistor cells, and the logic alone on them beside its gate-level netlist, outside CI (design notes) |
| `make release-scan` | the release of the integrators into a legal input over every release phase on the model, at the specified code and at code 3, which sets the phases of the `release` and `release_code3` decks |
| `make refine-codes` | the capacitor refinement of every `fsel` code with each code's rounding and predicted fp, Qp and fz, written to [doc/refine_codes_run.txt](doc/refine_codes_run.txt) |
| `make modes` | every `fsel` code at every corner and over the 8 mismatch samples beside the model's Qp, written to [doc/modes.rst](doc/modes.rst), outside CI (`make modes-sim` runs the decks, `make modes-record` writes the record from them) |
| `make hd3` | the 20 kHz tone at 0.8 Vpp out on the whole filter at tt with a windowed record, beside the model's HD3, written to [doc/hd3.rst](doc/hd3.rst), outside CI |
| `signoff run signoff/notch.toml` | every locked row at tt, slow_cold and fast_hot, the model, the logic and its flow, with the planted faults |
| `signoff run signoff/integ1.toml`, `signoff run signoff/integ2.toml` | DRC, LVS and the hold-phase margin of each drawn integrator at three corners, with the planted layout fault |
| `.ci/run` | installs what it uses, builds, runs `make test`, and signs off every configuration, side by side |

What is open is listed, with its reason, in `signoff/pending`, which CI
prints.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: `ota`, `cmfb`, `bias`, `clkgen`, `sw_vg`, `tg_out`, and `carray1`, `carray2` (generated by `scripts/carray.tcl`) |
| `spice/` | hand-written `integ1`, `integ2` and the top level `notch` |
| `rtl/` | `notch_ctrl` in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the filter |
| `flow/` | the configuration and constraints of `notch_ctrl` in the stock OpenROAD flow, and its timing script |
| `benches/` | ngspice decks and their Tcl post scripts, the gate-level logic for the whole-filter decks, the model's command benches, the logic testbenches (`benches/logic/`) and the flow bench |
| `scripts/` | charge-equation model, capacitor refinement, array generator, coefficient fit, synthesis, the layout of both integrators, the project's rule check (LU.b, wide-metal spacing), the corner record, the release-phase scan |
| `crossings/` | the configuration of the crossings, outside CI |
| `modes/`, `hd3/` | the configurations of `make modes` and `make hd3`, outside CI |
| `mk/` | make targets of the layout, the rule check, the crossings, the logic, the model and the datasheet |
| `tests/` | tcltest tests and their cases, planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet and its plots (`doc/plots/`), integrator design, model, layout, corners, crossings, design review, design notes and block notes |
