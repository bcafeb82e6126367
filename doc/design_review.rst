Design review
=============

The plan was reviewed against the specification and the locked rows
before design work. Each finding below names its failing case, its
severity, what was done, and the test or run that covers it. Findings
from the second reading of the plan are listed after them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - 0.1 Vpp at fp gives 2.5 Vpp out and clips both integrators; the 15th
       harmonic of 100 kHz aliases onto 250 kHz and rej_db reads near 24 dB.
     - high
     - Bench inputs sized to keep the output within 0.8 Vpp: 30 mVpp at
       fp, 0.4 Vpp of ripple at 250 kHz.
     - ``tone`` at every corner prints ``peak_out_v``. ``make overload`` (outside
       CI) first failed: after 0.1 Vpp at fp for 100 us the filter stayed
       in a full-swing limit cycle near fp. The overload restart (DR18 to
       DR23) fixed it: the filter now recovers 230.6 us after the burst
       (``doc/crossings.rst``, design notes).
   * - DR2
     - An unswitched CF3 loses its hold-phase charge on Ch2: fz near
       356 kHz, notch 47.7 dB, and a result that depends on where the
       input edge falls.
     - high
     - CF3's bottom plate floats in p1. CB1 reads V2 in p2 and CF2 reads V1
       in p1, where each is valid. The refinement is taken from per-phase
       charge equations of this switching (``doc/integrators.rst``).
     - ``filter_half`` repeats ``filter`` with the impulse half a period
       later and holds it to the project rows ``fz_half`` and
       ``notch_half`` at every corner. ``tone`` at every corner.
   * - DR3
     - Floating summing and CMFB nodes make a plain .op of the AC benches
       meaningless.
     - high
     - Operating point from a clocked transient, held in the AC run by
       bench-only DC paths.
     - ``stb1``, ``stb2`` print ``op_error_mv``; the margins were checked
       with the paths changed tenfold (``doc/notes_loops.md``).
   * - DR4
     - The whole filter with logic costs 1.3 s or more of one thread per
       simulated period, so records and CI time must be sized from a
       measurement.
     - high
     - One period timed before the records were sized, and the impulse is
       applied once the common mode has settled, not after ``ready``. The
       logic now runs at gate level in the whole-filter decks (DR13), so
       its cost is that of the Icarus simulation and the cap of 12
       flip-flops is dropped (DR17). The model is split into ``model``
       (the OTA's block deck and the model's HD3) and ``model_match`` (with
       its own whole-filter run). Each planted fault is aimed at a short
       bench.
     - The cost of one period at each corner and the wall time of the
       whole CI run, in the README.
   * - DR5
     - A plain recursion fit is biased by offset and noise (1 mV turns
       Qp = 30 into 27.6) and fits a truncated record.
     - high
     - Constant term, damped-sinusoid refinement, output peak about
       0.4 V, record checks.
     - ``tests/fit.test``: 1 mV offset and 100 uV noise within 0.5 % of
       Qp; early end, NaN, repeated time, empty and garbled records fail.
   * - DR6
     - Centring the gain residual on the harmonic mean of the corner
       gains leaves −0.5 % at the lowest gain.
     - medium
     - The refinement is centred on the midpoint of the 1/A range.
     - ``scripts/refine.tcl`` prints the residual at each corner gain;
       ``filter.fp_khz`` at every corner.
   * - DR7
     - At ss, 1.14 V, 85 °C with wcs capacitors and 45 % duty, settling
       has 7.8 tau, not 12.
     - medium
     - OTA sized at that crossing: 21 ns worst tau with the heaviest
       filter load (``doc/notes_ota.md``).
     - ``make crossings``: ``ota_duty45`` at ss, 1.14 V, 85 °C with wcs
       passives leaves 0.5 ppm of an output step at the end of a 340 ns
       phase, and ``filter_duty45`` runs the whole filter there with a 45 %
       clock (``doc/crossings.rst``).
   * - DR8
     - The sequencer clears only through clocked flip-flops, so with
       ``en`` high at power-up or clk stopped no reset runs.
     - medium
     - ``en`` low clears every flip-flop asynchronously and forces every
       phase low; release is synchronous.
     - The ``logic`` bench (``logic_bench`` and ``logic_reset`` rows):
       the testbench drops ``en`` with clk high, low and stopped, and the
       reset test counts unknown outputs, both on the RTL and on the
       synthesised netlist, whose outputs must agree period for period.
       ``startup`` ramps the supply with ``en`` low.
   * - DR9
     - The transmission gates are weakest near vocm at slow_cold.
     - medium
     - ``tg_out`` sized from an on-resistance sweep over 0.3 V to 0.85 V.
     - ``tg`` bench and its project row ``tg_ron``.
   * - DR10
     - With vicm at 0.35 V the PMOS pair's tail has no margin at
       slow_cold.
     - medium
     - vicm at 0.21 vdd (0.25 V at 1.2 V).
     - ``ota`` prints ``tail_margin_mv``.
   * - DR11
     - One CB2 unit carries Qp with a sensitivity of −1, so 0.15 fF of
       coupling into integrator 2's summing node is 0.3 % of Qp.
     - medium
     - CB2 at the left edge of the array, alone in its column beside a
       filler, its plate nets leaving on the side of its switches, each
       array row holding one half.
     - ``make core`` lists the coupling and fails above 0.15 fF
       (``scripts/layout_coupling.tcl``): 0.041 fF to the other half's
       summing node and 0.006 fF beyond a unit's own plate edge
       (``doc/layout.rst``). ``filter.qp`` runs on the extracted netlist at
       every corner and over the mismatch samples.
   * - DR12
     - The noise estimate counted integrator 1 only.
     - low
     - Every switched capacitor and both OTAs counted; the stretch row
       stays printed with its best figure.
     - ``noise`` prints each source's share.

