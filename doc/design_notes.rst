Design notes
============

These notes keep each design failure met while building the channel, with its cause and its fix, and the cost of simulating the channel. Every figure here comes from a schematic simulation unless it says otherwise, and names the bench and corner that made it. The ramp and comparator cells are drawn (layout/nepramp_ramp.tcl, layout/nepramp_comp.tcl); figures that come from their extracted netlists say so.

Solver settings
---------------

The whole channel holds about 1,700 MOS devices: the control logic's 71 kit cells account for 1,008 of them and the DAC's decoders (fourteen nor4_2 and nine nor3_2 cells) for about 330. Each accepted time point costs device evaluation rather than matrix work, so KLU is used and device bypass is kept off.

A latch of the clock generator can jump to its other state inside one large accepted step while none of its inputs has moved, and ngspice accepts the point. With a 1 ns maximum step at the default trtol this lost output edges (see below). The settings were therefore chosen by ``make convergence``, which runs func at tt and ff_cold with each candidate and with a reference at a finer step, and compares the delay of every period.

.. list-table::
   :header-rows: 1

   * - Run (func, schematic)
     - Maximum step, options
     - Worst period against the reference, tt
     - ff_cold
     - Seconds at tt, ff_cold (the machine shared with other runs)
   * - First study, 4.27 us from reset, reference 0.0625 ns
     - 0.25 ns
     - 0.107 LSB
     - 0.138 LSB
     - 880, 1111 wall
   * - 
     - 0.5 ns, trtol = 1
     - 0.020 LSB
     - 0.044 LSB
     - 1001, 1139 wall
   * - 
     - 0.0625 ns (reference)
     - 0
     - 0
     - 3217, 3234 wall
   * - Second study, func from its armed start (1.47 us), trtol = 1 in every run, reference 0.125 ns
     - 0.5 ns
     - 0.008 LSB
     - 0.017 LSB
     - 491, 537 CPU
   * - 
     - 1 ns
     - 0.007 LSB
     - 0.052 LSB
     - 446, 490 CPU
   * - 
     - 0.125 ns (reference)
     - 0
     - 0
     - 791, 836 CPU
   * - 
     - 0.5 ns, trtol = 3 (chosen)
     - 0.045 LSB
     - 0.047 LSB
     - 365, 413 CPU

No setting lost an edge in these runs. The second study used the circuit with the reworked clock generator and the earlier comparator, and its last row was run against the same reference. The whole-channel benches and the settle bench use KLU, a 0.5 ns maximum step and trtol = 3 (benches/chan_fixture.spice): within 0.05 LSB of the reference at both corners, for a quarter less time than trtol = 1. The 1 ns step at trtol = 1 saved only 9%.

The clock generator's bench (clkgen.sp) uses a 20 ps maximum step for its edge paths. Against a reference at 5 ps (clkgen at tt, plain runs of that deck with each step, build/work/clkconv), every figure it prints was within 1.5 ps at 20 ps (230 CPU s against 684 s), within 11 ps at 50 ps (111 s), 29 ps at 100 ps and 44 ps at 200 ps. Its tightest rows leave about 40 ps (fire_to_out_shift, 0.108 ns against 0.15 ns in CI), so a coarser step would take a quarter of that margin to save two minutes of its planted fault's rerun, and the step stays at 20 ps.

Starting state
--------------

The simulator's operating point of the channel is the loop's zero-current state, so every whole-channel run starts from initial conditions. ``make ic`` (sizing/make_ic.py) settles the current source for 8 us at every process, supply and temperature that a bench visits (the five corners, and each process at the other supply and temperature ends, 13 rows), picks the row by the process, vdd and temperature, and writes the loop's nodes into build/ic/nepramp_ic.spice. The settle bench runs the channel's own clock generator, comparator, ramp and current source, with the ramp, the comparator and the kit cells extracted as the channel's benches simulate them, and with the reference and the threshold at the levels that the DAC sets at code 16, which a short operating-point run of the DAC (benches/dac_load.sp) finds first at the same corner. The DAC itself is left out of the settle run, because its decoders made that run take over 10 minutes. The process is read from the kit's oxide-thickness parameter, which differs between ff, tt and ss.

A channel starts with its clock low, ph2 high and c2 on x. The settle bench reads every loop node, c2 included, at one moment in that state: 12 ns after ph2 rises, once c2 has shared its charge with x. The table also gives the time from the settle run's falling clock edge to that moment (clock_lead, 13.7 ns at tt), and the channel's first rising edge comes that much earlier than half a period, so its first period runs exactly as the settle run's did. With this start every whole-channel bench's settling error was at most 0.049% (func at ss_cold) in the CI run of 015cca1 (extracted ramp, comparator and kit cells), and a plain run at code 16 moved x's mean by 0.006% over 1 us (tt). A mismatch sample starts from its own loop instead (see Mismatch).

The same file sets the control logic's flip-flops to the state that they reach once reset has been released and bias_ok has been qualified for 16 periods (arm high, code registers at 0), through the storage nodes of the kit's flip-flops. rst_n then stays high, and a run needs no reset and no 16 qualifying periods, which had cost 1.9 us of every run. The first two periods are not measured, because the first ramp after a long idle fired 0.1 ns later than the next one (func, tt). The startup bench checks bias_ok's timing from zero bias at every corner. ``make restart``, which runs the whole channel from zero bias through reset and the qualification, was last run on the first cut's circuit and has not been run on this one.

