Design notes
============

Each failure met while building the filter, with its cause and fix.

Capacitor arrays a million times too large
------------------------------------------

The first whole-filter transient stopped at its first nanoseconds with
"timestep too small" on phase and output nodes. Removing the capacitor
arrays made it run. The array generator had divided the unit area by
1e-12 a second time, so each cell was drawn 12.9 m wide instead of
12.9 um. The cell side is now the square root of the unit value over the
MIM density in F/um², and the generator prints the cell size in the
schematic's header text, where a wrong value is plain to see.

No operating point for the whole filter
---------------------------------------

The summing nodes, the floating integrating-capacitor plates and the CMFB
capacitor nodes have no DC path, so ngspice's operating point of the whole
filter failed in gmin and source stepping and left the bias block in a
wrong state. The whole-filter benches now start from the supply ramp with
``uic``, which is also what the circuit sees at power-up: every node starts
at 0 V, the supply rises in 1 us (5 us in ``startup``), and ``en`` rises
after it. No shunt resistors or other aids are added to the circuit.

A half-period slip between clk and the phases in a trial bench
---------------------------------------------------------------

A trial deck that drove both integrators from bench phase sources put p2
in the low half of clk. The impulse response then started with the wrong
sign (+0.22 instead of −0.18 for the direct CF3 term) and the fit found
real zeros. The fit's check on the numerator caught it. The benches of the
project take their phases from ``clkgen``, which puts p2 in the high half
of clk by construction, and sample on the falling clk edge.

Clock generator and logic too costly to simulate
------------------------------------------------

The first clock generator was built from standard cells with 28 delay
cells in chains (272 devices). Alone it cost 11 s of one thread per
simulated period, because every delay cell switched at its own instant
(1800 time points a period). The first control logic, a synchronous Gray
counter, had 57 cells (704 devices). Together they would have made the
tone record take hours. The clock generator now takes its delays from one
RC per phase ahead of an inverter (42 devices, 0.28 s a period), and the
counter is a ripple counter of 35 cells, in which only the synchroniser
and the first stage see clk. The bench time step was also 1 ns, which
ngspice takes as the largest step, so every period had at least 800 time
points. It is 10 ns now, and the integrators' figures moved by less than
0.1 % (fp 99.874 kHz in both, Qp 30.001 against 29.982).

Transient stops at clock edges once the logic is in the deck
-------------------------------------------------------------

With the first cut's synthesised ``notch_ctrl`` (a ripple counter of 17
kit cells) on the kit's transistor netlists in the whole-filter deck,
ngspice stopped at a clock edge 10 us to 40 us into the run with
"timestep too small" (reported on clk, iref, en or a logic node). The
runs that isolated it, all at tt with the whole-filter harness:

.. list-table::
   :header-rows: 1

   * - deck
     - result
   * - analog, clkgen and bias, with ``run`` and ``rst`` from bench sources
     - runs to the end: fp 99.874 kHz, fz 248.9 kHz, Qp 30.17, Hp 28.05 dB,
       notch 80.3 dB
   * - the same with ``notch_ctrl`` added but its outputs left open
     - stops at 4.8 us
   * - the same with ``notch_ctrl`` on a clock of its own
     - stops at 21.6 us
   * - ``notch_ctrl`` alone, ngspice's default options
     - runs 30 us
   * - ``notch_ctrl`` alone, gear, or tolerances loosened
     - stops at 8 us to 17 us
   * - ``clkgen`` alone
     - runs 30 us (0.16 s a period)

Neither integration method, reltol from 1e-3 to 1e-5, chgtol up to 1e-11,
gmin, rshunt, pivot tolerances, KLU, a smaller largest step, smoother
clock edges, an operating point in place of ``uic``, nor another
flip-flop cell made a whole run. In a scratch copy of the kit's model files
with the gate-tunnelling and GIDL switches of the sg13_lv devices off
(swigate = 0, swgidl = 0) the same deck ran to the end, so the stop comes
from the gate-current terms of the kit's PSP model. That copy was a
diagnosis only.