Review of the gate-level logic and the drawn integrator
-------------------------------------------------------

The logic moved to gate level in the whole-filter decks, the sequencer
became synchronous, and integrator 2 is drawn. These findings come from
reading that change against the specification. DR13 was also seen in a
simulation of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR13
     - adc_bridge with two thresholds posts an unknown level while clk
       crosses the band between them. The kit's flip-flop primitives latch
       it, dac_bridge drives vdd/2, and the buffers hold both reset gates
       half on. The start-up deck released the integrators after one
       period, with its outputs shorted through the reset gate.
     - high
     - One threshold at vdd/2 (``benches/ctrl_gates.inc``). A second
       dac_bridge flags any unknown output, and each whole-filter deck
       stops with an error when it sees one.
     - Project rows ``release_filter``, ``release_filter_half``,
       ``release_tone``, ``release_startup`` (16 periods) and
       ``ready_tone`` (512 periods) at every corner. ``filter_half`` drives
       clk with 5 ns edges.
   * - DR14
     - With the CMFB inside the drawn cell, a break at the OTA outputs
       does not open the common-mode loop, and the summing nodes have no
       port for the stability bench's DC paths.
     - medium
     - ``integ2`` has the OTA outputs beside the array outputs, the CMFB
       output beside the OTA's common-mode input, and the summing nodes as
       ports. The level above joins them.
     - ``stb2`` instantiates ``integ2`` and opens both loops at these
       ports. On the schematic its margins are within 0.09° of the first
       cut's fixture at tt, slow_cold and fast_hot
       (``doc/notes_loops.md``). ``pm_drawn_ph1`` in
       ``signoff/integ2.toml`` runs it on the extracted cell.
   * - DR15
     - An LU.b check that measures the distance to the nearest tie passes
       a 45 um N+ strip with a tie at one end.
     - low
     - The rule script grows the ties by 20 um and requires no N+ outside
       a well beyond them.
     - ``tests/rules.test``: the strip with its tie at either end fails
       (``lu-tie-left``, ``lu-tie-right``), with ties at both ends it
       passes (``lu-tie-both``), and the drawn core must pass.
   * - DR16
     - ``signoff/integ2.toml`` fails its lock check while no
       ``integ2.limits.toml`` is locked.
     - low
     - The locked ``integ2.limits.toml`` is copied with the rest of the
       lock.
     - ``signoff lock`` and the lock item of each run.
   * - DR17
     - A sequencer with separate release and ready counts needs at least
       13 flip-flops, more than the cap of 12 from DR4.
     - low
     - The cap is dropped. ``notch_ctrl`` has 15 flip-flops: two for the
       synchroniser, a 10-bit counter, and one each for ``rst``,
       ``rst_n`` and ``ready``.
     - The cost of one period at each corner, in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Nothing says which clk level makes p2, so a next stage could sample
       on the edge that ends p1, where integrator 2 is in its hold phase.
     - high
     - p2 is the high half of clk; the output is valid at, and must be
       sampled on, the falling edge of clk (README, port table).
     - ``filter``, ``tone`` and ``startup`` sample on the falling edges
       of the clk pin.
   * - R2
     - The start-up bench started from empty, symmetric capacitors, so its
       10 mV differential limit tested nothing; a reset that misses a
       capacitor passes it.
     - high
     - Reset shorts both integrators' outputs and the free plates of C1
       and C2; Ch1 and Ch2 are recharged every period; the input
       capacitors are recharged by their own drives; the CMFB capacitors
       are refreshed by the CMFB.
     - ``startup`` presets the CMFB control nodes towards opposite rails
       and the integrator halves unequally, and re-enables at the peak of
       a 0.8 Vpp output tone; it prints the worse settling time.