Each whole-channel bench prints its settling error (the change of x's mean between the first and the last measured period) and counts its periods without exactly one output edge, and both are project rows.

Simulation cost
---------------

The clean-clone run of ``.ci/run`` on commit b52ed58 took 56 minutes on 8 cores, on an otherwise idle machine. Each bench's wall time, with about eight runs sharing the machine (flow/ci_report.py in that run):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total s
     - Longest s
     - Simulated us a run
   * - dnl
     - 1 at tt
     - 2364
     - 2364
     - 11.47
   * - func
     - 5
     - 1656
     - 370
     - 1.47
   * - gain
     - 5
     - 813
     - 175
     - 0.67
   * - mismatch
     - 30
     - 4172
     - 170
     - 0.47, after an operating point
   * - drift, supply
     - 3 and 5
     - 766, 1205
     - 272, 253
     - 2 x 0.47
   * - power
     - 1 at tt
     - 275
     - 275
     - 1.27
   * - model, model_fit
     - 5 and 5
     - 869, 249
     - 201, 59
     - block runs, and 0.47 of the channel in model
   * - jitter
     - 5
     - 403
     - 104
     - block .noise
   * - clkgen, dac, comp, loop, startup
     - 25
     - 3863
     - 373
     - block benches
   * - flow, ctrl_bench, ctrl_reset
     - 1 each
     - 142, 0.9, 0.6
     - 142
     - logic

In the earlier CI runs the channel cost about 230 wall seconds a simulated microsecond with eight runs sharing the machine (206 for dnl in the b52ed58 run), so dnl's single run of 11.47 us sets the length of CI. Sign-off starts the runs in the order of the specification's rows, so dnl waited 4.6 minutes for func and gain to free a core, and the clock generator's planted fault took another 4 minutes after the last bench. ``make ci`` therefore runs the three configurations side by side. A second clean-clone run with that change, on an otherwise idle machine, took 62 minutes and ended in the same verdicts: ``make all`` took 9.5 minutes, dnl started 14.5 minutes in and ran 44 minutes, and the planted fault took 4 more. dnl's codes stay in one run, because the specification asks for DNL with the code stepped once per period in one transient; CI's length is cut around that run instead. Starting all 13 settle runs of ``make ic`` at once instead of eight took 6.4 minutes (6.5 minutes in a later run), with each run needing 227 CPU s instead of about 200. Against the 8.3 minutes that two waves took in CI that saves about two minutes, so ``make ic`` now starts them all. The gain bench runs two periods at code 96 instead of five (0.67 us, not 0.97 us), because three of its runs are among the first eight that sign-off starts and dnl waits for the third of them to end. ``make ci`` runs the drawn blocks' configurations at nice 10 (with patience 4), so they use the cores that the channel's benches leave idle. With these changes, and with the model, logic, flow and jitter benches added, a clean-clone run of ``.ci/run`` (commit b52ed58, otherwise idle machine) took 56 minutes: ``make all`` and the tests 7.4 minutes, dnl started 2.9 minutes into sign-off and ran 39.4 minutes, and the two planted faults took 5.3 minutes after it. That is under the 60-minute bound and well over the 30-minute aim, and dnl's single run still sets it. The runs measure from each run's third period, against its 31st before the logic started armed; without that the mismatch bench alone would take about as long as the whole run does now.

The clean-clone run of ``.ci/run`` on commit ea3e87e took 32 minutes on an otherwise idle machine. ``make all`` and the tests took about 4 minutes (``make ic`` 2.5), dnl started 4.3 minutes in and ran 1430 s, and the three planted faults took 232 s. Bench wall times in that run (flow/ci_report.py): dnl 1430 s, func 1000 s over 5 runs (212 s the longest), mismatch 2537 s over 30, supply 694 s, gain 547 s, drift 414 s, power 164 s, model 447 s, model_fit 128 s, jitter 167 s, and clkgen, dac, comp, loop and startup 1771 s over 25 runs. The machine ran these benches about twice as fast as in the runs above (plain whole-channel runs of the Vref step cost 93 to 115 CPU s a simulated microsecond, against about 206 wall s for dnl in the b52ed58 run), so these times are not comparable with them. The logic grew from 57 to 71 cells with the stale-B decision, about 6% more devices in the channel, so on the slower machine dnl alone would take about 42 minutes and CI about 58 minutes, close to the 60-minute bound.

The clean-clone run of ``.ci/run`` on commit 015cca1, with every kit cell extracted and the settle runs on the extracted ramp and comparator, took 59 minutes (58.5) on 8 cores, with one plain run of func on the routed logic at nice 15 beside it. ``make all`` and the tests took about 12 minutes, most of it ``make ic``, whose settle runs now simulate the extracted comparator. dnl started 12.3 minutes in and ran 2310 s, and the three planted faults took 459 s after it. Bench wall times in that run (flow/ci_report.py): dnl 2310 s, func 1981 s over 5 runs (411 s the longest), mismatch 4255 s over 30, supply 1264 s, gain 893 s, drift 769 s, power 298 s, model 1081 s, model_fit 277 s, jitter 556 s, clkgen 1083 s, dac 1405 s, comp 835 s, loop 136 s, startup 306 s, and flow 132 s. dnl ran 62% longer than in the run of ea3e87e (1430 s). The extracted kit cells are the main change to its netlist, and the machine's speed was not compared between the two runs. That left CI 1.5 minutes inside the 60-minute bound. A clean-clone run of commit c149c79, whose changes since 015cca1 are documents and a comment, took 31 minutes (1866 s) on an otherwise idle machine: ``make all`` and the tests 3.4 minutes, dnl 1298 s, and the three planted faults 263 s; ``make datasheet`` on it wrote tables and plots byte-identical to those of the 015cca1 run. Bench wall times in that run: func 1075 s over 5 runs (231 s the longest), mismatch 2268 s over 30, supply 615 s, gain 481 s, drift 357 s, power 154 s, model 458 s, model_fit 100 s, jitter 163 s, clkgen 511 s, dac 470 s, comp 260 s, loop 75 s, startup 181 s, and flow 72 s. The same netlists ran dnl 1.8 times as fast as in the 015cca1 run, so that run's length came from the machine and what shared it, not from the channel; on the slower machine any further whole-channel cost still has to be paid for elsewhere, first in ``make ic`` and dnl's start.

Design failures
---------------

Comparator topology
   The first cut added a fourth, actively loaded stage after the three resistively loaded ones, to turn their small swing into a logic level. The comparator is now three resistively loaded lvt-PMOS stages and an inverting output. The first stage (56 uA, pair W = 100 um, L = 1.2 um for offset) and the second keep cascoded tails; the third stage's tail lost its cascode, because with it the tail had no headroom at 1.62 V and ss_cold and the stage's levels followed vdd. The output is an NMOS common-source inverter whose pull-up is a copy of the bias current, so its trip point is an NMOS Vgs rather than a share of vdd, followed by a low-threshold inverter and a driver, because the copied pull-up alone rose too slowly through the next gate's vdd/2 (delay shift +425 ps at ff_hot in the first rework). With no bias a leak holds fire low; it is switched off by a copy of the bias current, because an always-on leak held fire at 0.7 to 1.3 V once biased. The comp benches now bias the comparator through four of the ramp's 10/10 mirror units and cascodes at the loop current, as the channel does; they had used a 6/4 unit at about two thirds of that current.

Comparator speed and offset
   The offset sigma is 1.47 mV over 30 seeds at tt (comp_offset). The delay from the crossing to fire at tap 66 is 2.73 ns at tt, 4.47 ns at ss_hot, 2.58 ns at ss_cold, 2.42 ns at ff_hot and 1.31 ns at ff_cold, and spreads 0.2 to 0.38 ns over taps 2, 66 and 113 (comp bench). The 2 ns budget is missed at all but ff_cold. The delay is common to every code, so it moves d(0) and not the gain. These are schematic figures with xrb at 200 kOhm; the drawn cell is slower (see Drawn comparator).

Comparator input loads the ramp
   The ramp-side input adds 174 to 225 fF to the ramp node over the corners, and falls by 12 to 17 fF from 1.62 to 1.98 V (comp_supply, schematic, with vth behind the earlier 7.49 kOhm source; 12.7 to 18.5 fF with vth from the string model), because the first pair runs in weak inversion with its wells on vdd, where its input capacitance is mostly gate to well and shrinks as the body bias grows. That change raises the ramp's slope by about 0.65%, about -0.34 ns of the channel's supply shift at code 64, and it is the largest part left. Two wells held at a level that follows vth kept the change within 5 fF except at ss_hot (+11 fF), but raised the capacitance to 226 to 326 fF and the bow to 0.88 LSB at ff_hot; the ramp-side well on the tail gave 101 fF at tt but 219 to 292 fF and up to +16 fF at the hot corners (plain runs of comp_supply). The wells stay on vdd. Open.

   With every run starting settled, the supply bench reads 0.55 ns at tt, 0.75 ns at ss_hot and ss_cold, 0.40 ns at ff_hot and 0.32 ns at ff_cold (signoff sim runs, extracted ramp and comparator), and the slope's part is -0.37 to -0.52 ns of it (a slope 0.69 to 1.04% steeper at 1.98 V). A first pair of half the width (W = 50 um) halves the ramp-side capacitance and its change (114 fF, -7.0 to -7.9 fF, comp_supply at tt, ss_hot and ss_cold, schematic), which from those parts would bring the shift to about 0.36 ns at tt and 0.51 to 0.52 ns at ss_hot and ss_cold, at the cost of a comparator offset sigma about 1.4 times larger. It also takes 86 fF off the ramp node, so Cr and both layouts would have to change with it. It has not been built.

Comparator input current bows the threshold
   The vth-side input draws C*dV/dt through the string's Thevenin resistance near the crossing. A 25 fF MIM capacitor from vth to the first stage's ramp-side output returns part of it, leaving 0.04 to 0.30 LSB of bow at tap 66 behind the string's own 2.6 to 4.2 kOhm (comp bench, vth_bow_lsb, extracted comparator), against a target of 0.2 LSB. It is over the target at ss_hot (0.30 LSB) and ff_hot (0.21 LSB). Open.

Comparator supply shift
   The comparator's delay moves +10 ps (tt), -141 ps (ss_hot), +83 ps (ss_cold), +163 ps (ff_hot) and +205 ps (ff_cold) from 1.62 to 1.98 V (comp_supply, schematic, vth from the string model), against a budget of 50 ps. The output trip sits 0.2 to 0.3 V off the third stage's balance, where that stage's output moves only about 0.05 V/ns at the hot corners. A trip placed at the balance by a common-mode sense was correct at tt but slower (4.1 to 4.7 ns) and shifted -0.59 to +2.6 ns over the corners. Open.

DAC settling
   The seven-level NMOS tree hung 0.6 to 0.8 pF of tree capacitance on the string in every code, so after the step from code 111 to code 0 vth took 4.05 ns (ff_cold) to 8.7 ns (ss_hot) to come within 0.05 LSB, and code 0 right after code 111 moved 4.3 LSB at ss_hot. Widening the switches made it slower. The tree was replaced by a row and column select (code n at row n >> 3, column n & 7, codes 112 to 127 on tap 113) with only two switches in series, decoded by kit NOR gates, so only the selected row's eight buses hang on the string. The remaining tail is the string's own RC after those buses dump their charge into the low taps, so the units were shortened to three 2.85 um by 0.5 um strips in parallel (8.5 kOhm at tt, 55 to 72 uA from the vref pin). The down step now settles in 1.74 ns (ff_cold) to 3.39 ns (ss_hot) and the up step in 13 to 18 ns (dac bench). Wider switches than the chosen W = 1.5 um leaves and 6 um columns put more bus charge on the string and settled slower (3.42 and 3.52 ns at ss_hot, plain runs).

Clock generator phase gap moved with supply
   A kit inverter receiving the gap's RC switches at a level set by its PMOS threshold, so the gap was 4.7 ns at 1.62 V and 2.3 ns at 1.98 V (clkgen bench, ss_cold). A custom receiver that switches near 0.4 of vdd replaced it, but with a MIM capacitor the gap still spanned 0.94 ns (ff_cold) to 1.96 ns (ss_cold), because R and C alone move 1.78 to 1 between ss and ff and the gate delays move with supply on top. The capacitor is now an NMOS gate (W = 4 um, L = 4 um, about 130 fF), which charges sooner where Vt is low (ff, hot, high vdd), the receivers are 4/0.5, and the RC starts from the phase drivers themselves. The gap now spans 1.08 to 1.81 ns over the corners and both supply ends (clkgen bench).

Clock generator edge pulse too short
   A kit delay cell gave a pulse of 0.12 ns, so an out latch that powered up set was never cleared. The pulse is now timed by an RC and the custom receiver.

Clock generator edge-path supply shift
   clk to rst_g moved 0.150 ns from 1.62 to 1.98 V at ss_cold because the set gate was a nor3 with three series PMOS. The set term moved into an a21oi_4, giving 0.114 ns, and a clkinv_4 in place of the clkinv_2 that drives it gives 0.085 ns. fire to out moved 0.148 ns through a nand3; a nand2 gave 0.120 ns, and a nand2_8 out driver gives 0.108 ns (clkgen bench, ss_cold).

Start-up path placement
   A start-up that pulled vgp alone left the OTA, whose tail is a copy of the loop current, slewing for 30 us or more. The start-up now lifts the OTA's first-stage output while the vref side of the pair is starved, so it sits in the OTA.

bias_ok without a reference
   After power-up without vref the loop current decays only slowly (19 to 43% of nominal after 40 us), so the current detector alone would raise bias_ok. The detector now also needs vref present.

bias_ok rose before the current had settled
   bias_ok rose at 1.15 us while the current reached 1% of its final value only at 7.6 us (startup bench, tt), so the logic's 16-period qualification would have armed the channel about 5 us early. A timer now sits behind the detector: a copy of about a hundredth of the loop current (two W = 1 um, L = 15 um devices in series) charges a 1.8 pF MIM capacitor, and the detector empties it at once while the current is absent. bias_ok now rises at 8.1 us against a settling time of 7.6 us at tt, 13.9 us against 10.7 us at ss_cold and 6.2 us against 7.7 us at ff_cold (startup bench), where the 16 qualified periods still put arm at about 8 us. The settled-state table starts the timer expired, at vdd, because a settled run of 8 us ends before the timer does at cold corners.

Output edges lost to the simulator step
   With a 2 ns maximum step and device bypass, and later with a 1 ns step without bypass, whole-channel runs lost output edges now and then, most at ff_cold (4 of 12 periods of func there in CI), and the delay of one code varied by up to 0.9 ns from one period to the next. The saved waveforms of a lost period showed the ramp latch's q node jumping to its other state inside one accepted step of 0.4 to 0.9 ns as the comparator switched, while held, force and w stayed low and fire had not risen, so the ramp was emptied and out never rose. This was the simulation's fault, not the circuit's: the same period at a 0.25 ns step lost no edge, and repeated codes at a 0.1 ns step agreed within 0.04 ns. The benches now use the settings that the convergence study chose (see Solver settings). The q node was slow as well (a nor3_1 driving the run RC, about 15 ns), and it now drives only gates, with the run RC behind an inverted copy, so it switches within 0.81 ns at every corner (clkgen bench).

Out latch and ramp latch race
   The ramp latch was reset from out itself through a nor3, whose threshold sits below that of the out latch's feedback nand2. A slow fire (the first period after a large upward code step at ss_hot) could half-raise out, empty the ramp and withdraw the set term before the out latch had closed. The ramp latch is now reset from the latched state (oqn, inverted), so the ramp runs until out holds.

OTA current
   A 200 kHz crossover with gm*Rsc in the loop asks for a first-stage gm of about 3 uS, so the OTA runs a 0.39 uA tail, 12.6 uA in its second stage and 0.6 uA of start-up pull-up, 13.5 uA in all against the 30 uA budgeted in the architecture's block table.

Logic synthesis
   Yosys mapped register B's clock gate, NOT(clk OR run), onto a low-power isolation cell. The flow excludes the kit's lpflow cells. ``force`` is a SystemVerilog keyword, so the logic's port is force_reset, wired to the channel's force net.

bias_ok detector blind at -40 C inside the channel
   In the channel the DAC draws 47 uA through the 1 kOhm reference source, so vref sits at 0.553 V instead of 0.6 V. The detector's vref-present NMOS (W = 20 um, L = 1 um) then sinks only 0.27 to 0.68 uA at -40 C (L 1 tables at ss_cold and ff_cold), no more than the detector's pull-up, so kb stalled at 1.17 V and bias_ok stayed low: the drift bench's -40 C run at tt and the supply bench's 1.98 V run at ss_cold gave no output edge at all. The device is now W = 200 um, which gives 2.7 uA at ss_cold, and the operating point at 1.8 V and -40 C shows kb at 8 mV and bias_ok high (drift bench, tt, cold run). It stays off with vref absent, and bias_ok stays low without vref at ff_cold (isrc_restart bench).

Gain error centred between corners
   With Cr sized at tt by the settle bench, the whole channel's gain error was -1.4 to -1.7% at tt and +1.7% at ss_hot, so function_tt read 1.88 LSB against its 2 LSB limit. Cr was raised by 0.9% (29.38 um square) to put the two corners either side of zero. Cr has not been resized since: the widened current-source switches raised the loop current by about 1%, and the drawn ramp cell adds 29 fF to the ramp node, which brings it back. With the extracted ramp the gain error reads -1.56% (ss_cold) to 0.00% (ff_hot) and function_tt 0.90 LSB (CI run); the same func at tt with the schematic ramp read 2.41 LSB.

Settled-state table misses process at the other supply
   The supply bench moves vdd inside its deck, and the settled-state table picked its row by supply and temperature only. At ss_hot, for example, the 1.98 V run started from the ff_hot row, so the loop started 0.6 to 1.7% off and the ss and ff supply figures (2.2 to 16 ns) were not valid. The table also came from a settle run with ideal phases (a 3 ns gap against the channel's 1.1 to 1.8 ns) and a 1 ns step, and channel runs at a finer step started 0.12 to 0.23% off (func, tt and ff_cold, 0.25 ns step). The table now has a row for each process at each supply and temperature end that a bench visits, made with the channel's clock generator and solver settings (see Starting state).

Channel loop settles away from the settle bench
   With x taken back to the falling clock edge along its own slope and the other loop nodes read at that edge, func still started 0.48% (tt) and 0.67% (ss_cold) off, and the x mean moved by up to 0.5% over the run. The saved waveforms of the first period showed why. In the settle run, c2's charge sharing pulls x down by about 80 mV 1.5 ns after the edge, and that step kicks the OTA's first-stage output o1 down by 15 mV before it recovers. The channel started with x already shared, so o1 missed the kick and rose instead, and the Miller capacitor held the difference on vgp (4 mV low at tt over the first period), which the loop then took microseconds to remove. The settle bench at codes 0 and 111 gave the same x mean as at code 16 (0.53721 V at tt), so the DAC, the logic and the code played no part. Every loop node is now read at one moment after the sharing, and the channel's first edge is brought forward to match (see Starting state).

Code 0 right after code 111
   After a code-111 period the comparator has 6 to 9 ns between fire and the next ramp start, and the threshold only steps down from tap 113 to tap 2 some 3.5 ns after fire (fire, the ramp latch, run's 1.4 ns hold delay, register B, the decoders). The table gives the delay of code 0 in that period less its delay in the other code-0 periods, from plain runs of the channel at codes 0, 111 and 0 (extracted ramp, 0.8 us each, build/work runs), and from func:

   .. list-table::
      :header-rows: 1

      * - Comparator
        - Change
        - tt
        - ss_hot
        - ss_cold
        - ff_hot
        - ff_cold
      * - schematic, xrb 200 kOhm
        - none
        -
        -
        -
        - -0.74 ns
        -
      * - schematic, xrb 60 kOhm
        - pull-up gate recovers in 3 ns, not 10 ns
        -
        -
        -
        - +0.03 ns
        -
      * - drawn, xrb 200 kOhm (kept)
        - none
        - -0.29 ns
        -
        - +0.35 ns
        - -0.26 ns
        -
      * - drawn, xrb 60 kOhm
        - as above
        - +0.02 ns
        - +2.2 ns (func)
        - +0.52 ns
        - +0.56 ns
        - +1.85 ns (func, against code-0 periods that fire at the start, see below)
      * - drawn, xrb 60 kOhm
        - run falls in a gate delay (test copy of the clock generator)
        -
        -
        - +0.07 ns
        - +0.28 ns
        -
      * - drawn, xrb 200 kOhm, xcb 12.5 fF
        - run falls in a gate delay (test copy)
        - -0.22 ns
        - +0.32 ns
        - -0.03 ns
        - +0.09 ns
        - +0.04 ns

   Two memories pull opposite ways. xcb couples the third stage's fall onto the pull-up gate g, whose resting level follows that stage's resting level and so how far vth sits above the ramp; with 200 kOhm g is still about 110 mV low 11 ns after code 111's fire, and code 0 fires early. The drawn comparator is 0.6 to 1.1 ns slower than its schematic, so code 111 fires later and the stages are still recovering from the 0.47 V overdrive when the ramp starts, and code 0 fires late, most at ss_hot, where the drawn cell takes 6 ns. xrb at 60 kOhm removed the first memory, but it slowed the drawn cell by 0.4 to 0.6 ns at the hot corners and put temp_drift at 16.1 ps/C (tt) and 16.5 ps/C (ss_cold) against 15, where 200 kOhm gives 13.5 and 14.1 ps/C (drift bench), so xrb stays at 200 kOhm. Loading B sooner helps, but needs a fast copy of the ramp latch as a logic input of its own, because run's delay is the hold margin of the flip-flop that samples it. reset_memory stays open. A comparator that is held in one state while the ramp is reset, and released with it, would start every period alike, and is the next step.

Code 0 fires at the ramp's start at ff_cold
   The output stage trips 0.2 to 0.3 V above the third stage's balance, so its input-referred trip sits a few millivolts on the fired side, and in the drawn cell at ff_cold it reaches about 8 mV. Code 0 rests only 7.9 mV below its tap (8.3 mV, with the ramp held at 0.4 mV), so at ff_cold fire is already high when the ramp starts and code 0 comes out 0.69 ns after the clock instead of about 3.1 ns (func and plain channel runs, drawn comparator). Codes from 1 up rest 12 mV or more below their taps and are not affected. A pull-down of twice the width (W = 6 um) put code 0 back at 3.7 ns but slowed the comparator by 0.7 to 0.8 ns at tt and ss_hot, which temp_drift cannot afford (plain channel runs, drawn cell with the device edited). Open.

Register B loaded too late after code 111
   With the kit cells simulated from the kit's plain netlists, func kept every out edge at every corner. With each kit cell's extracted netlist in the clock generator, the DAC and the logic, func at ss_hot lost the out edge of the code-0 period right after code 111 and of the code-16 period right after code 127 (bad_periods 2, signoff sim of func before the fix, extracted ramp, comparator and kit cells; tt kept every edge). Register B loaded on the fall of run, which the run RC delays as much as its rise. At ss_hot run falls 97.6 ns after the edge after code 111 (func after the fix, which leaves run as it was), and B takes about 1.6 ns from its load clock to the sel pins, so B changed an estimated 0.8 ns before the next edge, the stale test had not settled when lost_rise sampled it, and force held the next ramp.

   A run that falls with q (run = q AND qe) would load B about 2.8 ns sooner, but run's fall would then follow q by 0.2 ns (busy's delay in the clkgen bench at tt), under the 1 ns of run_hold_margin, so it was not built. A fall delay of kit delay cells that keeps 1 ns at the fast corner (three dlygate4sd3_1 and an and2, plain runs of that chain with extracted cells) gave 1.3 ns at ff_cold and 2.1 ns at ss_hot, about 0.7 ns sooner than the RC at ss_hot, which left too little for the routed logic, so it was not built either. The clock generator now gives the logic a second copy of the ramp latch, busy = q AND qe, which rises with run and falls 0.20 ns after q (clkgen bench, tt). B loads on NOT(clk OR busy), and lost_rise still samples run, whose hold margin is unchanged. After the fix busy falls at most 94.8 ns after the edge, B holds the new code 3.58 to 8.21 ns before the next edge (ss_hot to ff_cold), and func keeps every edge at every corner (CI run of 015cca1). On the routed logic at tt B's margin is 6.04 ns, 0.51 ns less than on the synthesised logic (``make func-routed``, plain run of 015cca1).

Channel loop settles away from the settle table with extracted cells
   With the extracted kit cells in the channel and the settle runs still on the schematic ramp and comparator, func's settling error at ss_cold read 0.067% against the 0.05% row, because x's mean fell steadily over the run (signoff sim of func, ss_cold). The settle runs of ``make ic`` now simulate the extracted ramp, comparator and kit cells, as the channel's benches do, and the same run read 0.049% at ss_cold and 0.036% at tt. What remains is not only drift. x's mean dips about 0.03% below the periods around it in the second code-0 period after a code-111 period (tt and ss_cold), and func now ends on code 16 after code 127 rather than on code 0, so its first and last periods run different codes.

Supply shift at tt with extracted kit cells
   With every kit cell extracted, the supply bench at tt read 0.53 ns against the 0.5 ns row, where the kit's plain cell netlists had given 0.46 ns (CI of ea3e87e). The same commit's supply bench at tt with plain cells read 0.47 ns and with extracted ones 0.53 ns (signoff sim of supply, tt): fire to out moved from -0.07 to -0.10 ns and vth from -0.02 to -0.04 ns, while the slope's part stayed at -0.40 ns. The two parts that moved run through the out latch's gates and the DAC's decoders, whose cells now carry their own wiring, and they were not split further. supply_shift stays open, now at tt as well as at the ss corners.

Loop current moved with supply
   The supply shift at code 64 (0.93 ns at tt from 1.62 to 1.98 V, 0.25 ns step) was taken apart by the supply bench's parts: the ramp's slope rose 1.75% (-0.91 ns), its start moved -1.4 mV (+0.25 ns), and the comparator (-0.16 ns), clk to rst_g (-0.08 ns) and vth (-0.03 ns) made the rest. A settle run with current probes in the ramp cell split the slope's change into the loop current (+0.83%), the mirror's output against its reference in the slope window (+0.09%) and the ramp node's capacitance with the comparator on it (-0.60%, none without it). The loop current moved because each Csc trails x by Csc*dx/dt*Ron when it leaves x, and Ron of the W = 1 um x-side switch falls with supply (1 to 3 kOhm). The x-side switches are now W = 5 um, which balances the remaining lag against the emptying switch's channel charge: the loop current moves -0.06% (tt), +0.06% (ss_cold) and -0.11% (ff_hot) from 1.62 to 1.98 V, against +0.83%, +1.51% and about +0.8% with W = 1 um (settle runs with probes; W = 3, 4 and 6 um gave +0.13, +0.02 and -0.12% at tt).

Ramp start moved with supply
   The reset switch's channel charge and gate feedthrough into the ramp grow with vdd, so the ramp's start, extrapolated to the fall of rst_g, moved from -1.85 to -3.35 mV from 1.62 to 1.98 V (supply bench, tt, earlier comparator and DAC), worth +0.27 ns. A half-size dummy on the ramp driven by the complement of rst_g now holds the start at +2.74 and +2.64 mV, worth +0.02 ns (same bench). This part had been hiding the others, which all shorten the delay at high supply.

Mismatch
--------

``make sigma-split`` (flow/sigma_split.py) runs one short block deck per part for 30 seeds at tt, with the kit's mismatch on, and turns each part's sigma into delay sigma at code 96 (a ramp time of 76.6 ns to tap 98 and a slope of 5.53 mV/ns). The comparator's part comes from comp_offset at tap 66. The run took 761 CPU seconds (schematic, with the first comparator rework for the comparator's part).

.. list-table::
   :header-rows: 1

   * - Part
     - Block figure, sigma
     - Delay sigma at code 96
     - Budget
   * - Mirror, output against reference current
     - 0.296%
     - 0.227 ns
     - 0.23 ns
   * - OTA input offset
     - 0.81 mV
     - 0.112 ns
     - 0.15 ns
   * - Comparator input offset
     - 1.52 mV
     - 0.276 ns
     - 0.25 ns
   * - String, tap 98
     - 0.199 mV
     - 0.036 ns
     - 0.05 ns with the capacitors
   * - 2 Csc against Cr
     - 0.023%
     - 0.018 ns
     -
   * - Root sum of squares
     -
     - 0.376 ns
     - 0.4 ns

Each mismatch sample's offsets and capacitor ratios move its settled loop, and the loop takes microseconds to settle, so a sample started from the nominal settled loop is not measured at its own steady state. ``make mismatch-long`` showed it: one sample (seed 7, tt, schematic ramp and comparator) started that way moved 0.36 ns from its third and fourth periods to its last two over 3.47 us, and x's mean moved 0.31%. A plain run with seed 18 (schematic ramp and comparator, 1.47 us, build/work/mm) started the same way moved 0.31 ns over 1.1 us and was still moving; started from its own loop as below, it moved 0.015 ns. The mismatch bench therefore starts every sample from its own loop. It first solves the sample's operating point with the averaged loop's conductance at x (benches/loop_average.spice, the same element that the settle bench starts from), then adds to each loop node the nominal gap between that point and the settled switched loop, which the settle bench prints and ``make ic`` tabulates (gap_x and so on in build/ic/nepramp_ic.spice), and starts the transient there with the conductance off.

With that start, ``make mismatch-long`` (the same seed, now from its own loop) moved 0.045 ns over the 3.1 us between its first two and its last two periods, and x's mean 0.03% (831 s of simulation). A first ``signoff sim`` of the mismatch bench (tt, extracted ramp and comparator, 30 samples) read settling errors of 0.0001 to 0.012% on 29 samples and 0.049% on sample 21. Sample 21's deck, rerun for 1.47 us with sign-off's settings, showed that its start was not right: x's mean fell 0.27% over 1.1 us with a time constant of about 0.7 us, and its delay rose 0.09 ns. Its log showed why. Gmin and source stepping had failed on its operating point, and ngspice's transient fallback had stopped short of the loop's own point (sample 3's had fallen back too, in the transient's initial point, and landed right). Initial guesses at the nominal averaged loop (.nodeset) made the fallback come in four other samples instead, one of them 2% off. A shunt of 1 TOhm from every node (``.option rshunt``) let every sample's operating point converge in plain runs of seven samples' decks, and moved x by under 1 uV. With it, ``signoff sim`` of the mismatch bench read settling errors of 0.0004 to 0.020% (sample 21 the largest), no fallback in any sample, and delay_sigma of 0.476 ns, against 0.556 ns in the last CI run with the nominal start. The nominal start had added a spread of its own. The likely reason, not tested apart, is that until the loop corrects vgp, the ramp's mirror units run at the nominal gate voltage, so their own threshold error reaches the ramp in full rather than as a ratio to the reference unit.

``make sigma-split-drawn`` runs the same split with the drawn ramp and comparator (their extracted netlists from ``signoff extract``): mirror 0.210% (0.161 ns), OTA 0.81 mV (0.112 ns), comparator 1.781 mV (0.322 ns), string 0.036 ns and capacitors 0.018 ns, 0.379 ns in all. The drawn comparator's offset sigma is 17% above its schematic's. The whole channel's 0.476 ns leaves about 0.29 ns in quadrature that the split does not hold; the split has no part for the comparator's delay or for the clock generator's and the logic's paths, and with 30 samples each sigma is uncertain by about 13%.

Drawn comparator
----------------

The comparator is drawn with Magic by layout/nepramp_comp.tcl. The first pair is four 25 um fingers a side in one row, ordered AABBBBAA so that both drains see the same diffusion, with dummy islands at both ends, and its load resistors sit beside it as dummy, A, B, dummy strips. Stage 2's pair is ABBA with dummies. Every tail and cascode is drawn as 8 um fingers in one row, and xrb as eight series strips. signoff/comp.toml passes DRC and LVS, takes 9208 um2, and holds the comparator's supply current to the architecture's 150 uA (123 to 141 uA over the corners, extracted).

The layout adds 15.1 fF to ramp, 16.8 fF to vth, 22.3 and 22.8 fF to d1a and d1b, and 2.2 fF to fire (extracted netlist). Most of it sits on the high-resistance stage outputs, so the drawn comparator is 0.6 to 1.1 ns slower than its schematic (comp bench, every corner). The fingers also carry less current than the single devices that the schematic gives: at tt the drawn cell draws 133 uA against 146.5 uA, because three 2 um fingers of xmn1 carry about 14% less than one 6 um device in the kit's width bins. The schematic alone draws 153.8 and 156.2 uA at ss_hot and ss_cold.

The comparator's benches (comp, comp_supply and jitter) feed vth as the channel does, from benches/dac_string.spice: the whole 128-unit string of the DAC's own res_high_po units on vref (0.6 V through 1 kOhm with the channel's decoupling), taps 2, 66 and 113 through their leaf switches onto one bus, and the column switch to vth. A bench selects a tap by driving its leaf gate through 1 kOhm. Against the DAC itself (benches/dac_thevenin.sp, plain runs at every corner), each tap's level agrees within 0.003 LSB and its Thevenin resistance within 0.003% at 1 kHz and 0.64% at 10 MHz. At 100 MHz the model's impedance is 12 to 32% high, because it leaves out the DAC's idle leaves and columns. The comp bench reads each tap's level and resistance at the corner before its transient and uses them for its crossings and for vth_cin_ff. The earlier benches fed vth from taps of a 30 kOhm string at 0.6 V (tap 66 behind 7.49 kOhm), which overstated the bow about threefold. The drawn comparator gives (comp bench, signoff sim of signoff/nepramp.toml at every corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at tap 66
     - Spread over taps 2, 66, 113
     - vth bow
     - Ramp-side input
     - Supply current
   * - tt
     - 3.24 ns
     - 0.06 ns
     - 0.16 LSB
     - 203 fF
     - 129 uA
   * - ss_hot
     - 5.18 ns
     - 0.24 ns
     - 0.30 LSB
     - 231 fF
     - 140 uA
   * - ss_cold
     - 3.40 ns
     - 0.25 ns
     - 0.04 LSB
     - 207 fF
     - 135 uA
   * - ff_hot
     - 2.90 ns
     - 0.23 ns
     - 0.21 LSB
     - 203 fF
     - 124 uA
   * - ff_cold
     - 1.59 ns
     - 0.91 ns
     - 0.08 LSB
     - 184 fF
     - 121 uA

At ff_cold the spread over taps comes from tap 2 (0.68 ns), where the comparator trips on the fired side of code 0's threshold (see code 0 at ff_cold). With tap 113 now 96 mV below the ramp's 0.57 V peak, fire is still high 3.5 ns after the ramp empties at tt and the ss and ff_hot corners (fire_idle_v 1.57 to 1.68 V at 319.5 ns, falling at 319.67 ns at tt), which is the comparator's slow recovery behind reset_memory. No row reads that figure.

Crossed corners
---------------

``make crossed`` (flow/crossed.py) runs each block's shortest bench (clkgen, dac, comp, loop, startup) in plain ngspice where the locked corners do not reach: ss at -40 C at both 1.62 and 1.98 V, ff at 125 C and 1.62 V, ss transistors with low resistors and capacitors (1.62 V, 125 C), and ff transistors with high ones (1.98 V, -40 C). Each figure is held to its row. All 55 figures were met (schematic, the blocks as they stand, one run on one core, about 65 minutes beside other runs). The tightest were vth_settle_down at 3.50 ns (ss, -40 C, 1.62 V) against 4.0 ns, fire_to_out_shift at 0.108 ns against 0.15 ns at the same corner, and the phase gap at 1.27 ns (ff, 125 C, 1.62 V) against its 1.0 ns floor.

Delay model
-----------

The model (model/) gives the delay of code n as clk to rst_g, plus the ramp's time to vth(n), plus the comparator's delay from the crossing to fire, plus the vth input's RC pull, plus fire to out. The loop current is 2 Csc f (vref at the pin plus the OTA's offset)/(1 - a/2), with a fitted residual of about -0.9% at tt. The ramp's time is its charge over the mirror's current, with C from an AC sweep of the ramp node, plus two terms that the AC sweep misses and that are fitted to five crossings at a stiff vth: the comparator's ramp-side input takes extra charge as its pair nears balance (about 16 fC over about 130 mV at tt), and the mirror's current steps about 0.4 to 0.5% down at the falling clock edge. A first cut with C(v) from the AC sweep alone was 0.9 ns off between 0.14 and 0.28 V. The comparator's delay is quadratic in the crossing level. vth(n) comes from a DC sweep of the DAC at the pin, so a wiring slip in the DAC shows in the model's DNL.

``model`` (flow/model_bench.py) runs the block decks (benches/model_dac.sp, model_ramp.sp and model_mirror.sp, 48 to 81 CPU s a corner) through sign-off's header and netlist, fits the model, runs the extracted channel at code 96 (benches/model_chan.sp) and prints the model's error. ``model_fit`` stops after the fits and prints the model's own figures, and the planted DAC fault is aimed at its DNL. In signoff sim of the model bench at each corner (extracted ramp and comparator, build/work/model), the model was 0.134 to 0.185 ns early at code 96 against the 0.3 ns row, and its INL over codes 0 to 111 was 0.22 to 0.39 LSB (ff_hot the worst), against the 0.5 LSB stretch row. The early bias is the same at every corner and has not been traced; the model leaves out vth's settling after the DAC switches and the logic's loads. It has no term for the previous period's code (reset_memory) or for jitter.

The model also gives the delay's spread across channels. ``make spread`` (flow/spread.py) fits the model at tt through sign-off's netlists (model_fit, extracted ramp and comparator), runs the sigma split's five block decks for 30 seeds each with the drawn cells extracted, and takes each block's sigma as the sigma of one model parameter: the mirror ratio, the OTA's offset, the comparator's offset, Csc against Cr, and a tap's offset. The string's sigma is measured at tap 98 and scaled to each tap as the square root of k(128 - k). The model's own sensitivities then give the delay sigma at every code, with the parts taken as independent.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 16
     - 48
     - 64
     - 96
     - 111
   * - Delay sigma across channels, ns
     - 0.339
     - 0.335
     - 0.345
     - 0.358
     - 0.387
     - 0.403

The block sigmas were mirror 0.211%, OTA 0.81 mV, comparator 1.781 mV, string 0.199 mV at tap 98 and 2 Csc against Cr 0.023% (``make spread`` at tt, about 620 CPU s of block runs, mostly the comparator's seeds). The comparator's offset sets a floor of 0.33 ns at every code, and the mirror's part grows with the ramp's length. At code 96 the model gives 0.387 ns against the split's own 0.379 ns, whose sensitivities are fixed numbers. Both leave out the comparator's delay and the edge paths, which is why the whole-channel mismatch bench reads more (0.476 ns in the last CI run).

Jitter estimate
---------------

ngspice's devices are silent in a transient, so benches/jitter.sp estimates the jitter at code 111 from .noise. It first checks that a res_high_po resistor makes its 4kTR noise (ratio 1 at every corner). The comparator is biased as in the channel, with its ramp input held by a DC sweep where the last stage balances and its vth input on tap 113 of the string model (benches/dac_string.spice: the string's units, the leaf and column switches, and vref through 1 kOhm). The noise at the last stage's outputs, divided by the AC gain from the ramp node, is integrated from 1 kHz to 1/(2 td), where td is the comparator's delay at tap 113 in the same bench, and divided by the ramp's slope. The clock generator's five edge gates are held at their switching points and their noise is divided by their output slopes, which overstates their part. The estimate leaves out the ramp's own noise (the mirror's and the kT/C of the reset), which the architecture budgets at about 25 and 8 ps.