The fix is to run the logic at gate level in every whole-filter deck. The
Yosys netlist of ``notch_ctrl`` is compiled by iverilog with the kit's
Verilog cell models (``make cosim``) and run by ngspice's d_cosim
(``benches/ctrl_gates.inc``). clk and en enter through adc_bridge with one
threshold at vdd/2, because a band between two thresholds posts an
unknown level that the kit's flip-flop primitives latch. The four outputs
leave through dac_bridge (100 ps edges, out_high at the corner's vdd) into
the kit's ``sg13g2_buf_2`` cells on transistors, which drive ``clkgen``,
the reset switches and the ``ready`` pin. A second dac_bridge turns an
unknown output into 1 V on a flag node, and each deck stops with an error
when it sees one. The filter deck then ran at tt in 110 s of one thread
(0.59 s a period): fp 99.871 kHz, Qp 30.103, notch 80.04 dB, 396.5 uA.

``make ctrl-transistors`` keeps the transistor case outside CI: the filter
deck at tt with the synthesised netlist on the kit's transistor cells in
place of the gate-level one. With the synchronous sequencer of 49 cells the
run reached its stop time (149 us) but ``rst`` never fell. The cause is
traced in the next note.

The whole-filter benches and the configuration's ``[spice]`` options use gear
integration with reltol 1e-3, vntol 1e-5, abstol 1e-10 and chgtol 1e-12, and
a largest step of 10 ns. On the analog core with bench phases these moved fp
by less than 0.01 % and Qp by 0.1 % against reltol 1e-4 with a 1 ns step. They
were kept while the stop above was chased; none of them cures it.

Start-up settling measured across the tone
------------------------------------------

The start-up bench applies a 20 kHz tone 45 us after the first enable, to
load the integrators before the re-enable. The post script measured the
settling from the first enable up to the re-enable, so the tone itself
kept the output out of its 10 mV band and the figure measured the tone,
not the start-up. The first window now ends where the tone starts, and the
re-enable window is unchanged. ``signoff sim signoff/notch.toml startup
--corner tt --samples 0`` then gave 10.56 us from the first enable and
0.46 us from the re-enable (schematic).

Stability bench of integrator 2 on its cell
-------------------------------------------

``stb2`` now instantiates ``integ2`` and may reach only its ports, so the
floating plates inside the cell can no longer be held directly. Four
faults were met on the way:

- In p1 the plates of C2 see only off ``sw_vg`` switches, and ngspice fell
  back silently to a transient operating point. CF2's floating plates sat
  40 mV off at slow_cold, and ``pm_ph2`` moved by 1.5°. In the held DC
  solutions each off gate line is now held at the gate level of a bench
  replica of the switch that leaks 200 pA, so every floating node follows
  the node it left through 100 Mohm to 200 Mohm and ends within 10.3 mV of
  the transient. The deck prints an error when the held solution ends more
  than 20 mV from the transient.
- The transient's first operating point failed when the run started in
  p1. The phases are swapped so that it starts in p2, where every node has
  a DC path.
- A break at ``cmo``/``cmc`` alone reads T1/(1 + T2) of the common-mode
  loop, because the path through the array (T2) is about 0 dB. That gave 2°
  to 2.7° too much margin and 6 dB too little loop gain. The bench measures
  at both breaks and combines them into T1 + T2, which is what the first
  cut's fixture measured.
- The hold target of ``cmo`` sensed ``outp``/``outn``, a path across both
  breaks, and the loop gain at 10 kHz read 16 dB instead of 42 dB. It
  senses ``otap``/``otan`` now.

Drawn integrator 2
------------------

The first drawing of ``integ2`` folded the OTA into fewer, wider fingers
than the schematic (for example the tail as five 27 um fingers in place of
nine of 15 um) to keep the device row short. LVS passed, because netgen
compares the merged width, but the kit's models depend on the finger
width: the filter deck on the extracted cell drew 313.6 uA in place of
396.5 uA at tt, Qp rose to 31.49 and the fit residual to 1.3 %. Every
device is now drawn finger for finger as in the schematic.

Other faults met while drawing it, each fixed in ``scripts/core.tcl``:

- Magic's ``load`` read the previous run's ``.mag`` files, which doubled
  every device. The script deletes the old views first.
- Gate contacts at the bottom of the generated devices gave Metal2 spacing
  errors, and without them the default ring distance broke pSD.i and
  pSD.j. The devices take ``botc 0`` with ``set_y_to_guard 1.2``.
- Contact vias sat too close to the gate strap (M2.b). They are shortened
  (``viasrc``/``viadrn 70``), and the narrowest switches get their gate via
  on Metal1 above the device.
- TopMetal1 bridges between the CMFB capacitors broke MIM.e and TM1.b. They
  are TopMetal2 straps.
- Via4 must stay 0.81 um from a MIM plate, so the Metal5 tabs reach beyond
  the plate.
- ``otap`` was shorted to ``vss`` where the ground join at the end of the
  channel fell on a device stub. The join moved beyond every stub.
- The first floorplan mixed both halves in each array row, which gave
  52 fF from gp to gn, 47 fF from gp to gs2p and 0.97 fF from cb2p to gp.
  Each row now holds one half, CB2 sits at the left edge of the array with
  its plate nets leaving on that side, and the summing-node tracks are
  spaced apart.
- Magic's ``plot pnm`` drew almost nothing under ``-dnull``, so the layout
  figure is written by KLayout in batch.

Timestep too small in the analog core at reltol 1e-3
----------------------------------------------------

With the logic at gate level, the whole-filter decks still stopped now and
then with "timestep too small" at a clock edge, with the analog blocks
alone on transistors: ``startup`` at slow_cold 86 us into the run
("trouble with node iref"), ``filter_half`` at fast_hot at 108.8 us, the
filter deck at ff, 1.26 V, −40 °C at 60.8 us, and the overload deck after
its burst. Each stop was repeatable. The same decks ran to the end with
gear at reltol 1e-4, and with trap at reltol 1e-3. Trap was rejected,
because it read Qp = 28.40 where gear read 30.10 on the same filter deck at
tt. Every deck now runs with gear at reltol 1e-4 (the configuration's
``[spice]`` options and ``benches/harness.inc``). It costs about 2.2 times
the time points. On the filter deck at tt it moved fp by less than 0.01 %,
Qp from 30.103 to 30.067, and the notch from 80.0 dB to 77.1 dB, so the
depth of the notch is partly numerical at the looser tolerance.

Limit cycle after an overload
-----------------------------

Before the overload detector, ``make overload`` applied 0.1 Vpp
differential at fp for 100 us at tt and then removed it. The output clipped
at about 1.15 V peak and went on oscillating near fp at that amplitude for the whole
600 us of record after the burst, so the filter does not recover (run on
the schematic, before the layout). Smaller bursts recover: 30 mVpp in
301 us, 50 mVpp in 351 us and 70 mVpp in 391 us, each within 1 % of the
decay time Qp/(pi fp) = 95 us. In a scratch run saved to 260 us, both
integrators swung rail to rail, and integrator 2's summing nodes sat up to
0.25 V off vicm for whole phases, with spikes to −0.1 V that forward-bias
the switch junctions, so both OTAs were saturated for whole phases. The
threshold lies between 70 and 100 mVpp at fp, against the 30 mVpp of the
input range. A low ``en`` ends the oscillation: with ``en`` low for 5 us,
250 us after the burst (``make overload-clear``), the output was back
within 10 mV of its zero-input level from the reset on and stayed there.

The real-number model, whose OTA is the measured transfer curve, gives
the same result (``make model``, overload table of ``doc/model.rst``): at
tt 306, 351 and 386 us for 30, 50 and 70 mVpp, and no recovery from
100 mVpp (the slow_cold and fast_hot curves give the same within 6 us,
and no recovery from 100 mVpp either), with both integrators swinging to the curve's ±1.15 V limit in
a cycle of 12.5 periods. The OTA's incremental gain falls from 57 dB near
zero to about 35 dB at 0.7 V and 23 dB at 0.9 V of differential output,
so in the swing beyond about 0.7 V each hold phase stores an input error
that is no longer small, and the loop keeps its energy. Trials on a
scratch copy of the model, in which an integrator's output was held at
±X V after each phase with its summing node put back at −X/A (a limiter
that removes the excess charge, which the circuit does not have), were
run with a 100 mVpp burst at tt. With X = 1.0 V or 0.8 V on either or
both integrators the cycle went on at the limit. With X = 0.7 V or 0.6 V
on either integrator the output was within 5 mV of zero in the last 125
periods. The fix is therefore to hold an integrator below about 0.7 V of
differential output, or to reset the integrators when the output leaves
that range: for example an overload comparator sampled at the end of p2
that drives the sequencer's reset, with the normal output peak at 0.4 V.
Both are circuit changes that need their own review.

The reset was chosen, because a limiter across an integrating capacitor
would have to conduct at about 0.05 V and 0.65 V across it, which no
diode-connected device does without loading the normal swing. ``ovdet``
flags an output below ``vicm`` (a differential output beyond about 0.7 V),
and ``notch_ctrl`` samples the flags at the end of p2 and restarts the
reset of the integrators (review DR18 to DR23). With it, ``make overload``
at tt (1406 s of CPU) recovered from 0.1 Vpp at fp 230.6 us after the
burst. The output reached 1.0 V in p1 near the end of the burst, one
restart cleared both integrators, and the filter then rang down from the
rest of the burst with its normal decay.

The router rejected the project's gate netlist of the logic
-----------------------------------------------------------

The first run of the stock OpenROAD flow on the netlist of ``make synth``
stopped in detailed routing with DRT-0305. That netlist tied the D input
of the synchroniser's first flip-flop (``armed``) to a literal 1, which
has no driver to route from. For a while the flow synthesised the RTL
itself, so the routed netlist and the simulated one came from two
syntheses. Now ``make synth`` maps every constant onto the kit's tie cells
(Yosys ``hilomap``), the flow takes that netlist as it is
(``SYNTH_NETLIST_FILES``), and the ``logic`` bench runs the routed netlist
too. It routes with no violation.

Two more kit cells stopped a filter deck
----------------------------------------

With ``ovdet`` in the filter and each flag driving a kit ``sg13g2_buf_1``
on transistors, ``filter_half`` at slow_cold stopped with "timestep too
small" at 39.2 us, at a clock edge of the quiet filter, in CI and again in
a rerun. With the two buffers removed, or with ``ovdet`` removed and the
buffers kept, the same deck ran to its end (release 16 periods, no
restart). This is the trap of the kit's cells on transistors that moved the
logic to gate level, now met with six cells. The flags now reach the
gate-level logic directly, each with a 5 fF estimate of a buffer input and
its wire, and the ``ovdet`` bench keeps the real buffer as the load of its
trip and speed figures.

A repeated time in a filter record
----------------------------------

In CI, the ``filter`` deck of one mismatch sample at tt wrote two rows with
the same time (125.601 us), and the fit refused the record, as its check of
increasing time must. ngspice had taken steps of a few femtoseconds after a
clock edge, which the default eleven printed digits cannot tell apart. The
whole-filter decks now print their records with 15 digits.

The sequencer on the kit's transistor cells miscounts
-----------------------------------------------------

``make ctrl-cells`` runs the synthesised ``notch_ctrl`` alone on the kit's
transistor cells beside the same netlist at gate level (d_cosim), both
with the clk and en of the filter deck and each output into a kit buffer,
and compares the outputs at each falling edge of clk. The runs at tt:

.. list-table::
   :header-rows: 1

   * - netlist
     - models, largest step
     - result
   * - D of ``armed`` on vdd (69 cells)
     - the kit's, 1 ns
     - ran 24 us, but the counter went from 5 to 7 and from 9 to 11, so
       ``rst`` fell two periods early (16.4 us against 18.0 us)
   * - the same
     - the kit's with swigate = 0, 1 ns
     - stopped at 6.0 us with "timestep too small", at the rising edge
       where the counter goes from 1 to 2
   * - D of ``armed`` from a tie cell (70 cells)
     - the kit's, 1 ns
     - stopped at 6.0 us in the same way
   * - the same
     - the kit's, 0.2 ns
     - ran 11 us, equal to the gate-level netlist at every falling edge

A fifth run, the 69-cell netlist at 0.2 ns over 24 us, was made, but its
record was lost with a restart of the machine before it was compared, so
whether the smaller step also cures that netlist is not known.

The same cells count correctly with a smaller step, and a cell added
elsewhere turns a miscount into a stop, so the fault lies in ngspice's
integration of the kit's flip-flops on their PSP models, not in the netlist
or its translation to SPICE: ``scripts/v2spice.tcl`` maps the constant and
the falling-edge flip-flop as the gate-level models read them, and the
gate-level, synthesised and routed netlists agree in the ``logic`` bench.
In the filter deck, whose step is up to 10 ns, a skipped count that jumps
over 15 never meets the release compare, so ``rst`` stays high, which is
what ``make ctrl-transistors`` showed. Turning the gate current off does not
help here; it stops the run sooner. The whole-filter decks keep the logic
at gate level.

Crossing runs that had to be made again
---------------------------------------

Four faults in the crossing scripts and probe decks cost runs of DR27:

- A ``.save`` of an inner node that the extracted netlist no longer has
  (the schematic's name of a merged net) is dropped by ngspice without an
  error, so the first probe runs came back without the cascode sources.
  The probe runs were made again with the names of the flattened
  extracted netlist.
- In a recipe of ``mk/crossings.mk``, ``$?`` is make's list of newer
  prerequisites, not the shell's exit status, so every status file was
  empty. The rule writes ``$$?``.
- GNU time puts "Command exited with non-zero status N" before its format
  line when the command fails, so the CPU time read from the first line of
  the file was that sentence. The rule reads the last line.
- Repeated runs of one case wrote over each other's logs, and a log could
  not be matched to the design it ran. Each case's log now starts with the
  commit, ``git status --short``, the checksums of the built views and the
  start time.

A release into a legal input restarted the filter
-------------------------------------------------

Once the overload restart was in, a review found that a release of the
integrators with a legal input present (0.77 Vpp at 20 kHz and 0.4 Vpp of
ripple) is a step into the Q = 30 pole. ``make release-scan`` runs the
real-number model (straight-line OTA of 57 dB, the capacitor table) at
64 × 20 release phases of the tone and the ripple. The largest output at
the end of p2 is 0.713 V, 6 samples after the release, above the trip
levels of 0.657 V (slow_cold) and 0.663 V (lowest mismatch sample), so the
filter would restart, release into the same signal and restart again. The
``release`` deck with the logic at gate level showed the detector's flags
high after the release at every corner.

Raising the trip level was not chosen. Its spread over corners and
mismatch (0.657 V to 0.749 V) would have to clear 0.71 V with margin at
its lowest and stay below the 0.95 V ceiling at its highest, and the ring
grows with the filter's gain at the pole. The logic now ignores the flags
for a settling window after each release, counted on its period counter:
samples up to the 112th falling edge after the release are not acted
upon, which is 0.94 pole time constants (Qp/(π fp) = 95 us, 119 periods).
On the model the largest output from the 113th sample on is 0.516 V
(``doc/notes_ovdet.md``), 0.14 V below the lowest trip. The limit cycle of
an overload persists at ±1.15 V, so it is still caught by the first sample
after the window. A first version acted on the 112th sample, one early,
because the flag reaches the restart two rising edges after its sample;
the ``logic`` bench's case at the last sample of the window caught it.

xtrtol 3 stopped the filter_half deck
-------------------------------------

With any XSPICE device in a deck (the bridges of the gate-level logic),
ngspice cuts its truncation-error tolerance trtol from 7 to 1, which
nearly doubles the time points of a whole-filter deck. A convergence
study of the ``filter`` deck at every corner (``set xtrtol=N`` among the
configuration's init lines, integrator 1 on its schematic) gave:

.. list-table::
   :header-rows: 1

   * - xtrtol
     - Qp tt / slow_cold / fast_hot
     - fz (kHz) tt / slow_cold / fast_hot
     - Newton iterations, 40 us at tt
   * - 1
     - 29.889 / 29.871 / 29.873
     - 251.30 / 251.48 / 250.99
     - 61,640
   * - 3
     - 29.881 / 29.878 / 29.866
     - 251.31 / 251.49 / 251.01
     - 50,850
   * - 5
     - 29.915 / 29.873 / 29.884
     - 251.37 / 251.54 / 251.12
     - not counted
   * - 7
     - 29.915 / 29.878 / 29.808
     - 251.58 / 251.56 / 251.05
     - 34,814

fp, Hp, notch and supply current moved less than Qp and fz. At 3 every
figure stayed within 0.03 % of trtol 1 and the iterations fell by 17 %; at
5 and 7 Qp moved by up to 0.09 % and 0.22 % and fz by up to 0.11 %. With
xtrtol 3 in the configuration, the ``tone`` and ``startup`` decks at the
three corners gave the figures of the last sign-off run at trtol 1
(``rej_db`` within 0.4 dB, settling equal, though that run still had
integrator 1's wire-load estimates), but ``filter_half`` at slow_cold stopped with "timestep
too small" at 100.8 us, where trtol 1 runs to the end. The configuration
keeps ngspice's trtol of 1, so the cost of a period is not cut by this
lever.

A 50 ns largest step stopped the release deck
---------------------------------------------

To save the points of the settled part of each phase, the whole-filter
decks were given a largest step of 50 ns in place of 10 ns. On the filter
deck at tt it moved no figure (fp, fz, Qp, Hp and notch equal to five
digits) and saved 9 % of the Newton iterations at xtrtol 1 and 13 % at
xtrtol 3. The ``release`` deck at tt on both extracted integrators then
stopped with "timestep too small" at 24.8 us, a rising edge of clk, at
xtrtol 1 and 3 alike, and ran to its end with 10 ns at both. The decks are
back at 10 ns.

A 50 ns largest step and xtrtol 3, tried and dropped
----------------------------------------------------

Third attempt at the cost of the whole-filter decks, on both extracted
integrators (merged fingers) and the present logic. Where the time goes,
from ``perf`` on the ``filter`` deck at tt (40 us): the PSP model's
evaluation and the maths library take about 70 % (psp103 about 55 %,
libm about 15 %), the rest of ngspice 26 %, the logic (vvp behind
d_cosim) almost nothing. Of the analysis time the matrix load is 81 %,
the factorisation 11 % and the solve 2 %. The deck has 175 PSP
instances (integrator 2 48, integrator 1 44, clock generator 42, bias
23, overload detector 14, four output buffers), none of them parallel
fingers that could still be merged; the kit's MIM capacitors are linear,
so merging them would not help either. There are about 277 time points a
period at 3.8 Newton iterations each, and 23 % of the points are
rejected at trtol 1: about 200 of them sit within 10 ns of a clock edge
(the clock edge, then the phase edges 2 ns to 3 ns and 7.5 ns to 10 ns
later), about 76 come from the 10 ns largest step across the settled
rest of the phases. So the levers are the number of points, not the
solve: the largest step for the settled part, xtrtol for the edges.

The study ran each variant on the run folder that ``signoff sim`` wrote
(same netlist, same cells), changing only the ``.tran`` step, reltol and
``set xtrtol``, with the deck's own post-processing. The reference is a
5 ns largest step at reltol 3e-5 and trtol 1. CPU is user plus system
time with five to eleven runs side by side on the eight cores, so it
compares only within one row group.

.. list-table::
   :header-rows: 1

   * - deck, corner
     - step, xtrtol
     - fp (kHz)
     - fz (kHz)
     - Qp
     - Hp (dB)
     - notch (dB)
     - CPU (s)
   * - filter, tt
     - reference
     - 99.9487
     - 251.170
     - 29.8278
     - 27.9795
     - 80.57
     - 447
   * - filter, tt
     - 10 ns, 1
     - 99.9485
     - 251.179
     - 29.8283
     - 27.9800
     - 80.62
     - 330
   * - filter, tt
     - 50 ns, 1
     - 99.949
     - 251.178
     - 29.8283
     - 27.980
     - 80.63
     - 308
   * - filter, tt
     - 10 ns, 3
     - 99.949
     - 251.205
     - 29.8312
     - 27.980
     - 80.67
     - 266
   * - filter, tt
     - 50 ns, 3
     - 99.949
     - 251.208
     - 29.8317
     - 27.980
     - 80.63
     - 243
   * - filter, tt
     - 50 ns, 5
     - 99.9490
     - 251.318
     - 29.8355
     - 27.9841
     - 80.74
     - other batch
   * - filter, tt
     - 50 ns, 7
     - stopped
     -
     -
     -
     -
     - "timestep too small" at 128.8 us
   * - filter, slow_cold
     - reference
     - 100.0211
     - 251.331
     - 29.8338
     - 27.9826
     - 80.53
     - other batch
   * - filter, slow_cold
     - 10 ns, 1
     - 100.0209
     - 251.340
     - 29.8299
     - 27.9815
     - 80.55
     - 319
   * - filter, slow_cold
     - 50 ns, 3
     - 100.020
     - 251.408
     - 29.831
     - 27.98
     - 80.44
     - 215
   * - filter, slow_cold
     - 50 ns, 5
     - 100.0207
     - 251.463
     - 29.8184
     - 27.9798
     - 80.40
     - other batch
   * - filter, fast_hot
     - reference
     - 99.8436
     - 250.906
     - 29.7874
     - 27.9647
     - 80.12
     - other batch
   * - filter, fast_hot
     - 10 ns, 1
     - 99.8434
     - 250.909
     - 29.7900
     - 27.9655
     - 80.15
     - 335
   * - filter, fast_hot
     - 50 ns, 3
     - 99.843
     - 250.931
     - 29.794
     - 27.97
     - 80.29
     - 251
   * - filter, fast_hot
     - 50 ns, 5
     - 99.8430
     - 250.982
     - 29.7892
     - 27.9669
     - 80.61
     - other batch
   * - filter_half, slow_cold
     - reference
     - 100.0208
     - 249.747
     - 29.8348
     - 27.9627
     - 85.40
     - 371
   * - filter_half, slow_cold
     - 10 ns, 1
     - 100.0204
     - 249.792
     - 29.8349
     - 27.9636
     - 86.15
     - 288
   * - filter_half, slow_cold
     - 10 ns, 3
     - 100.0192
     - 249.804
     - 29.8536
     - 27.9686
     - 86.52
     - 224
   * - filter_half, slow_cold
     - 50 ns, 3
     - 100.0185
     - 249.801
     - 29.8562
     - 27.9693
     - 86.45
     - 220

The ``release`` deck at tt ran to its end at 50 ns and xtrtol 3 (189 s)
with the largest differential output after the release 0.67972 V and
0.52962 V once settled, against 0.67970 V and 0.52965 V at 10 ns and
trtol 1. The two stops of the first two attempts (``filter_half`` at
slow_cold with xtrtol 3, ``release`` at tt with 50 ns) did not come back
on the present netlist in these runs. xtrtol 7 stopped the filter deck at
tt, and xtrtol 5 moved notch by 0.5 dB and fz by up to 0.05 %, so 3 was
the setting tried, with the 50 ns largest step: against the reference, fp
moved by at most 0.002 %, fz by at most 0.03 %, Qp by at most 0.02 % in
the ``filter`` deck and 0.07 % in ``filter_half`` (slow_cold), Hp by at
most 0.007 dB and notch by 0.2 dB (1.05 dB in ``filter_half``, whose
trtol 1 run is itself 0.75 dB off the reference at a depth of 85 dB), and
the CPU time of a deck fell by 24 % to 33 %.

With ``set xtrtol=3`` among the configuration's init lines and 50 ns in
the ``filter``, ``filter_half``, ``tone``, ``startup`` and ``release``
decks, a clean-clone ``.ci/run`` took 1279 s of wall time and 7704 s of
CPU time, and three runs that the study had not made stopped with
"timestep too small": ``tone`` at tt at 164.8 us, the ``filter`` deck's
fifth mismatch sample at tt at 45.6 us and the ``release`` deck's sixth
mismatch sample at tt at 36.0 us. So the study's corners did not stand for
the mismatch samples and the longer decks: the step control at the clock
edges is marginal at these settings, and a stop depends on where the
steps happen to fall. The lever is dropped as applied: the configuration
has no init line, every whole-filter deck is back at a 10 ns largest step,
and ngspice's trtol of 1 stands. The cost of the whole filter at these
settings is recorded in the README.

The timing script stopped on a freed path
-----------------------------------------

With ``ready`` on a second falling-edge flip-flop, the flow's timing script
reports the worst half-period path into or out of both. It first kept the
path objects of two searches and compared their slacks, and openroad
stopped with signal 11, because a path from ``find_timing_paths`` is freed
by the next search. The script now keeps only the slack and the two ends.

``ready`` unknown before the first edge in the RTL
--------------------------------------------------

With ``ready`` on a falling-edge flip-flop, the trace of the RTL showed
``ready`` unknown at the first falling edge, while the gate netlist showed
0, and the trace comparison counted it as a failure. The testbench started
with ``en`` already low, so the RTL's asynchronous clear never saw an edge
before the first falling edge of clk. The testbench now drives ``en`` from
unknown to low at 1 ns, as a supply would, and the three traces agree.

Drawing integrator 1
--------------------

``make core`` on a fresh tree stopped at the extraction check of
``integ1``, because the check ran before the merged netlist that the
configuration's ``extracted`` key names had been written. ``make core``
now builds the merged netlists first. The planted layout fault named
integrator 2's top-plate nets in its context and no longer applied once
one script drew both cells; it was made again against the shared code and
now fails LVS in both cells.

The datasheet stopped on two rows with the same text
----------------------------------------------------

In the clean-clone ``.ci/run`` at commit 28e8aa6 every configuration
passed, but ``make datasheet`` stopped with "two rows of the configuration
read 'the same over the fixed-seed mismatch samples'": the generator
matches the run's table to the configuration by each row's text, and the
new ``no_restart_release_mc`` row had copied the text of
``no_restart_filter_mc``. The release row now names its deck. The run
took 1789 s of wall time with the configurations one after another; they
now run side by side, which leaves the figures as they are. The next
clean-clone run, at commit f7fcb1b, took 1633 s of wall time and 10,756 s
of CPU time, with every figure of ``doc/corners.rst`` equal.

KLU in the whole-filter decks
-----------------------------

The clean-clone ``.ci/run`` of commit 89c4ae9 took 1815 s of wall time and
11,277 s of CPU time, against 1633 s and 10,756 s for f7fcb1b with the
same decks: ``tone`` took 987 s to 1047 s a corner against 868 s to 931 s,
so the machine's speed alone moves the wall time by about 10 %, and 30
minutes had no margin. Two levers that leave the figures as they are were
taken. The project's own rows were moved ahead of the block rows in
``signoff/notch.toml``, so that the long ``filter_half`` and ``release``
runs start before the short block benches; replayed on the run times of
89c4ae9 in the order in which the runs start, that moves the end of the
rows from about 1677 s to 1589 s. And the whole-filter decks use KLU.

KLU was tried as an option of the whole configuration, in a full
``signoff run signoff/notch.toml`` on the tree of 89c4ae9 with ``klu``
added to the configuration's options, and every figure was compared with
that commit's CI run. As a global option it fails: ``noise`` stops with
"Noise simulation is not (yet) supported with 'option KLU'", ``stb2`` gives no
margin at two of its three corners, because its operating point lies
174 mV from the transient's, and the ``ota`` bench's operating point converges only by
the transient fallback, with its gain moved by 0.25 dB at slow_cold. In
the whole-filter decks, at every corner and mismatch sample, the largest
differences were:

===============  ===================================================
deck             largest difference against Sparse 1.3
===============  ===================================================
``filter``       fp 0.00004 kHz, fz 0.003 kHz, Qp 0.0005, Hp
                 0.0001 dB, notch 0.027 dB, supply 0.001 µA
``filter_half``  fp 0.00008 kHz, fz 0.0004 kHz, Qp 0.0011, Hp
                 0.0004 dB, notch 0.025 dB
``tone``         gain at fp 0.0002 dB, ripple rejection 0.0013 dB
``startup``      settling time 0, output common mode 2 µV
``release``      peaks 15 µV, restarts 0 at every run
===============  ===================================================

The release count, ``ready`` count and restarts were equal in every run.
The sum of the run times of the five decks fell from 10,388 s to 9,680 s
(−6.8 %; ``filter`` −7 %, ``filter_half`` −6 %, ``tone`` −6 %,
``startup`` −10 %, ``release`` −6 %), on a machine that also carried the
failing ``noise`` runs. So ``benches/harness.inc``, which every
whole-filter deck includes, selects KLU (also the filter deck that
``model_match`` runs, whose ``model_qp`` moved from 0.7666 % to 0.7678 % at
slow_cold in the CI run below), and the block benches keep Sparse 1.3. The ``overload``, crossing and transistor-cell decks include
the same harness and were not run again with it. The clean-clone ``.ci/run`` of
commit 2c9d416, with both levers, took 1556 s of wall time and 9,988 s of
CPU time, with ``signoff/notch.toml`` 1339 s for its rows against 1437 s
and 1640 s in the two runs before, and every figure of
``doc/corners.rst`` within one unit of its last digit.

The unknown-output flags never rose
-----------------------------------

Each whole-filter deck sums the flags ``urun``, ``urst``, ``urst_n`` and
``uready`` of ``benches/ctrl_gates.inc`` and stops with an error above
0.5 V. A deck of the gate-level subcircuit alone (``make ctrl-ports``), in
which ``en`` rises before the first clock edge so that the outputs go
unknown, showed the outputs at vdd/2 for 1.8 µs with every flag at 0 V.
The flags were dac_bridge outputs with ``out_low`` and ``out_high`` both at
0 V and ``out_undef`` at 1 V, and dac_bridge moves towards every level at
the slope of ``out_high`` − ``out_low``, so a flag never left 0 V once the
transient had started. ``out_high`` is now 1 mV, a flag reaches 1 V within
100 ns of an unknown output, and the same deck reads 1 V on ``uready`` and
``ubank``. Until this fix, no whole-filter deck could have reported an
unknown output in its transient.

Drawing the capacitor banks
---------------------------

The first drawing with the banks stopped in ``scripts/core.tcl`` with
"stubs of g3an and vdd meet". The bank switches make the lower device row
longer than the upper one, so the rail risers at the right end of the
upper row crossed the channel where stubs of the lower row rise. The
upper rails now run on to the first place that is clear of every stub.

The first match of ``integ1`` then found 20 capacitors in the layout
against 18 in the schematic, and bottom plates on nets of their own. The
fractional cells of C1 and its increments are 31 µm to 43 µm wide in the
shape of equal perimeter-to-area ratio, and the kit's Magic generator
clips a MIM at 30 µm unless its ``wmax`` is raised, which left the
clipped cells short of their tabs. The kit's rule deck and its KLayout
PCell have no such limit, so the script passes a wider cell's own width
as ``wmax``.

A hold-phase operating point of ``stb1`` lost at slow_cold
----------------------------------------------------------

The first ``signoff run signoff/integ1.toml`` on the banked cell voided
``pm_drawn_int1_ph2`` at slow_cold with "the operating point in phase 2
is 76.1141 mV from the transient". The fourth of the six hold corrections
of that phase failed gmin and source stepping and fell back to a
transient operating point, and the next corrections started from it and
left gp and gn 76 mV off. The margin itself read 79.9° in that run. The
bench now sets ``rshunt=1e12``, a 1 TΩ path from every node to ground,
which is about 5000 times the leakage paths that hold the floating nodes,
and the hold sources correct its drop. Every correction then converged
(op error 0.32 mV) and the margins read 72.62°, 79.20° and 69.09° at tt,
slow_cold and fast_hot, the same as before at tt and fast_hot to 0.001°.

The stock flow under a parallel make
------------------------------------

``make -j 2 all`` stopped in ``benches/flow.tcl`` with "No rule to make
target .../2_1_floorplan.sdc", while ``make all`` on one job passed. The
flow's own make inherited the jobserver through ``MAKEFLAGS`` and ran the
stock flow in parallel. The bench now removes ``MAKEFLAGS`` and ``MFLAGS``
before it starts the flow, and ``make -j 2 flow`` then wrote a routed
netlist identical to the one of the serial run.

Qp fell to 29.01 on the first banked layout
-------------------------------------------

The ``filter`` deck at tt on the first extracted banked cells read fp
99.435 kHz, Qp 29.012 and fz 248.90 kHz, against 99.866 kHz, 30.095 and
248.64 kHz on the banked schematics, so ``qp_2pct`` was missed. The model
with the extracted summing-node capacitances read Qp 30.10, so the loss
was not on the summing nodes. The bank switches lengthen the lower device
row, and every channel track spans its stubs, so the wiring couplings
between neighbouring tracks grew two to three times. In ``integ2`` the CMFB
tracks couple 48 fF between ``yn`` and ``otap`` and between ``xn`` and
``yp``, CF2's bottom plate ``cf2p`` coupled 58 fF to CF3's ``cf3n``, and
in the trunks beside the array ``cf3n`` ran next to ``o2ap``, an output
plate of C2 (31 fF). CF3's bottom plates float in p1, so what couples into
them in p1 reaches the summing nodes through CF3.

Each group was taken out of copies of the extracted netlist and the deck
rerun at tt: without the CMFB and OTA couplings of ``integ2`` Qp read
29.42, without the couplings of its signal path 29.47, without every
signal coupling of ``integ2`` 30.00, and without every one of ``integ1``
29.12. The couplings of the C2 output plates alone and of the clock lines
moved Qp by less than 0.01.

The channel of both integrators now has a ground track between CF3's and
CF2's bottom plates, between CF2 and the bank output plates, between every
CMFB track and between the OTA outputs, and CF3's bottom plates are the
outer pair of the trunks, two steps from every other trunk. The same deck
then read fp 99.813 kHz, Qp 30.215 and fz 249.98 kHz, with DRC and LVS
clean on both cells.

Qp on the drawn banks
---------------------

With the capacitor banks drawn, the filter deck on both extracted
integrators reads Qp 29.012 and fp 99.435 kHz at tt (``model_match`` at
4560d3f), against 30.095 and 99.866 kHz with every block from its
schematic. The model then still read 30.096, because it took only the
couplings of the summing nodes and lost those of the plates that float.
The largest is the coupling between the far plates of CB2 and CF3 (1.77 fF
and 1.37 fF between the plates of each half in ``integ2_merged.spice``).
The far plate of CF3 floats in p1 while that of CB2 leaves vout, so a
charge proportional to vout reaches the summing node of integrator 2 each
period and adds to the damping of CB2. To confirm it on transistors, the
same filter deck was run again at tt with those four capacitors deleted
from the extracted ``integ2``: Qp rose from 29.012 to 29.444 (+1.49 %) and
fp moved from 99.435 kHz to 99.428 kHz. The model now solves the floating
plates with their couplings (``doc/model.rst``), and without that one
coupling its Qp rises by 1.76 % (29.432 to 29.951 at tt, ``make model`` at
765bb06). In the cells drawn since, with CF3's bottom plates as the outer
pair of the trunks beside CB2's (previous note), the same couplings read
1.46 fF and 2.16 fF within a half and 3.60 fF and 0.06 fF across the
halves, so their damping terms nearly cancel. That balance comes from the
order of the trunks, not from a shield, and a change of that order must be
checked on this coupling.

HD3 of the transmission gates
-----------------------------

The ``hd3`` deck on the extracted integrators reads HD3 -74.1 dBc at
0.8 Vpp, about 18 dB above the model's -92.7 dBc with the same OTA curve
(``doc/hd3.rst``). Two copies of that deck were run by hand at tt with
every block from its schematic, the deck's first window (500 samples
starting 150 us after the envelope), and ideal switches (ngspice ``sw``, 500 ohm on, 1 Tohm off)
in place of the kit's transistors:

============================================  =========  =========
switches                                      HD3        HD5
============================================  =========  =========
every switch on transistors (``make hd3``)    -74.1 dBc  -60.1 dBc
``tg_out`` ideal, ``sw_vg`` on transistors    -92.7 dBc  -80.8 dBc
``tg_out`` and ``sw_vg`` ideal                -92.4 dBc  -79.8 dBc
============================================  =========  =========

The distortion above the model comes from the transmission gates
(``tg_out``) that switch the signal plates: the input onto CF1 and CF3,
v1 onto CF2, the outputs onto CB1 and CB2, and the bank increments. The
summing-node switches (``sw_vg``) add nothing that the model lacks. The
MIM capacitors cannot contribute, because the kit's ``cap_cmim`` model is a
linear capacitor with temperature coefficients only. These runs do not
separate the gates' signal-dependent channel charge from their junction
capacitance. HD5 falls on fp, where the filter has its peak gain, so it is
the highest harmonic in every run. On transistors HD3 still meets the
-60 dBc that the model's row asks for, by 14 dB at tt.

Two characters for every µ of the datasheet
-------------------------------------------

The datasheets written by ``make datasheet`` inside ``.ci/run`` showed
"Â°C", "ÂµA" and "â€“" where the generator's text has °C, µA and a dash.
CI runs with an empty environment, where tclsh takes ISO 8859-1 as the
system encoding and so reads the UTF-8 bytes of ``scripts/datasheet.tcl``
as two characters each, which the UTF-8 output then keeps. The datasheet
recipes now run tclsh with ``LC_ALL=C.UTF-8``.

The top level joined the logic in reversed bit order
----------------------------------------------------

``spice/notch.spice`` joins ``notch_ctrl`` by position, and its instance
line listed ``fsel0 fsel1`` and the bank lines from ``bank0`` up. The
synthesised subcircuit (``scripts/v2spice.tcl``) lists each vector most
significant bit first: ``fsel_1 fsel_0`` and ``bank_2 bank_1 bank_0``. So
pin ``fsel0`` drove ``fsel[1]``, and the integrators' ``bank0`` line came
from ``bank[2]``. At code 1 the logic took code 2, and its thermometer
reached the integrators as bank0 low and bank1 and bank2 high, which is no
code.

No bench saw it. The gate-level ``notch_ctrl`` of
``benches/ctrl_gates.inc`` had the top level's port order and mapped each
port to its Verilog bit by name, so the whole-filter decks joined a
subcircuit that the top level fitted, not the synthesised one. The
transistor wrappers of ``ctrl_cells`` and ``ctrl_transistors`` put the bits
back in order in the same way, and ``make ctrl-ports`` checked the
gate-level wrapper alone.

The gate-level subcircuit now takes the synthesised ports, name for name
and in their order, and ``tests/ctrl_ports.test`` compares the two lists.
The ``ctrl_top`` bench writes its deck from the top level as it stands:
the ``notch_ctrl`` instance, the kit cells and the resistors and
capacitors on the way to the integrators' bank pins. It joins them to the
synthesised netlist on the kit's transistor cells and reads each
integrator's bank pins at every code (row ``top_bank_lines``). On the
tree before the mend, ``signoff sim signoff/notch.toml ctrl_top`` read
bank0 to bank2 as 0 1 1 at code 1 and 0 0 1 at code 2 (12 lines off at
each) at tt and fast_hot. The ``filter`` deck at tt, through the shipped
line, gave fp 71.197 kHz, fz 225.35 kHz and Qp 30.087.

The fix is in the instance line, which now lists ``fsel1 fsel0`` and
the bank lines from ``bank2`` down, in the synthesised order. After it,
``ctrl_top`` reads every bank pin at its level at each code, at tt and
fast_hot, and the ``filter`` deck at tt gives fp 99.813 kHz, fz
249.98 kHz, Qp 30.215 and 84.3 dB at 250 kHz, as the earlier record of
the same circuit through the name-mapped wrapper did. The planted
``tests/faults/ctrl_bit_order.patch`` puts the old line back; in
``signoff run signoff/notch.toml --only faults`` it failed
``top_bank_lines`` with 24 lines off at tt.

The first ``ctrl_top`` deck, with eight periods a code at 20 MHz, ran to the
end at tt with the configuration's gear integration at reltol 1e-4. With
six periods a code it stopped with "timestep too small" on a logic node
at 1.1 us. The deck now sets ngspice's own trapezoidal integration and
tolerances (reltol 1e-3), with which the logic alone had run before, and
ran to the end at tt and fast_hot, before and after the mend. At tt a run
takes 330 s of one thread for 1.625 us (32.5 periods of 50 ns, 10.2 s a
period) at a 0.2 ns largest step. At slow_cold the run had not ended after
the bench's 20 minutes, so the row stands at tt alone: it checks wiring,
which no corner changes.