Overload restart
----------------

The overload finding of DR1 left the filter in a limit cycle after 0.1 Vpp
at fp. The change adds ``ovdet``, two comparators that flag an output below
``vicm`` (a differential output beyond 2(vocm − vicm), about 0.7 V), and
lets ``notch_ctrl`` restart the reset of the integrators on a flag. The
plan of the change was read against the specification by a reviewer who
had no part in it, who checked the cases below on the transistor records
of the last sign-off run and on the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - Sampled at clk rising (end of p1, integrator 2 holding), the
       ``tone`` record at slow_cold reaches 0.661 V against a 0.658 V
       trip, so normal operation would restart. The valid output at the
       end of p2 peaks at 0.379 V.
     - high
     - The flags are sampled on clk falling (end of p2), then by a second
       flip-flop on clk rising. The comparator must clear a p1 excursion
       within 100 ns.
     - ``ovdet`` bench (``clear_ns``), the ``no_restart_*`` rows.
   * - DR19
     - ``release_*`` and ``ready_tone`` measure only the first crossing,
       so a false restart after the release passes every row.
     - high
     - Each whole-filter deck prints ``restarted``, the peak of ``rst``
       from one period after each release to the end.
     - ``no_restart_filter`` (corners and 8 mismatch samples),
       ``no_restart_filter_half``, ``no_restart_tone``,
       ``no_restart_startup``.
   * - DR20
     - A trip row from 0.55 V would pass a detector that fires on the p1
       excursion of 0.66 V to 0.73 V.
     - medium
     - The trip rows are set from the end of p2: at least 0.5 V against
       0.41 V of settled legal output, at most 0.95 V against the 1.1 V of
       the cycle, over corners and mismatch. A release into a legal input
       rings higher than 0.41 V; DR24 covers it.
     - ``ovdet`` bench at every corner and over 8 mismatch samples.
   * - DR21
     - A 120 kHz tone switched on abruptly at 0.46 Vpp (0.8 Vpp out) goes
       into the cycle in the model, and restarts repeat while it stays.
     - medium
     - The input range is the explicit list of the port table. ``ready``
       falls at a restart and stays low while an overloading input
       persists.
     - ``make overload`` (outside CI); the port table in the README.
   * - DR22
     - Two comparators add about 8 % of the devices of the whole-filter
       deck, so the cost of a period rises by about as much.
     - low
     - The cost is measured again with the detector in.
     - The cost of one period at each corner and the CI wall time, in
       the README.
   * - DR23
     - The comparator outputs drove only the ideal adc_bridge, and the
       reset test could leave the new inputs undriven.
     - low
     - In the ``ovdet`` bench each flag drives a kit ``sg13g2_buf_1`` on
       transistors. In the whole filter each flag carries a 5 fF estimate
       of that input and its wire, because the two cells on transistors
       stopped ``filter_half`` at slow_cold (design notes). The reset test
       drives both inputs at both levels.
     - ``ovdet`` bench with the buffer load; the ``logic`` reset test.

Review of the built filter
--------------------------

