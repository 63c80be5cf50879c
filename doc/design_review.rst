Design review
=============

The design in "Nepramp channel architecture" was reviewed before any circuit was drawn, by reading and hand calculation, and a second reading of it beside "Nepramp specification" added four cases. This table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run that covers it. "Not yet" names the part of the work that will cover it. Figures that these runs produced are in the design notes, each with the run that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Input pairs lack headroom at 1.62 V
     - ss_cold, a pfet_01v8 pair at 0.6 V common mode puts its tail above the supply
     - Serious
     - pfet_01v8_lvt pairs in the OTA and in every comparator stage
     - ``make tables`` prints each pair's tail headroom at every corner. func and gain at ss_cold run in CI.
   * - Loop phase margin
     - A plain Miller OTA with a crossover near f/20 has no margin
     - Serious
     - Nulling resistor in series with Cc, crossover well below f/50, every vgp load counted
     - loop bench (loop_phase_margin) at every corner, 67 to 81 deg, with a transient vref step whose overshoot is printed
   * - Flip-flops on the edge paths
     - supply_shift at ss_cold, about 0.5 ns from a flip-flop path alone
     - Serious
     - clkgen holds latches driven by a few gates, no flip-flop on clk to rst_g or fire to out
     - clkgen bench at 1.62 and 1.98 V at every corner (at most 0.118 ns), and the supply bench (1.06 ns at tt, still missed)
   * - Every channel run pays for start-up
     - Whole-channel runs from t = 0 overrun CI
     - Serious
     - Runs start from the settled loop state that ``make ic`` computes for each supply and temperature, and print the settling error at the first measured edge
     - Every whole-channel bench prints settle_error_pct, and CI prints each bench's time
   * - Typical function row tighter than the gain target
     - function_tt at code 111 allows 1.8% of gain error
     - Serious
     - Cr set by simulation, then centred between the tt and ss_hot gain errors
     - function_tt in CI (1.55 LSB at tt, schematic)
   * - A comparator with no bias reads as fired
     - Power-up, late Vref or a stopped clock give out edges after every clock edge
     - Serious
     - The comparator output reads below threshold with no bias, bias_ok (behind a settling timer) holds arm low, fire sets out only while the ramp runs, and the ramp latch is emptied only once the out latch holds
     - comp_at_rest row (comparator with no bias). ``make restart``: the channel from zero bias and across a 10 us clock stop at tt (outside CI, schematic blocks). On the first cut it gave no false or runt out edge. On the present circuit it gave 4 false edges, as the bias decayed during the stop, after the first three clock edges of the restart and once during the supply ramp (design notes, zero bias and a stopped clock), so this fault is open
   * - fire meets the clock edge
     - Code 111 with a Vref step, or any start-up
     - Serious
     - bias_ok gating, fire qualified by the running ramp, lost fire decided between edges
     - ctrl_bench's run_fall_sweep case, run's fall from 2 ns before to 2 ns after the edge: the first cut failed 3 checks there, and the logic now raises force on a stale register B (0 failures). ``make vref-step``, a 4% step on Vref at code 111 with the drawn core: at tt every period kept one edge of at least 5.2 ns, at ss_hot 7 periods lost their edge and 7 gave pulses down to 3.3 ns (design notes, Vref step)
   * - Register B can lock the channel
     - B holding a code that never fires makes every period a lost fire
     - Serious
     - B loads whenever clk and the ramp are both low, B resets to 0, the clamp sits at B's input, leaves 112 to 127 wired to tap 113
     - ctrl_bench cases lost_fire_111 and codes_112_to_127 pass on the RTL and the gate netlist
   * - Comparator input current bows the threshold
     - The vth-side gate current through the string's Thevenin resistance gives about 1 LSB at mid-scale
     - Serious
     - Neutralising capacitors on the first stage, a 12 kOhm string
     - func and dnl print INL (inl_lsb), the model carries the bow as the vth-side charge through each tap's Thevenin resistance, and the comp bench prints vth_bow_lsb behind the string model's tap 66 (0.04 to 0.30 LSB, over the 0.2 LSB target at ss_hot and ff_hot)
   * - Charge-sharing factor
     - 1 + a/2 is 2.1% off at a = 0.27
     - Minor
     - Cr set by simulation, non-overlap gap held near 1.5 ns
     - gain and func
   * - Comparator tail kick into vgp
     - About -0.4% of slope at code 96
     - Minor
     - Comparator tails hang on a local bias made from one mirror unit
     - Comparator bench prints the kick
   * - Code-111 window
     - About 4 ns remain at ss_hot for reset and for vth to settle
     - Minor
     - Wider upper tap-tree levels and a 12 kOhm string
     - dac bench, and reset_memory_lsb in func
   * - First period after reset
     - B's reset value sets the first ramp
     - Minor
     - Synchronised release, bias_ok behind a settling timer and 16 qualified periods before arm
     - startup bench prints bias_ok_rise_us beside settle_us, and the logic's reset test (logic_reset) finds no unknown output
   * - Model insertion delay
     - clkgen and ctrl cells move the insertion delay by about 1 ns between corners
     - Minor
     - Fit that term from block runs that include them
     - The model bench fits clk to rst_g and fire to out from block runs at each corner, and model_delay holds its delay at code 96 within 0.3 ns of the extracted channel
   * - Jitter has no margin
     - The estimate sums to about 40 ps
     - Minor
     - Stays a stretch row
     - jitter bench, an estimate from .noise: 22 to 32 ps at tt and the ss corners, 42 and 50 ps at ff_cold and ff_hot, printed against the stretch row
   * - Reset switch near the leakage budget
     - A short, wide switch leaks at ff_hot
     - Minor
     - Ron*Cr budget of 0.4 ns at ss_hot with a W = 10 um switch
     - isrc_reset bench (Ron*Cr 0.23 ns at ss_hot, leak 0.011% of I at ff_hot), outside the configuration

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Extracted rows judged on schematics
     - 120 fF of layout on the ramp node lowers the slope by 6% while the schematic passes
     - Serious
     - The gain, mismatch and model benches use the extracted ramp and comp inside the channel
     - The ramp cell is drawn, passes DRC and LVS (signoff/ramp.toml), and every whole-channel bench simulates its extracted netlist. Not yet: the comparator's layout, so those rows still judge its schematic, and signoff/pending says so.
   * - Reset time constant
     - With Ron*Cr of 1 ns, code 0 after code 111 starts above its threshold
     - Serious
     - Ron*Cr budget of 0.4 ns at ss_hot
     - func prints reset_memory_lsb, how far codes 0 and 111 move after a code-111 period, held to 0.1 LSB as a project row
   * - Lost fire sampled on the edge that sets run
     - A clock tree that delays ctrl's clock lets it read the new run and force a good period
     - Serious
     - run reaches ctrl through an RC delay of at least 1 ns, off the edge paths
     - clkgen bench prints run_delay_ns (run_hold_margin). The flow's SDC gives run a minimum delay of 2.6 ns from clk, and the routed logic meets hold with 0.107 ns to spare. ``make func-routed`` ran func at tt on the routed netlist with its clock tree and wire loads: every code within 0.04 LSB of the synthesised netlist except code 0 after code 111, 0.10 ns later (design notes, control logic)
   * - First period after reset uses code 0
     - B loaded only after a fire keeps its reset value into the first ramp
     - Serious
     - B is clocked by the fall of (clk OR busy), so it loads in every period where the ramp does not run, reset included
     - ctrl_bench case first_period_after_reset, where the first armed period must run the code at the pins, passes on the RTL and the gate netlist. The channel benches start after 16 qualified periods.

