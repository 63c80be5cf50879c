Nepramp phase delay channel
===========================

Nepramp is one channel of a programmable phase delay for a four-phase buck controller, in SKY130. It delays each rising edge of a 10 MHz clock by n/128 of the period, for codes n from 0 to 111 (LSB 0.78 ns), with no trimming and no calibration. A switched-capacitor current source sets the slope of a ramp to f Vref, and a 128-unit resistor string on the same Vref sets the comparator's threshold, so the delay depends on the clock period and on capacitor and resistor ratios. Four channels share one vref.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 10 MHz clock
   * - vref
     - input
     - 0.6 V reference through the shared source (about 0.537 V at the pin with the string's load)
   * - code0 to code6
     - input
     - Delay code, sampled at each rising clk edge; a code written before edge k sets the delay of period k + 1, and codes 112 to 127 act as 111
   * - rst_n
     - input
     - Asynchronous reset, active low, released synchronously; out stays low for at least 16 periods after release
   * - out
     - output
     - Rises n/128 of a period after the rising clk edge plus the insertion delay, and falls at the next rising clk edge
   * - bias_ok
     - output
     - High while the current source runs

Operation
---------

At each rising clk edge the ramp capacitor is released and charged by a copy of the loop current. The comparator fires when the ramp crosses the string's tap n + 2, and the next out edge follows. The insertion delay (code 0) comes from the clock generator's path to the ramp's start, the two-tap pedestal, the comparator's delay and the output path. After reset is released, out stays low until bias_ok has been high for 16 periods. If the comparator has not fired by the next rising edge, the ramp is reset and that period gives no out edge.

Keep Vref within 1.5% of its level, or slewing no faster than 5 mV/us, while the channel runs. At code 111 and ss_hot a 2% step on the 0.6 V source lost one period and a 4% step lost seven, each after an out pulse of 3.3 to 5 ns, while 1.5% and a 6 mV/us ramp kept one edge of at least 5 ns in every period at tt and ss_hot (``make vref-step``, extracted ramp and comparator). A step delays the edges by about 1.2 LSB per percent of step at first, and for 1.5 to 3.5 us, until the current source's loop has followed it.

Performance
-----------

Every figure on this sheet comes from one run of CI on a clean clone (``signoff run`` on each configuration, commit 015cca1), unless it says otherwise. The channel's benches simulate every block as transistors and the logic as kit cells, with the ramp and comparator cells and every kit cell from their extracted layouts (capacitance only) and the other blocks as schematics with estimated wire loads. The model's figures come from the model bench of the same run, fitted at each corner from block runs.

.. list-table:: Main figures
   :header-rows: 1

   * - Figure
     - Limit
     - Typical (tt)
     - Worst corner
   * - Delay error, worst \|d(n) - d(0) - n T/128\| over codes 0, 16, 48, 80 and 111
     - 2 LSB at tt, 6 LSB at every corner
     - 0.39 LSB
     - 3.71 LSB (ff_cold, where code 0 fires at the ramp's start)
   * - Gain error, codes 16 to 96
     - within ±5%
     - +0.03%
     - +1.62% (ff_hot)
   * - DNL over codes 0 to 111, stepped once a period in one transient
     - 0.5 LSB at tt
     - 0.14 LSB (INL 0.43 LSB)
     -
   * - Delay sigma at code 96, 30 mismatch samples
     - 0.6 ns at tt
     - 0.476 ns
     -
   * - Delay drift at code 64, -40 to 125 C
     - 15 ps/C
     - 13.3 ps/C
     - 14.0 ps/C (ss_cold)
   * - Delay shift at code 64, 1.62 to 1.98 V
     - 0.5 ns
     - 0.53 ns, missed
     - 0.76 ns (ss_cold), missed
   * - Power at 1.8 V, 27 C and 10 MHz
     - 1.1 mW
     - 0.39 mW
     -
   * - Model against the extracted channel at code 96
     - 0.3 ns
     - -0.17 ns
     - -0.18 ns (ss_hot)
   * - Jitter at code 111, an estimate from .noise
     - 40 ps (stretch)
     - 31.4 ps
     - 50.5 ps (ff_hot), missed
   * - Current source loop phase margin
     - at least 45 deg
     - 75.3 deg
     - 67.1 deg (ff_cold)
   * - Start-up from zero bias to within 1% of the current
     - 50 us
     - 7.6 us
     - 10.8 us (ss_cold)

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 125 C) and ff_cold (1.98 V, -40 C), with high resistors and capacitors at the ss corners and low ones at the ff corners. The tables below give every row of the specification and of the project at every corner. The rows model_delay, inl_model and model_dnl are the model's figures, and jitter is an estimate from .noise of the comparator, the string and the clock generator's gates.

Between channels of one die the delay's sigma grows with code, from 0.34 ns at code 0 to 0.39 ns at code 96 and 0.40 ns at code 111. That comes from the model fitted at tt with the sigmas of the blocks' own mismatch runs (``make spread``, drawn cells extracted), and it leaves out the comparator's delay and the edge paths, which the whole-channel mismatch bench includes (delay_sigma below).

.. include:: datasheet_tables.rst

Curves
------

.. figure:: datasheet_delay_code.png

   Delay against code at tt, from the dnl bench's single transient and from the model fitted at tt.

.. figure:: datasheet_dnl_inl.png

   DNL and INL against code at tt, from the same transient.

.. figure:: datasheet_drift_64.png

   Delay at code 64 at -40 and 125 C, drift bench.

.. figure:: datasheet_supply_64.png

   Delay at code 64 at 1.62 and 1.98 V, supply bench.

.. figure:: datasheet_mismatch_96.png

   Delay at code 96 over the 30 mismatch samples, each started from its own settled loop, mismatch bench at tt.

The tables and these plots are generated by ``make datasheet`` (doc/make_datasheet.py and doc/plots.py) from the run named above.

Layout
------

The ramp cell (5170 um2) and the comparator cell (9208 um2) are drawn with Magic, pass DRC and LVS, and end in SIGNOFF PASS in their own configurations. Every other block is a schematic.

.. figure:: nepramp_ramp_layout.png

   Ramp cell: the cascoded mirror in a common-centroid row with dummies, Cr, and the reset switch with its dummy.

.. figure:: nepramp_comp_layout.png

   Comparator cell: the first pair as AABBBBAA with dummies, the load strips, and the later stages.

Logic
-----

The control logic is 70 kit cells. Its self-checking bench runs eight cases on the RTL and on the gate netlist against a reference model with no failure, and the reset test finds no unknown output. The stock OpenROAD flow routes it with no violation, with a worst setup slack of 0.669 ns and a worst hold slack of 0.108 ns over the slow and fast corners with a 5% derate.

The clock generator gives the logic the ramp latch's state twice. Register B takes the next code as busy falls, within a gate delay of fire, and the lost-fire decision samples run, whose fall comes 1.3 to 2.9 ns later to keep its hold margin. After code 111, which fires about 93.8 ns after the rising edge at ss_hot, run falls 97.6 ns after the edge and register B holds the new code 3.58 ns before the next edge. That is the channel's least margin, at ss_hot; at the other corners B holds the new code 5.8 to 8.2 ns ahead. On the routed logic at tt, B's margin is 0.51 ns smaller than on the synthesised logic (``make func-routed``). If run is still high at a rising edge, or register B has not taken the sampled code by then, the logic holds the ramp for the period that starts there, and that period gives no out edge. At ss_hot run falls 2.4 ns before the next edge after code 111, so a fire up to about 2 ns later than code 111's still keeps the next period.

Known limits
------------

- The delay at code 64 moves 0.53 ns at tt and 0.70 to 0.76 ns at the ss corners between 1.62 and 1.98 V, against 0.5 ns, mostly because the comparator's ramp-side capacitance falls with supply.
- A period at code 0 right after a code-111 period fires up to 0.62 LSB away from the other code-0 periods (ff_hot), because the comparator has only a few nanoseconds to recover after code 111.
- At ff_cold the comparator trips on the fired side of code 0's threshold, so code 0 fires at the ramp's start.
- A step on Vref of more than 1.5% at code 111 gives a short out pulse and a lost period at ss_hot (see Operation). ss_cold and the ff corners have not been run with a Vref step, and the step was last run before register B was loaded on busy.
- In a run from zero bias with a 10 us clock stop (schematic blocks, an earlier commit), out gave false edges as the bias decayed and for the first edges after the restart.
- The jitter estimate leaves out the ramp's own noise, and exceeds 40 ps at the ff corners.
