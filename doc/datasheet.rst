clkgen datasheet
================

clkgen is a hard macro in IHP SG13G2 that gives your buck controller its 10 MHz two-phase,
non-overlapping clock and the dead time between the phases. It runs from 1.08 to 1.32 V and from
-40 to 125 C without trim. A threshold monitor senses process, supply and temperature, and a scaling
stage turns the monitor voltage into the control voltage of a current-starved ring oscillator, so that
the drifts of the monitor and of the ring cancel. The same bias starves the delay cells that set the
dead time, so the dead time follows the period. When you lower en the macro finishes the phase in
progress, stops and powers down, and when you raise en it wakes to valid phases within 1.5 us.

Block diagram
-------------

::

    en ──► powerdown ──en_rx──────────────────────────► sequencer ──► ready
             │  sleep, sleep_b (every block), vdd_logic ▲  clk   │ run
             │  hold = sleep or not ready ────────┐     │        │
             │  bias_ok ◄── vgp (ring, sequencer) ▼     │        ▼
    monitor ──vmon──► scaler ──vctrl──► ring ──clk──► nonoverlap ──► phi1, phi2

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - 1 runs the macro, 0 stops it and powers it down. It is asynchronous and may be tied to vdd.
   * - phi1, phi2
     - output
     - Non-overlapping phases, each rated for a 200 fF load.
   * - ready
     - output
     - 1 while the phases run at the settled frequency. Driven by a kit buffer (sg13g2_buf_1).

Operation
---------

When en rises, the power-down block releases sleep and the bias chain starts. bias_ok rises once a
copy of the monitor current exceeds a sink, which releases the sequencer's reset and the ring's first
stage. The sequencer counts eight clock edges from the first one that samples en high, the two
edges of its synchroniser among them, then raises ready, and the phases start at the next clock
edge. phi1 is high while the clock is low and phi2 while it
is high, and each phase rises a dead time after the other has fallen.

When en falls, the sequencer waits for two successive low samples, so a low pulse of en shorter
than a period is ignored. It then lowers ready and run on a rising clock edge, where phi1 is already
falling and phi2 has not yet risen, so no phase is cut. ready falls within four periods of en. The
power-down block then raises sleep, which cuts the bias chain, stops the ring and removes the
sequencer's supply. Note that if en falls during the last two periods of the count, ready still
rises and the phases run for two periods before the stop, because the synchroniser has not yet seen
the fall.

A dip of en that an edge samples during the count restarts the count. If en is still low when the
count is abandoned, the macro powers down fully and the next rise of en starts from a fresh bias.
With en tied to vdd, bias_ok holds the sequencer in reset until the supply has passed the trip of
the brown-out copy (see below), and ready rises once. A brown-out below the trip resets ready at
once and can cut a phase, so the supply must stay in its range while the phases are used.

Electrical characteristics
--------------------------