In signoff sim of the jitter bench at each corner (extracted comparator, string model), the estimate is 31.4 ps at tt, 29.7 ps at ss_hot, 22.1 ps at ss_cold, 50.5 ps at ff_hot and 42.1 ps at ff_cold, against the 40 ps stretch row. The comparator's part dominates (18.8 to 48.2 ps), the string's is 11.7 to 15.1 ps and the clock generator's under 0.5 ps. The earlier tap model of two resistor legs gave the same figures within 0.3 ps, though its tap sat up to 2.2 mV off the DAC's at ss_hot and ff_cold. At ff_hot the gain from the ramp to the last stage falls to 20 (56 at tt), so the later stages' noise weighs more, and at ff_cold the comparator's 1.38 ns delay widens the band to 363 MHz. With the ramp's budgeted parts added, tt would be about 41 ps.

Control logic
-------------

The logic bench (flow/ctrl_bench.py) runs eight cases in Icarus on the RTL and on the synthesised netlist with the kit's functional cell models, and compares sel, selb, arm and force_reset with a reference model written apart from the RTL (rtl/tb/nepramp_ctrl_model.sv) at six points in every period. A stand-in for the clock generator raises run and busy 3 ns after each rising edge, drops run 4 ns after the code's crossing, or where a case says, and drops busy 2 ns before run. The cases are the first period after reset, a code sequence, run's fall swept from 2 ns before to 2 ns after the rising edge, busy's fall swept the same way, a lost fire at code 111, codes 112 to 127, bias_ok lost for three periods and for one, and rst_n asserted mid-period. Where busy or run falls within 1 ns before the edge, the model keeps both legal outcomes until a check picks one.