Once every locked row was met, the change since the first cut (overload
detector and restart, drawn integrator 2, real-number model, benches) was
read again as a design review. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR24
     - A release of the integrators into a legal input (0.77 Vpp at
       20 kHz, 0.4 Vpp of ripple) rings at fp. The model peaks at 0.713 V
       at the end of p2, above the lowest trip (0.657 V), so the filter
       restarts on a legal input, again at each release.
     - high
     - ``notch_ctrl`` ignores the flags up to the 112th falling edge
       after each release (0.94 pole time constants); the model leaves
       0.516 V after it, and the limit cycle is caught by the first sample
       after the window. The 0.41 V claim of the trip rows is corrected
       (design notes, ``doc/notes_ovdet.md``).
     - ``make release-scan`` over every release phase; the ``release``
       deck at the worst phase, rows ``no_restart_release`` at every
       corner and ``no_restart_release_mc`` over 8 samples, printing
       ``peak_release_v``, ``peak_settled_v`` and ``flagged``; the
       ``logic`` bench (overload at the first and last sample of the
       window, held overload restarting from the first sample after it).
   * - DR25
     - The synthesised sequencer on the kit's transistor cells never
       released the integrators, and the cause was not traced; the flow
       routed a second synthesis of the RTL.
     - high
     - Traced by ``make ctrl-cells``: the kit's flip-flops miscount or
       stop in ngspice depending on the time step, with swigate = 0 too,
       while the netlist counts right with a 0.2 ns step (design notes).
       Constants go through tie cells, the flow routes the netlist that
       the filter decks simulate, and the ``logic`` bench runs the routed
       netlist too.
     - ``make ctrl-cells``, ``make ctrl-transistors`` (outside CI); the
       ``logic`` bench on RTL, synthesised and routed netlists
       (``logic_bench``, ``logic_reset``); ``flow_route``.
   * - DR26
     - ``ready`` stayed high for 1.5 periods after the falling edge that
       sampled an overload, so the next stage took the following sample
       as valid.
     - medium
     - ``ready`` comes from a falling-edge flip-flop that falls at the
       overload sample and rises 511.5 periods after the release, so the
       first sample it marks is unchanged. The flow times it from the
       falling edge.
     - The ``logic`` bench checks ``ready`` low at the first sample after
       an overload sample; ``ready_tone`` (511.4 to 511.6 periods).
   * - DR27
     - At the fast_wcs crossing Qp read 30.572 with a fit residual of
       0.81 %, against 0.03 % to 0.08 % at the corners.
     - medium
     - Traced in the waveforms (``doc/crossings.rst``, DR27): integrator 2's
       OTA loses gain at full-scale output in p1, where its output steps to
       1.5 times the sampled value (0.625 V differential); at wcs the rppd
       bias resistors raise ``bnc`` by 51 mV and lower ``bpc`` by 47 mV,
       leaving the cascodes about 55 mV, so the large-signal departure is
       1.98 mV against 1.24 mV. A 0.5 V pulse gives a clean biquad (Qp
       29.856, residual 0.033 %), and XR3/XR4 at their bcs value reproduce
       fast_hot_low. The common-mode loop, the input common mode, leakage,
       the flags and settling were ruled out. It stays: with both
       integrators extracted, fast_wcs reads Qp 30.474 and a residual of
       0.79 %, inside 28.5 to 31.5 and the 30.6 stretch row. The mend, a
       replica cascode bias in place of the resistor drops, is proposed and
       was not simulated.
     - ``make crossings`` with every whole-filter deck (25 cases, every row
       met), printing the fit residual of each run.
   * - DR28
     - The model's Qp is 0.6 % above the transistors' at every corner,
       which its estimated summing-node capacitances do not explain.
     - medium
     - The model takes every coupling of both integrators from the
       extracted netlist at the corner and solves the plates that float
       for one phase (the top plates of C1 and C2, the far plate of CF3)
       with their couplings. With the banks drawn the transistors' Qp fell
       to 28.84 to 29.09, and the model without the floating plates read
       30.10 at tt, 3.7 % above. The largest cause is the coupling between
       the far plates of CB2 and CF3, which adds to the damping of CB2.
       Deleting it from the extracted ``integ2`` raised the transistors'
       Qp by 1.49 % at tt (``doc/design_notes.rst``). The model now reads
       1.1 % to 2.1 % above the transistors, and the rest is not in the
       extracted capacitances (``doc/model.rst``).
     - ``model_match`` at every corner (met at 3 %) in ``make model``;
       ``make corners-schematic`` (``doc/corners_schematic.rst``).

Review of the programmable pole frequency
-----------------------------------------