Third review
------------

The third reading took the first cut's corner runs case by case. Each case below is a fault that those runs showed, with the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Output edges lost to the simulator step
     - With a 1 ns maximum step a latch of the clock generator resolved inside one accepted step and the period lost its output edge (func at ff_cold, 4 of 12 periods)
     - Serious
     - Solver settings chosen by a convergence study against a finer step, and the ramp latch's q node buffered so that it switches in a gate delay
     - ``make convergence`` (design notes, solver settings), and an edge-count row in every whole-channel bench (function_edges, gain_edges, dnl_edges, mismatch_edges, drift_edges, supply_edges, power_edges)
   * - Periods of one code disagree
     - The delay of one code moved by up to 0.9 ns from one period to the next
     - Serious
     - The same solver settings; the first armed period is not measured
     - repeat_spread, the widest spread of the delays of one code in func, at most 0.1 LSB
   * - Supply shift
     - The delay at code 64 moved 0.93 ns from 1.62 to 1.98 V at tt
     - Serious
     - The x-side switches of the current source widened so that the loop current no longer follows the switch resistance, a dummy on the ramp's reset switch, and the comparator's input capacitance and output stage reworked
     - supply prints each part of the shift (edge paths, slope, ramp start, threshold, comparator) and supply_parts_residual holds their sum to the shift
   * - Settled state
     - The settled-state table had no row for the ss and ff processes at the other supply, and was made with another step and ideal phases, so runs started up to 1.7% off
     - Serious
     - A row for each process at each supply and temperature that the benches visit, picked by the process, made with the channel's own clock generator, DAC and solver settings; every loop node read at one moment after c2's charge sharing, with the channel's first clock edge brought forward to match
     - A settle_error row in every whole-channel bench, 0.05% at most
   * - Threshold settling
     - vth took up to 8.7 ns after the step from code 111 to code 0, so code 0 after code 111 moved 4.3 LSB at ss_hot
     - Serious
     - A decoded two-level select on a lower-resistance string
     - vth_settle_down and reset_memory
   * - Comparator topology and its benches
     - The comparator had a fourth, actively loaded stage, and its benches biased it at about two thirds of the channel's current
     - Serious
     - Three resistively loaded stages and an inverter, and benches biased by the channel's mirror units at the loop current
     - comp bench (comp_at_rest), comp_supply
   * - The ramp node and the bow
     - The comparator's ramp-side input added about 0.2 pF to the ramp node and moved with temperature, process and supply
     - Serious
     - The comparator's first pair reworked against the offset budget
     - settle prints ramp_extra_ff, the ramp node's capacitance beyond Cr, and dnl prints INL over all 112 codes
   * - B loaded late after code 111
     - Extracted kit cells, ss_hot: B loaded on run's delayed fall, and the next period lost its edge
     - Serious
     - B loads on busy, which falls promptly
     - func, function_edges and b_load_margin