The first cut of the logic failed 3 checks, all on the RTL and all in the sweep (signoff sim of ctrl_bench, 0.8 CPU s). When run fell exactly at the rising clk edge, lost_rise sampled it low, so force stayed low, but load_clk = NOT(clk OR run) had a pulse of zero width and register B did not load. The next ramp then ran the code from two periods back (sel 60 where 16 was expected at 10508 ns). In silicon this is a window about one minimum pulse width wide before the edge, where B's load pulse is a runt while force stays low. The gate-level run passed only because the kit's functional models have zero-delay gates and no pulse-width checks.

The lost-fire decision asks whether B is stale rather than whether run is high. At each rising edge lost_rise samples run OR (B differs from the clamped code A that it would load), so a runt load that leaves any bit of B behind raises force, the ramp is held for that period and B loads at the falling edge as after any lost fire. A first fix that counted B's loads with a toggle flip-flop was dropped, because a load that completes just after the edge is counted in the next period and raised a second, false force (gate view, run falling 1 ns before the edge). The comparison costs ten cells. Register B now loads on busy rather than run (see Register B loaded too late after code 111), so the reference model follows two outcomes where either falls within 1 ns before the edge (the gate view's flip-flop delay): taken before the edge or after it. The bench passes all eight cases on the RTL and the gate netlist (0 failures, plain run of flow/ctrl_bench.py), and the same bench on an RTL copy that loads B on run instead reads 18 failures, all in the run sweep. The first cut's RTL and the planted clamp fault were last run against the three-outcome model (3 and 458 failures).