The planned ``fsel`` mode (four codes, fp kept at 100 kHz as the clock
follows the buck converter) was read against the charge equations, the
capacitor table and the logic. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR29
     - Whole 250 fF cells cannot make the codes' values of integrator 1:
       three cells at the 400 kHz code put fp at 108.8 kHz and Qp at 32.7.
       Half a cell of C2 moves fp by 0.26 % to 0.55 %, of CF3 fz by 3 % to
       5 %.
     - high
     - Each banked value is a base plus three increments, each of whole
       cells and one fractional cell of its own, so every code's value is
       drawn to the 10 nm rounding of the fractional cells (0.02 % at
       most). The fractional cells sit in the common-centroid arrays with
       the whole ones (``doc/layout.rst``).
     - ``make refine-codes`` prints each code's refined and drawn values
       with their rounding (``doc/refine_codes_run.txt``). The rows
       ``fp_codeN``, ``qp_codeN`` and ``notch_codeN`` at tt in CI on the
       extracted cells, and ``make modes`` at every corner and sample
       (``doc/modes.rst``).
   * - DR30
     - Scaling the specified set in proportion leaves fp at 100.68 kHz to
       99.27 kHz and Qp at 30.15 to 29.86 over the codes, because C1, CF2
       and Ch2 are not banked.
     - medium
     - C1 is banked in integrator 1 and C2 and CF3 in integrator 2. Each
       code other than the specified one is refined on C1, C2 and CF3
       only, by a Newton solve on the charge-equation model at the design
       gain. CF1 and CB1 stay fixed, so the DC gain is one at every code.
     - ``make refine-codes`` prints the predicted fp, Qp and fz of the
       drawn values at the four corner gains (fp within 0.09 %, Qp within
       0.02 %, fz within 0.09 % of fs/5).
   * - DR31
     - Hp is 28.94 dB at the 400 kHz code, so 30 mVpp at fp gives
       0.84 Vpp out, and the release transient of DR24 grows with Hp. A
       window counted in clock periods lasts 0.625 times as long at
       2 MHz.
     - high
     - The port table gives each code's input at fp for 0.8 Vpp out
       (35.6, 31.8, 29.7 and 28.5 mVpp). The settling window and the
       ``ready`` count scale with the code's clock, so both span the same
       pole time constants (90, 112, 140 and 179 periods, and 410, 512,
       640 and 819). The trip margin is set at code 3: the model's
       release scan at that code gives 0.523 V after its window, below
       the lowest trip of 0.657 V.
     - ``release_code3`` releases into 0.77 Vpp at 20 kHz and 0.4 Vpp of
       400 kHz ripple at the phase that the model finds worst after the
       window, with the row ``no_restart_release_code3`` at tt in CI and
       at every corner and sample in ``make modes``.
   * - DR32
     - Three more codes on the ``filter`` deck with the 149 µs record take
       149, 233 and 299 periods, and a mode fault on the filter deck would
       rerun it at three corners.
     - medium
     - ``benches/filter.inc`` sizes the record in time, not periods: 40 µs
       of common-mode settling and 105.6 µs of tail (1.1 pole time
       constants), which is 105, 131, 164 and 211 tail periods, and each
       code's fit takes the shortest tail that its record holds. The bank
       fault is aimed at the ``bank1`` bench of ten periods.
     - The CPU time of the clean-clone ``.ci/run`` against the bound of
       12,000 s (README, Simulation cost): 19,553 s and 3187 s of wall
       time at 5a9765d and 17,500 s and 2882 s at 7848586, over the bound and listed in ``signoff/pending``
       (``ci_cost``), because the banked cells doubled the cost of a
       period. The planted
       ``tests/faults/bank_half_swap.patch`` fails ``bank1_gain_code3``
       at every corner.
   * - DR33
     - Only a change of ``fsel`` restarts the filter. If the clock moves to
       2.0 MHz while ``fsel`` keeps code 1, fp goes to 160 kHz and the
       gain at the tone from 28 dB to 3.7 dB with ``ready`` high. Two bits
       resampled apart can pass through a third code.
     - medium
     - ``en`` must be low across any change of the switching frequency
       (port table). ``notch_ctrl`` samples ``fsel`` as one word on every
       rising edge and takes a word only once three samples agree, so a
       word between two bits that change up to two periods apart is never
       taken. The code at an enable is taken at the edge that raises
       ``run``. A later change drops ``ready`` at the falling edge before
       it is taken and restarts the integrators at the fourth rising edge
       after it, and a change while ``rst`` is high starts the 16 periods
       again. ``ready`` and the settling window scale with the code's
       clock (410, 512, 640, 819 and 90, 112, 140, 179 periods).
     - The ``logic`` bench on the RTL, the synthesised and the routed
       netlist: start-up and held overload at every code; a change in the
       reset after ``run``, in the settling window, in the ``ready``
       count, after ``ready``, in an overload restart and in a code
       restart; bit by bit with the second bit one period and 2.1 periods
       later (one restart, no third code), three periods later (the word
       between is taken); a one-period pulse on one bit (no change); a
       change while ``en`` is low and one a period before ``en`` rises.
       The reset test changes ``fsel`` while running, in a restart and
       with ``en`` low. ``make ctrl-ports`` (outside CI) runs the
       gate-level subcircuit of the filter decks at each code.
   * - DR34
     - The top level joined ``notch_ctrl`` in reversed bit order: code 1
       set bank lines of no code, fp 71 kHz.
     - high
     - The instance line follows the synthesised port order.
     - ``top_bank_lines`` (``ctrl_top``); the decks join the shipped line.

The bank fault of DR32 is aimed at a short bench. The planted
``tests/faults/bank_half_swap.patch`` fails the row ``bank1_gain_code3``
(the ``bank1`` bench, integrator 1 alone at code 3 for ten periods) at
every corner.
