Crossings and overload
======================

The three corners that CI runs (tt, slow_cold and fast_hot) move process,
supply, temperature and the passives together. The specification's ranges
also allow them to part, so the filter is run once more, outside CI, at five
crossings of those ranges, and once through an overload of its input.
Every figure below comes from the schematic, with the wire-load estimates of
the integrators, on the netlists of commit 5ac2d6c. No layout was extracted.

Crossing corners
----------------

The crossings are corners of their own configuration,
``crossings/crossings.toml``. It includes the locked limits, lists the same
cells and benches as ``signoff/notch.toml``, repeats its project rows, and
adds the corners and decks below. Keep it out of ``signoff/``, because CI
runs every configuration there. When ``signoff/notch.toml`` changes its cells
or project rows, the same change must be made here.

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
   * - ``filter_tight``
     - ``benches/filter_tight.sp``
     - reltol 1e-4 in place of the harness's 1e-3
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
makes the target fail. ``filter_duty45`` and ``filter_tight`` have no rows of
their own, so their figures were compared by hand with the limits of the
``filter`` rows.

Results
-------

The runs were made with other simulations on the machine (load average 8 to
13 on 8 cores), which inflates the CPU times by an unknown amount. A
whole-filter record is 186.75 clock periods.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
     - locked rows
     - project rows
     - CPU s a period
     - run
   * - ``ota``
     - slow_hot_low
     - gain 55.36 dB, tail margin 258 mV
     - met
     -
     -
     - A
   * - ``ota``
     - fast_hot_low
     - 54.99 dB, 346 mV
     - met
     -
     -
     - A
   * - ``ota``
     - fast_cold
     - 58.99 dB, 409 mV
     - met
     -
     -
     - A
   * - ``ota``
     - slow_bcs
     - 53.48 dB, 257 mV
     - met
     -
     -
     - A
   * - ``ota``
     - fast_wcs
     - 55.75 dB, 345 mV
     - met
     -
     -
     - A
   * - ``stb1``
     - slow_hot_low
     - margins 85.3°, 71.6° (phases 1, 2), CM 88.0°, 73.2°, op error 0.05 mV
     - met
     -
     -
     - A
   * - ``stb1``
     - fast_hot_low
     - 82.6°, 64.2°, CM 88.2°, 75.1°, 0.80 mV
     - met
     -
     -
     - A
   * - ``stb1``
     - fast_cold
     - 82.8°, 65.3°, CM 87.2°, 73.2°, 0.19 mV
     - met
     -
     -
     - A
   * - ``stb1``
     - slow_bcs
     - 84.0°, 68.1°, CM 89.2°, 75.5°, 0.24 mV
     - met
     -
     -
     - A
   * - ``stb1``
     - fast_wcs
     - 83.9°, 67.7°, CM 87.3°, 73.6°, 0.77 mV
     - met
     -
     -
     - A
   * - ``stb2``
     - slow_hot_low
     - 83.2°, 82.6°, CM 86.0°, 82.1°, 0.85 mV
     - met
     -
     -
     - A
   * - ``stb2``
     - fast_hot_low
     - 78.7°, 79.2°, CM 85.9°, 84.1°, 0.70 mV
     - met
     -
     -
     - A
   * - ``stb2``
     - fast_cold
     - 79.3°, 79.5°, CM 85.0°, 82.9°, 0.66 mV
     - met
     -
     -
     - A
   * - ``stb2``
     - slow_bcs
     - 81.5°, 80.9°, CM 87.2°, 83.7°, 0.08 mV
     - met
     -
     -
     - A
   * - ``stb2``
     - fast_wcs
     - 80.4°, 80.8°, CM 85.0°, 83.3°, 0.64 mV
     - met
     -
     -
     - A
   * - ``tg``
     - slow_hot_low
     - worst gate 0.884 kΩ, worst summing-node switch 0.721 kΩ
     -
     - met
     -
     - A
   * - ``tg``
     - fast_hot_low
     - 0.289 kΩ, 0.452 kΩ
     -
     - met
     -
     - A
   * - ``tg``
     - fast_cold
     - 0.270 kΩ, 0.300 kΩ
     -
     - met
     -
     - A
   * - ``tg``
     - slow_bcs
     - 0.884 kΩ, 0.721 kΩ
     -
     - met
     -
     - A
   * - ``tg``
     - fast_wcs
     - 0.289 kΩ, 0.452 kΩ
     -
     - met
     -
     - A
   * - ``clkgen``
     - slow_hot_low
     - non-overlap 5.92 ns, early lead 2.13 ns, edge 1.28 ns
     -
     - met
     -
     - A
   * - ``clkgen``
     - fast_hot_low
     - 3.94 ns, 1.34 ns, 0.91 ns
     -
     - met
     -
     - A
   * - ``clkgen``
     - fast_cold
     - 3.97 ns, 1.27 ns, 0.73 ns
     -
     - met
     -
     - A
   * - ``clkgen``
     - slow_bcs
     - 4.11 ns, 1.58 ns, 1.20 ns
     -
     - met
     -
     - A
   * - ``clkgen``
     - fast_wcs
     - 5.69 ns, 1.83 ns, 1.01 ns
     -
     - met
     -
     - A
   * - ``ota_duty45``
     - slow_hot_low
     - residual at the end of p2 −0.14 µV (int2i), −0.12 µV (int1b), time
       constant 17.7 ns, 18.5 ns
     -
     -
     -
     - B
   * - ``ota_loop``
     - slow_hot_low
     - time constant 14.6 ns to 21.1 ns, margins 80.4° to 83.7°, CM 80.4° to
       84.3°
     -
     -
     -
     - B
   * - ``filter_duty45``
     - slow_hot_low
     - fp 99.754 kHz, Qp 30.341, fz 248.81 kHz, notch 81.1 dB, 379.8 µA,
       release after 16 periods
     - met (by hand)
     - met (by hand)
     - 0.557
     - C
   * - ``filter``
     - fast_hot_low
     - 99.642 kHz, 30.510, 248.41 kHz, 77.8 dB, 411.3 µA, 16
     - met
     - met
     - 0.546
     - C
   * - ``filter``
     - fast_cold
     - stopped at 60.8 µs with "timestep too small"
     - not measured, failed
     - not measured, failed
     - 0.69 up to the stop
     - C
   * - ``filter``
     - slow_bcs
     - 99.595 kHz, 30.220, 248.35 kHz, 78.6 dB, 383.1 µA, 16
     - met
     - met
     - 0.484
     - C
   * - ``filter``
     - fast_wcs
     - 99.710 kHz, 30.834, 248.72 kHz, 79.7 dB, 408.1 µA, 16
     - met, Qp 2 % stretch unmet
     - met
     - 0.595
     - C
   * - ``filter_tight``
     - fast_cold
     - 99.954 kHz, 30.015, 248.23 kHz, 75.2 dB, 417.8 µA, 16
     - met (by hand)
     - met (by hand)
     - 1.352
     - C
   * - ``filter_tight``
     - fast_hot_low
     - 99.652 kHz, 30.317, 247.97 kHz, 75.1 dB, 410.7 µA, 16
     - met (by hand)
     - met (by hand)
     - 1.311
     - C
   * - ``overload``
     - tt
     - 0.1 Vpp: no recovery, the output holds a 1.15 V peak oscillation
     - no row
     - no row
     - 1.61 (wall time)
     - D
   * - ``overload``
     - tt
     - 30 mVpp: recovery 301 µs, peak 0.244 V
     - no row
     - no row
     - 1.358
     - E
   * - ``overload``
     - tt
     - 50 mVpp: recovery 351 µs, peak 0.408 V
     - no row
     - no row
     - 1.560
     - F
   * - ``overload``
     - tt
     - 70 mVpp: recovery 391 µs, peak 0.589 V
     - no row
     - no row
     - 1.563
     - G

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - A
     - ``make crossings-blocks`` (its first ``signoff sim``)
   * - B
     - ``make crossings-blocks`` (its second ``signoff sim``)
   * - C
     - ``make crossings-filter``
   * - D
     - ``make overload``
   * - E
     - ``signoff sim crossings/crossings.toml --samples 0 overload --corner tt
       --at amplitude=0.03 --out build/crossings/overload_30mv``
   * - F, G
     - the same with ``--at amplitude=0.05`` and ``0.07``, each with its own
       ``--out`` folder