The figures below come from the sign-off run ``signoff run signoff/clkgen.toml`` that ``.ci/run``
made on a clean clone of commit a938781 (2026-12-26, SIGNOFF OPEN). The ring and the non-overlap generator are
simulated from their extracted layouts and the monitor, scaler and power-down block from their
schematics. The corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss with wcs passives,
-40 and 125 C) and fast_cold and fast_hot (ff with bcs passives, -40 and 125 C). The frequency and
dead time are taken at 1.08 and 1.32 V at each corner, the other figures at the corner's own supply
(1.08 V for ss, 1.32 V for ff). Min and max are over all those points, and typ is the typical corner
at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 7 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Frequency of phi1
     - every corner, 1.08 and 1.32 V
     - 8.74
     - 9.84
     - 11.28
     - MHz
     - 8.5 to 11.5
   * - Frequency, mismatch
     - typ, 20 samples
     - 9.41
     -
     - 10.16
     - MHz
     - 8.5 to 11.5
   * - Dead time, phi1 falling to phi2 rising
     - every corner, 1.08 and 1.32 V
     - 3.13
     - 3.63
     - 4.52
     - ns
     - 2.5 to 6
   * - Dead time, phi2 falling to phi1 rising
     - every corner, 1.08 and 1.32 V
     - 3.33
     - 3.97
     - 4.80
     - ns
     - 2.5 to 6
   * - Dead times, mismatch
     - typ, 20 samples
     - 3.50
     -
     - 4.16
     - ns
     - 2.5 to 6
   * - Wake-up, en to ready with settled frequency
     - from a settled sleep, every corner
     - 0.80
     - 0.96
     - 1.21
     - us
     - 1.5
   * - Wake-up after a 10 or 20 ns dip of en late in the count
     - typ, slow_cold, fast_hot
     - 0.09
     -
     - 0.79
     - us
     - 1.5
   * - Wake-up when en rises again just after a stop
     - typ, slow_cold, fast_hot
     - 0.79
     - 0.96
     - 1.21
     - us
     - 1.5
   * - Periods from en falling to ready falling
     - typ, four offsets of en within a period
     - 3.24
     -
     - 3.99
     -
     - 4
   * - Frequency after a supply ramp, en tied to vdd
     - every corner
     - 8.74
     - 9.85
     - 11.39
     - MHz
     - 8.5 to 11.5
   * - Supply when ready rises, 20 us ramp, en tied to vdd
     - typ
     -
     - 0.741
     -
     - V
     - 1.0 or more (missed)
   * - Active supply current, 200 fF on each phase
     - typ
     -
     - 53.8
     -
     - uA
     - 120
   * - Power-down supply current
     - fast_hot
     -
     -
     - 870
     - nA
     - 1000

The model's agreement with the transistors, the sequencer's testbench and reset test, and the flow
of the sequencer are in the same run:

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Conditions
     - Value
   * - Model frequency against the transistors
     - every corner
     - 0.09 to 0.17% (limit 2%)
   * - Model frequency
     - typ
     - 9.829 MHz
   * - Model sleep and wake cycles with a fault
     - typ, 1,000 cycles
     - 0
   * - Sequencer testbench failures, unknown outputs after reset
     - RTL in Icarus
     - 0 and 0
   * - Sequencer setup and hold slack, 5% derate
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - 0.709 ns and 0.135 ns
   * - Sequencer routing violations
     - routed once
     - 0

Where the corrections come from
-------------------------------

The bias chain corrects three drifts, and the monitor carries most of each. The spans below are
ratios of the clock frequency, from ``make monitor-share`` on the drawn core (commit a938781), with
vctrl held at its typical value, with vmon held at its typical value, and with the chain tuning:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Span of the clock frequency
     - vctrl held
     - vmon held
     - Tuned
   * - Process, ff over ss, 1.08 V, -40 C
     - 1.67
     - 1.65
     - 1.22
   * - Heat, 125 over -40 C, ss, 1.08 V
     - 1.11
     - 1.20
     - 0.94
   * - Supply, 1.32 over 1.08 V, typ
     - 0.95
     - 1.31
     - 0.97

The monitor's sum of thresholds gives the process and heat corrections (the follower and the
common-source device of the scaler take little off either), and its supply signal cancels the one
that the scaler's tap adds. The ring's own node load, a PMOS gate that follows the devices' oxide,
takes a further part of the process spread, so the tuned clock spans 1.29 from its slowest to its
fastest point.

Curves
------

