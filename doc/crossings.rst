Crossings and overload
======================

The three corners that CI runs (tt, slow_cold and fast_hot) move process,
supply, temperature and the passives together. The specification's ranges
also allow them to part, so the filter is run once more, outside CI, at five
crossings of those ranges, and once through an overload of its input.
Every figure below comes from the cells of ``signoff/notch.toml``:
integrator 2 from its extracted layout (capacitance only, parallel fingers
merged) in every bench that holds it, the other blocks from their
schematics.

Crossing corners
----------------

The crossings are corners of their own configuration,
``crossings/crossings.toml``. It includes ``signoff/notch.toml``, so it has
the same cells, benches, locked limits and project rows, and it adds the
corners and decks below. Keep it out of ``signoff/``, because CI runs every
configuration there.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temperature
     - res, cap, hbt
     - what it stresses
   * - ``slow_hot_low``
     - ss
     - 1.14 V
     - 85 °C
     - wcs
     - the least gm against the largest capacitors, in the 340 ns phase of a
       45 % clock
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - 85 °C
     - bcs
     - fast devices at the low supply
   * - ``fast_cold``
     - ff
     - 1.26 V
     - −40 °C
     - bcs
     - the fastest devices and clock edges
   * - ``slow_bcs``
     - ss
     - 1.14 V
     - 85 °C
     - bcs
     - slow devices against fast passives
   * - ``fast_wcs``
     - ff
     - 1.14 V
     - 85 °C
     - wcs
     - fast devices against slow passives

The passive crossings sit at 1.14 V and 85 °C because the cascode levels
``bnc`` and ``bpc`` are set by drops across the bias block's rppd resistors,
which move with the passives, while the devices need their largest saturation
voltages hot and the low supply leaves the least room. The two fast corners
keep the bcs passives of fast_hot, so that only the supply or the temperature
differs from it.

Decks of the crossings
----------------------

Where a crossing needs something that a configured deck fixes, a deck of its
own is used. The configured decks are not changed.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - differs from the configured deck
   * - ``filter_duty45``
     - ``benches/filter_duty45.sp``
     - clk high for 45 % of the period
   * - ``ota_duty45``
     - ``benches/ota_duty45.sp``
     - two OTAs, each with its CMFB and bias, loaded as integrator 2
       integrating (beta 0.55, 7 pF) and as integrator 1 in its slowest phase
       (beta 0.33, 4 pF), with a 340 ns p2 and a 0.24 V output step at the
       start of p2
   * - ``overload``
     - ``benches/overload.sp``
     - 0.1 Vpp differential at 100 kHz for 100 us, then no input

``ota_loop`` (``benches/ota_loop.sp``) is not a configured bench, and runs here
unchanged.

Running them
------------

.. list-table::
   :header-rows: 1

   * - command
     - runs
   * - ``make crossings-blocks``
     - ``ota``, ``stb1``, ``stb2``, ``tg`` and ``clkgen`` at the five
       crossings, then ``ota_duty45`` and ``ota_loop`` at slow_hot_low
   * - ``make crossings-filter``
     - the whole filter, one run at a time, each with its CPU time
   * - ``make crossings``
     - both of the above
   * - ``make overload``
     - the overload at tt

Each run lands in ``build/crossings/``. ``signoff sim`` prints every figure and
judges the locked rows and the project rows of the configuration at the
corners of the run. A run that stops, or whose post script refuses its record,
makes the target fail. ``filter_duty45`` has no rows of its own, so its
figures were read against the limits of the ``filter`` rows: every one is met.

Results
-------

The block benches were run two at a time, the five whole-filter runs side by
side, with other simulations on the machine, so the CPU time of a period
(of 186.75 in a whole-filter record) is that of a loaded machine. Every
locked row and project row that these benches bear on was met at every
crossing.

Block benches (``make crossings-blocks``, its first ``signoff sim``):

============  ========  ==============  ================  ================  ===========  ==============
crossing      OTA gain  int1 margins    int1 CM margins   int2 margins      tg, sw_vg    non-overlap,
              (dB)      ph1, ph2 (°)    ph1, ph2 (°)      ph1, ph2 (°)      worst (kΩ)   lead (ns)
============  ========  ==============  ================  ================  ===========  ==============
slow_hot_low  55.36     85.3, 71.6      88.0, 73.2        83.7, 83.2        0.88, 0.72   5.93, 2.13
fast_hot_low  54.99     82.6, 64.2      88.2, 75.1        80.2, 80.1        0.29, 0.45   3.94, 1.32
fast_cold     58.99     82.8, 65.3      87.2, 73.2        80.6, 80.3        0.27, 0.30   3.98, 1.26
slow_bcs      53.48     84.0, 68.1      89.2, 75.5        82.3, 81.8        0.88, 0.72   4.11, 1.58
fast_wcs      55.75     83.9, 67.7      87.3, 73.6        81.4, 81.5        0.29, 0.45   5.69, 1.81
============  ========  ==============  ================  ================  ===========  ==============

The common-mode margins of integrator 2 were 81.4° to 86.5°, the tail
margin of the OTA's input pair 257 mV or more, and the slowest phase edge
1.28 ns. The margin of integrator 1 in phase 2 lies under the plan's 65° at
fast_hot_low (64.2°), as at fast_hot, and just above it at fast_cold. The
OTA gain at slow_bcs (53.48 dB) just clears the plan's 53 dB. The passives
do not enter the switch sweep, so ``tg`` reads the same with either set.

Whole filter (``make crossings-filter``):

==============  ============  ========  ========  ======  =======  ==========  ========  =======  ========
bench           crossing      fp (kHz)  fz (kHz)  Qp      Hp (dB)  notch (dB)  idd (uA)  release  CPU s a
                                                                                                   period