Every locked and project row that a block bench bears on was met at every
crossing. The margin of integrator 1 in phase 2 lies under the plan's 65° at
fast_hot_low (64.2°), as at fast_hot, and just above it at fast_cold (65.3°).
The OTA gain at slow_bcs (53.48 dB) just clears the plan's 53 dB. The passives do
not enter the switch sweep, so ``tg`` reads the same with either set.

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

The stop at fast_cold
---------------------

The configured ``filter`` deck stops at fast_cold 60.8 µs into the run, at a
rising clk edge, with "timestep too small" and no node named. The record up
to the stop is a normal impulse response (0.6 V peak, clean phase steps).
With reltol 1e-4 (``filter_tight``) the same netlist runs to the end, so the
stop is the simulator's, not the circuit's, and the figures at fast_cold come
from ``filter_tight``. The tolerance itself moves the figures: at fast_hot_low,
where both decks run, Qp reads 30.510 at reltol 1e-3 and 30.317 at 1e-4, and
the notch 77.8 dB and 75.1 dB. That is 0.6 % of Qp, three times the fit's share
of the Qp budget, so a Qp figure of the configured decks carries that much
simulator error.

Overload
--------

``overload`` starts a 0.1 Vpp differential burst at 100 kHz 60 periods after
``en`` rises, removes it after exactly ten cycles (100 µs), and records 600 µs
more, which is more than six decay times of Qp/(π fp) = 95 µs. The output is
sampled on the falling edges of clk. The undisturbed output is the
zero-input output, taken as the median of the 25 samples before the burst,
which must lie within 2.5 mV of it. The recovery time runs from the end of
the burst to the first sample from which every later one lies within 10 mV
of that level, and at least 50 such samples must end the record. The deck
runs at reltol 1e-4, because at 1e-3 it stopped with "timestep too small"
51 µs after the burst, while the outputs were clipped.