Frequency against temperature at each process corner, with the bias tuning and with vctrl held at its
typical value (``make temp-sweep`` on commit a938781, the extracted core at the corner's supply). The
tuning takes the spread over temperature and process from 7.54 to 12.15 MHz with vctrl held to 8.74
to 11.25 MHz.

.. image:: datasheet_frequency.png

Both dead times at each corner and supply, from the sign-off run of commit a938781:

.. image:: datasheet_dead_time.png

A wake-up at typ, from the wake record of the sign-off run of commit a938781 (en rises at 400 ns from a
settled sleep):

.. image:: datasheet_wake.png

Layout
------

The ring oscillator and the non-overlap generator are drawn (``make layout``), clean in DRC and
matched in LVS (``signoff run signoff/ring.toml`` and ``signoff run signoff/nonoverlap.toml``).

.. image:: ring.png

.. image:: nonoverlap.png

Using the model
---------------

``model/clkgen_model.sv`` models the macro at its pins (en in, phi1, phi2 and ready out) in
real-number SystemVerilog, with the sequencer's own RTL inside. Compile it with Icarus or any
SystemVerilog simulator together with ``rtl/sequencer.sv`` and give it the parameters of the corner
you want:

.. code-block:: sh

   iverilog -g2012 -o clkgen.vvp -Pyour_bench.PERIOD_NS=104.2 your_bench.sv \
       model/clkgen_model.sv rtl/sequencer.sv

The model bench (``scripts/model_bench.py``, bench ``model`` of ``signoff/clkgen.toml``) writes the
parameters of each corner to ``build/signoff/clkgen/spec/model/CORNER/model/parameters.txt``, from
block runs of the circuits. The values below are those of the sign-off run of commit a938781.

Parameters of the sign-off run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - PERIOD_NS
     - 101.74
     - 107.93
     - 114.59
     - 95.19
     - 89.06
   * - DUTY
     - 0.487
     - 0.485
     - 0.487
     - 0.489
     - 0.493
   * - RING_START_NS
     - 50.5
     - 53.2
     - 56.7
     - 47.2
     - 43.8
   * - PHASE1_EDGE_NS
     - 0.376
     - 0.578
     - 0.616
     - 0.251
     - 0.279
   * - PHASE2_EDGE_NS
     - 0.432
     - 0.712
     - 0.707
     - 0.281
     - 0.299
   * - DEAD12_NS
     - 3.625
     - 4.252
     - 4.510
     - 3.231
     - 3.135
   * - DEAD21_NS
     - 3.966
     - 4.537
     - 4.799
     - 3.534
     - 3.347
   * - BIAS_NS
     - 201.6
     - 364.5
     - 272.7
     - 143.3
     - 148.7
   * - SLEEP_NS
     - 1.36
     - 2.17
     - 2.15
     - 0.91
     - 0.99
   * - CLEAR_NS
     - 1.57
     - 1.80
     - 2.65
     - 1.08
     - 1.58

CLK_IDLE is 1 at every corner, because the ring's clock idles high.

The model leaves out the settling of the frequency in the first periods after the bias starts,
supply changes while the phases run, and the brown-out trip on a supply ramp. It starts with a
settled supply.

What is not met yet
-------------------

Every row that the present design misses is listed, with its best figure and reason, in
``signoff/pending``:

- Brown-out trip (rows ramp_ready_supply, ramp_dead12 and ramp_dead21): on a 20 us supply ramp with
  en tied to vdd, ready rises at 0.741 V at typ, and the first periods carry 6.003 and 6.27 ns of dead
  time. These figures are typ's. At slow_hot and fast_hot, where bias_ok trips lower (0.54 and
  0.30 V), ready rises at a lower supply still, and the first dead times lie far outside 2.5 to
  6 ns. The trip follows the thresholds, so it cannot be set above 0.93 V at typ and still under
  1.0 V at slow_cold.
- Outside the sign-off corners: ff with wcs passives at -40 C, 1.32 V runs at 7.34 MHz. The other
  seven crossings of the passive and transistor corners run at 8.70 to 11.37 MHz, and 40 mismatch
  samples at slow_cold and fast_hot run at 8.82 to 11.49 MHz. At the skewed transistor corners (sf
  and fs), which are not sign-off corners, the clock leaves 8.5 to 11.5 MHz, slow at fs and fast at
  sf, most at -40 C. No row binds there, so ``signoff/pending`` does not list this case.