The reset test (flow/ctrl_reset.py) starts every register and input at X, asserts rst_n, and counts unknown output bits with clk unknown, toggling, and with the other inputs high, low and floating: 0 on the RTL and on the gate netlist. With reset never asserted it counts 16, so it sees X.

The flow (flow/ctrl_flow.py) runs the stock ORFS flow on the RTL for sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate, and times the routed result with its extracted parasitics in OpenSTA, one corner at a time. The minimum delay of run and busy from clk is 2.6 ns, under run's least rise in the clock generator bench at ff_cold and ff_hot (2.69 ns, CI run of 2001564); busy rises from 8 ps before to 95 ps after run, and at least 2.97 ns after clk (func at every corner, clean-clone CI run of c149c79). Their maxima, 98 ns for run and 95.5 ns for busy, come from func at every corner: after code 111 run falls at most 97.6 ns and busy 94.8 ns after the edge, both at ss_hot (signoff sim of func with the extracted ramp, comparator and kit cells), and the project rows run_fall and busy_fall hold every corner to the SDC's figures. Register B's load clock is a generated clock on the gate that joins clk and busy. OpenSTA takes that clock's edge from clk's falling edge, so it does not time B's load after busy's fall; b_load_margin, read in func, covers that path instead. The worst setup slack is 0.669 ns (slow corner, run into lost_rise through the stale test), the worst hold slack 0.108 ns (fast corner), with no routing or antenna violation (plain run of flow/ctrl_flow.py on the present RTL). With run's maximum at 95 ns the earlier logic had 3.59 ns of setup slack.