==============  ============  ========  ========  ======  =======  ==========  ========  =======  ========
filter_duty45   slow_hot_low  99.901    251.03    30.281  28.124   82.1        380.3     16       1.29
filter          fast_hot_low  99.821    250.94    30.111  28.072   80.1        411.2     16       1.36
filter          fast_cold     100.119   251.46    29.815  27.985   78.6        418.3     16       1.51
filter          slow_bcs      99.755    250.93    30.005  28.046   82.1        383.6     16       1.35
filter          fast_wcs      99.870    250.86    30.572  28.205   81.2        408.3     16       1.39
==============  ============  ========  ========  ======  =======  ==========  ========  =======  ========

At fast_wcs Qp (30.572) lies just inside the 2 % stretch row, and the fit
residual there is 0.81 %, against 0.03 % to 0.08 % at the three corners.

An earlier pass of the same benches, on the schematic of the first cut
with its wire-load estimates and at reltol 1e-3, stopped the filter deck at
fast_cold 60.8 us into the run with "timestep too small". With reltol 1e-4
the same netlist ran to the end, and every deck now runs at that tolerance
(``doc/design_notes.rst``).

Settling at the slowest crossing
--------------------------------

Settling was sized for 12 closed-loop time constants in the 340 ns phase
that a 45 % clock leaves at ss, 1.14 V and 85 °C with wcs capacitors.
``ota_duty45`` applies a 0.24 V differential output step at the start of a
340 ns p2 and takes the residual 339 ns later. The settled level is read at
the same point one and two periods later, which removes the drift through the
bench's 100 MΩ DC paths (about 2 µV a period). The residual is −0.14 µV for
the load of integrator 2 and −0.12 µV for the slowest phase of integrator 1,
0.6 ppm and 0.5 ppm of the step, which is the resolution of the simulation.
Twelve time constants would leave 6 ppm. Between 60 ns and 120 ns after the
step the error falls with a time constant of 17.7 ns and 18.5 ns.
``ota_loop`` gives 21.1 ns for the slowest phase from its crossover, within
the 28 ns of the budget.

The residual cannot be read from the ``filter_duty45`` record. Its output
moves in both phases, so no settled level exists to compare the end of a
phase with. The same run gives fp and Qp within their rows at that crossing.

Overload
--------

``overload`` starts a 0.1 Vpp differential burst at 100 kHz 60 periods after
``en`` rises, removes it after exactly ten cycles (100 µs), and records 600 µs
more, which is more than six decay times of Qp/(π fp) = 95 µs. The output is
sampled on the falling edges of clk. The undisturbed output is the
zero-input output, taken as the median of the 25 samples before the burst,
which must lie within 2.5 mV of it. The recovery time runs from the end of
the burst to the first sample from which every later one lies within 10 mV
of that level, and at least 50 such samples must end the record.

With the overload detector and the restart of ``notch_ctrl``, the filter
recovers from 0.1 Vpp at tt 230.6 µs after the burst (``make overload``, on
the cells of ``signoff/notch.toml`` with integrator 2 extracted, 1406 s of
CPU). The sampled output reached 0.73 V, one restart cleared both
integrators, and 462 quiet periods end the record. The runs below were made
before the detector.

At tt the filter did not recover from 0.1 Vpp (``make overload``, on the
cells of ``signoff/notch.toml`` with integrator 2 extracted, 1481 s of CPU,
1.58 s a period). In the last 150 µs of the record, which ends 600 µs
after the input was removed, the differential output still swings
±1.23 V. A decay with Qp = 30 would have fallen below 10 mV within about
450 µs. The post script fails with "the output has not recovered to within
10 mV by 750.801 us". Once it clips, the filter holds a limit cycle. Only a
reset of the integrators can be expected to end it.

``make overload-clear`` repeats the run with ``en`` pulled low for 5 µs,
250 µs after the burst, while the limit cycle runs (``--at
tclear=4.0132e-4``, 1628 s of CPU). The output is within 10 mV of the
zero-input output 256.2 µs after the burst, that is from the reset on, and
stays there for the remaining 430 periods of the record. A low ``en``
therefore ends the limit cycle, and the sequencer releases the integrators
into a quiet filter. An earlier pass on the schematic of the first
cut gave the same result (the sampled output reached 1.15 V peak within
50 µs of the start of the burst and held it), and that pass also stopped with "timestep too
small" after the burst at reltol 1e-3.

The smaller bursts below come from that earlier pass (schematic with the
wire-load estimates of the integrators, reltol 1e-4 in the deck), each run
as ``signoff sim crossings/crossings.toml --samples 0 overload --corner tt
--at amplitude=A`` with a run folder of its own.

With 30 mVpp, the largest input at fp that the specification allows, the
same deck recovers 301 µs after the burst. The sampled output peaks
at 0.244 V and decays as one exponential, and a decay time of 95 µs from that
peak to 10 mV gives 303 µs. The post script reads the burst from the input as
29.9 mVpp, and the zero-input output is 0.0 mV.

Bursts of 50 mVpp and 70 mVpp recover in 351 µs and 391 µs
from sampled peaks of 0.408 V and 0.589 V, again as the decay time predicts
(352 µs and 387 µs). The limit cycle therefore sets in between a sampled peak
of 0.59 V and the 0.81 V that 0.1 Vpp would give without clipping. The
specification's input range at fp stays below that threshold by a factor of at
least 2.3 in amplitude, but an input above it leaves the filter oscillating, so it
needs a way out of saturation before the overload requirement can be met.

Not run
-------

The tone, filter_half and startup decks were not run at the crossings, and
no crossing was run with mismatch samples. The overload was run at tt only,
and the bursts of 30 mVpp to 70 mVpp were not repeated on the extracted
integrator 2.