At tt the filter does not recover from 0.1 Vpp. The sampled output reaches
1.15 V peak differential within 50 µs of the start of the burst and keeps
oscillating near fp
at exactly that amplitude to the end of the record, 600 µs after the input was
removed. A decay with Qp = 30 would have fallen below 10 mV within about
450 µs. The post script fails with "the output has not recovered to within
10 mV by 750.801 us". Once it clips, the filter holds a limit cycle. Only a
reset of the integrators can be expected to end it, and no run lowered
``en`` during the oscillation.

With 30 mVpp, the largest input at fp that the specification allows, the
same deck (run E) recovers 301 µs after the burst. The sampled output peaks
at 0.244 V and decays as one exponential, and a decay time of 95 µs from that
peak to 10 mV gives 303 µs. The post script reads the burst from the input as
29.9 mVpp, and the zero-input output is 0.0 mV.

Bursts of 50 mVpp and 70 mVpp (runs F and G) recover in 351 µs and 391 µs
from sampled peaks of 0.408 V and 0.589 V, again as the decay time predicts
(352 µs and 387 µs). The limit cycle therefore sets in between a sampled peak
of 0.59 V and the 0.81 V that 0.1 Vpp would give without clipping. The
specification's input range at fp stays below that threshold by a factor of at
least 2.3 in amplitude, but an input above it leaves the filter oscillating, so it
needs a way out of saturation before the overload requirement can be met.

Not run
-------

The tone, filter_half and startup decks were not run at the crossings, and
no crossing was run on extracted netlists or with mismatch samples. The
overload was run at tt only. The 0.1 Vpp run predates the CPU timing in
``make overload``, so its cost is a wall time.