``make func-routed`` (flow/func_routed.py) runs func at tt on the routed logic instead of the synthesised netlist. The flow's netlist with its clock tree and buffers is turned into a subcircuit of kit cells, each routed net's capacitance from the flow's SPEF is lumped to vss (121 nets, 223 fF), and its 26 flip-flops start in the same armed state as the synthesised netlist's, named by their instances because the flow moves some Q outputs onto buffered nets (arm's flip-flop drives net11). The ramp and comparator are extracted. Against ``signoff sim`` of func at tt on the synthesised netlist, every code's delay agrees within 0.04 LSB, no period misses its edge, and the settling error is 0.019% (0.020%). Only code 0 right after code 111 differs by more, firing 0.10 ns later (reset_memory 0.223 against 0.358 LSB, repeat_spread 0.232 against 0.365 LSB). The routed logic's input and output buffers move register B's load 0.58 ns later, so vth stays at tap 113 a little longer while the ramp is emptied, the comparator is held overdriven for longer and trips later, closer to a normal code 0. Runs at a 0.125 ns step and trtol = 1 gave the same difference, and put the other differences of about 0.06 LSB down to the bench's step. With two clock buffers in place of 26 flip-flop clocks on clk, clk rises in 182 ps instead of 208 ps and every other period comes 3 to 5 ps earlier (282 CPU s for the routed run).

Vref step
---------

The threshold follows Vref at once, while the ramp's slope follows it only through the current source's loop, so a step on Vref moves the crossing for microseconds. ``make vref-step`` (benches/vref_step.sp, the ``vref_step`` mode of benches/delays.py) holds code 111, steps the 0.6 V source up 4% in 1 ns halfway through the fifth period and runs 8 us past the step, at tt and ss_hot side by side, with the drawn ramp and comparator extracted (flow/longrun.py with --drawn). It counts lost periods, periods with two out edges, out pulses under 5 ns and edges more than 0.5 LSB from the settled delay before the step.

.. list-table::
   :header-rows: 1

   * - Run
     - Lost, double, runt
     - Least width
     - Worst shift
     - Back within 0.5 LSB
   * - tt, 4% step
     - 0, 0, 0
     - 5.22 ns
     - +4.49 LSB
     - 2.23 us
   * - ss_hot, 4% step
     - 7, 0, 7
     - 3.32 ns
     - +4.49 LSB
     - 3.53 us
   * - ss_hot, 2% step
     - 1, 0, 1
     - 4.95 ns
     - +2.40 LSB
     - 2.53 us
   * - ss_hot, 1.5% step
     - 0, 0, 0
     - 5.42 ns
     - +1.80 LSB
     - 2.23 us
   * - tt, 1.5% step
     - 0, 0, 0
     - 7.38 ns
     - +1.73 LSB
     - 1.53 us
   * - ss_hot, 24 mV over 4 us (6 mV/us)
     - 0, 0, 0
     - 5.20 ns
     - +2.09 LSB
     - 5.93 us from the ramp's start

The first period after the step crosses about 3.5 ns later at 4%, because vth rises by about 3.8% within 10 ns while the slope has not moved. The slope then recovers with a time constant of about 0.85 us at tt and 1.5 us at ss_hot (a rough fit to x's mean). At ss_hot code 111 then fires up to 95.7 ns after its edge. out rises, the ramp is emptied, and out falls at the next edge 3.3 ns later, but run, which reaches the logic through its RC delay of at least 1 ns, is still high at that edge, so the logic takes it as a lost fire and holds the next ramp. This runt and lost pair came every other period for about 1.4 us. An edge at 95.54 ns was followed by a normal period, and edges at 95.67 ns or later by a lost one. No run gave a second out edge in a period. A 1.5% step (9 mV at the source) and a 6 mV/us ramp kept one edge of at least 5 ns in every period at both corners, the ramp with 0.12 ns to spare, so the datasheet limits Vref steps to 1.5% and its slew to 5 mV/us. The step's sign and its place in the period were not varied, and ss_cold and the ff corners were not run. Each run took 720 to 990 CPU s (93 to 115 s a simulated microsecond).

Zero bias and a stopped clock
-----------------------------

``make restart`` runs the channel at tt from every node at zero, with a 1 us supply ramp, code 64, reset released at 1.2 us, and the clock stopped from 12.02 to 22.02 us, for 40 us (schematic blocks, 6342 s of simulation with CI sharing the machine). bias_ok rose at 8.33 us, and the first output edge of the settled delay (53.96 ns) came at 10.20 us. bias_ok fell at 13.39 us, 1.4 us into the stop, and out rose as it fell and stayed high through the stop. After the restart out came about 1 ns after each of the first three clock edges, before arm fell, and the first edge of the settled delay came at 37.5 us, 15.48 us after the restart. One more pulse came at 0.5 us, during the supply ramp and before reset was released. The run counted these 4 false edges (a delay more than 2 ns from the settled one) and no pulse narrower than 5 ns. The first cut's circuit had given no false edge in the same run. A shorter run shows the cause (plain run at tt from the settled start, code 64, clock stopped at 0.32 us, extracted ramp and comparator, build/work). With the clock stopped the loop current decays over microseconds (vgp rises from 0.477 to 0.584 V by 2.5 us). The third stage's resting level falls with its current (d3a from 1.17 to 0.58 V), so the output pull-down, whose gate is d3a, loses its drive before the copied pull-up does, u rises and fire goes high at 2.07 us, 0.4 us after bias_ok falls, with the ramp held at zero and vth at tap 66. The leak that holds fire low is switched on only once the bias is nearly gone (nb still 0.65 V, k at 0.02 V). When the clock restarts, arm is still high until bias_ok's synchroniser and the settle counter have seen it low, so each of those edges clears out and fire sets it again at once. Gating the ramp latch's set with bias_ok, or switching the leak on at a larger share of the bias, would remove these edges; neither is built. Open.