Review of the changed plan
--------------------------

The changes above (wider current-source switches, the reset switch's dummy, the row and column DAC, the comparator's output stage and the way whole-channel runs start) were read by one reviewer who got only the specification and a note of the changed plan, and who worked by hand calculation, the kit's Liberty tables and single-device operating points.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 24 20

   * - Change
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - Comparator's first pair with its wells on vdd
     - In weak inversion the pair's input capacitance is mostly gate to well and falls about 7% from 1.62 to 1.98 V, about 14 fF of a 2 pF ramp node, or 0.36 ns at code 64
     - Serious
     - Not fixed: well biases that do not follow vdd raised the capacitance and the bow (design notes, comparator input loads the ramp)
     - comp_supply prints ramp_cin_shift_ff, and supply prints the slope part of the shift
   * - Comparator output pulled up by a copy of the bias
     - A 10 uA pull-up charging 20 fF through a trip that moves 0.17 V with supply shifts the delay by 0.34 ns
     - Serious
     - The copied pull-up now drives a low-threshold inverter and a driver, so fire rises in gate delays
     - comp_supply delay shift at every corner, and the supply bench's comparator part
   * - Register B's load time against the DAC's settling
     - If B loaded at a clock edge, the step from code 111 to code 0 would land after tap 2 is crossed
     - Serious, unless B loads at the ramp's end
     - B already loads on the fall of (clk OR run), after the ramp ends. With the drawn comparator code 111 fires later and the threshold steps about 3.5 ns after fire, so about 3 ns are left; code 0 after code 111 fires up to 0.56 ns late at ss_cold and ff_hot, and reset_memory is open (design notes, code 0 right after code 111)
     - reset_memory (code 0 right after code 111) in func at every corner
   * - Ramp start with the dummy
     - A 5 um dummy started the ramp at +2.7 mV, leaving 5.5 mV (3.7 sigma of the comparator's offset) below tap 2 at the lowest vref
     - Minor
     - The dummy is now 4 um, about +1.6 mV
     - supply prints the start at both supply ends at every corner
   * - Mismatch samples start from the nominal settled loop
     - The loop's response to the OTA's offset and to Csc's mismatch settles with the loop's time constant of about 1 us, so a sample measured at its third period shows only part of it and delay sigma reads low
     - Serious
     - Each sample now starts from its own averaged operating point, moved by the nominal gap to the switched loop. ``make mismatch-long`` then moved 0.045 ns instead of 0.36 ns, and with every node shunted by 1 TOhm so that each sample's operating point converges, every sample settles within 0.020% (design notes, mismatch)
     - The mismatch bench's settling-error row, ``make mismatch-long``, and ``make sigma-split`` and ``make sigma-split-drawn`` for the parts

The reviewer found nothing in the wider x-side switches (lag at most 1.1 mV, and the remaining supply term inside 0.2%) or in the DAC apart from B's timing (string, unit mismatch, off-switch leakage at ff_hot and decoder glitches, which come only while the ramp is reset).
