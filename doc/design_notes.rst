Design notes
============

These notes keep each design failure met while building the channel, with its cause and its fix, and the cost of simulating the channel. Every figure here comes from a schematic simulation unless it says otherwise, and names the bench and corner that made it. No layout has been drawn yet, so no figure comes from an extracted layout.

Simulation cost
---------------

The whole channel holds about 1,390 MOS devices, and the control logic's 57 kit cells account for 905 of them. The first whole-channel run (func at tt, default solver options, 1 ns maximum step) took 640 CPU seconds for 4.27 us, about 150 s for each simulated microsecond, against the 40 s that the architecture's budget assumed. Each accepted time point costs about 90 ms, which is device evaluation and not step count.

Solver settings were measured on the same 0.4 us run of the channel from zero bias at tt, three runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time for 0.4 us
   * - default sparse solver, 1 ns step
     - 67 s (clock generator still empty)
   * - KLU, 1 ns step
     - 32 s (clock generator still empty), 70 s with every block
   * - KLU and device bypass
     - 60 s
   * - KLU, bypass and a 3 ns step
     - 51 s

The whole-channel benches use KLU with a 1 ns maximum step and no device bypass. A 2 ns step with bypass lost output edges (see below), so the faster settings are not used.

The CI run of ``make ci`` on a clean clone took 51 minutes on 8 cores, 46 of them in the sign-off run, against an aim of 30. Each bench's wall time there, with eight runs sharing the machine, was:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total s
     - Longest s
     - Simulated us a run
   * - func
     - 5
     - 2151
     - 544
     - 4.27
   * - gain
     - 5
     - 1796
     - 432
     - 3.77
   * - dnl
     - 1
     - 1373
     - 1373
     - 14.27
   * - mismatch
     - 30
     - 8724
     - 324
     - 3.37
   * - drift
     - 3
     - 1893
     - 696
     - 2 x 3.37
   * - supply
     - 5
     - 3029
     - 740
     - 2 x 3.37
   * - power
     - 1
     - 391
     - 391
     - 4.05
   * - clkgen, dac, comp, loop, startup
     - 25
     - 2203
     - 212
     - block benches

Under that load the channel ran at 86 to 127 CPU seconds a simulated microsecond (mismatch and func at tt), and at about 150 alone on a busy machine in the first run. The mismatch bench is the largest share (30 runs) and dnl the longest single run. The logic's transistor count is the main cost, so CI will not reach 30 minutes without a lighter logic netlist or fewer lead-in microseconds.

Design failures
---------------

Comparator too slow
   The first cut took 4.1 ns from the crossing to fire (comp bench, tt). The 1.5 mV offset target forces a first pair of about 130 um\ :sup:`2`, whose drain capacitance and the second stage's input make the first stage slowest. Current was moved into the first stage and the later stages were shrunk, which gave 3.1 to 3.2 ns at tt. The 2 ns budget is still missed. It shortens the code-111 window but is common to every code, so it moves d(0) and not the gain.

Comparator offset coefficient
   The kit's mismatch coefficient of about 10.9 mV um is per device, so a pair's difference is about 15.4 mV um. The stages were resized for that, and the offset sigma is 1.33 mV over 30 samples (comp_offset bench, tt).

Comparator input current bows the threshold
   The vth-side input looked like 50 fF (0.49 LSB of bow at mid-scale), from the vth device's Cgd multiplied by the first stage's gain and its Cgs as the tail follows the ramp. The pair's wells were moved to vdd, and two small MIM capacitors from each input to the opposite first-stage output neutralise most of the rest, leaving 3.7 fF at tt. Because the cancelled term follows the first stage's gain, the residue is -32 fF at ss_cold and +37 fF at ff_hot (comp bench). This is still open at the corners.

Comparator input loads the ramp differently with temperature
   The comparator's ramp-side input adds about 0.22 pF to the 1.71 pF ramp capacitor at tt, and that capacitance changes with temperature and process. With the comparator in place, the ramp slope against its settled value was 0.999 at tt, 0.90 at 125 C, 0.858 at ss_hot and 0.963 at ff_hot (settle bench). Without the comparator the current source and ramp hold within 0.4% from -40 to 125 C. This is open, and it is the largest threat to gain_error and temp_drift at the corners.

Comparator supply shift
   The comparator's delay moves by -129 ps from 1.62 to 1.98 V at tt (comp_supply bench), against a budget of 50 ps. Tying the later stages' wells to their sources reversed the sign (+77 ps) and cost 0.4 ns of delay, so the wells stay on vdd. Open.

Comparator bias copy of another mirror unit
   The comparator was sized for one mirror unit of W = 6 um, L = 4 um, while the ramp's mirror uses units of W = 10 um, L = 10 um. The copy would have carried about 1.5 times its design current. The comparator's bias copy now uses the ramp's unit and its cascode.

DAC settling
   Every node of the tap tree hangs on some tap through switches that are on, so 0.6 to 0.8 pF of tree capacitance loads the string, and the string's own RC sets the slow tail after a code step. Wider switches made it slower. The string was lowered from 33 kOhm to 12 kOhm (47 uA from the vref pin), which brought the down step from 8.8 to 5.7 ns and the up step from 22.9 to 16.3 ns at tt (dac bench). The 4 ns budget is missed. Only a large down step to a low code is time-critical in the channel, because an up step has a whole period to settle. func's reset_memory_lsb measures what remains in the channel.

Clock generator phase gap moved with supply
   A kit inverter receiving the gap's RC switches at a level set by its PMOS threshold, so the gap was 4.7 ns at 1.62 V and 2.3 ns at 1.98 V (clkgen bench, ss_cold). A custom inverter that switches near 0.4 of vdd at every corner replaced it. The gap still spans 0.94 ns (ff_cold, plain ngspice run) to 1.96 ns (ss_cold), so ff_cold misses the 1.0 ns lower bound.

Clock generator edge pulse too short
   A kit delay cell gave a pulse of 0.12 ns, so an out latch that powered up set was never cleared. The pulse is now timed by an RC and the custom receiver.

Clock generator edge-path supply shift
   clk to rst_g moved 0.150 ns from 1.62 to 1.98 V at ss_cold because the set gate was a nor3 with three series PMOS. The set term moved into an a21oi_4, giving 0.114 ns. fire to out moved 0.148 ns through a nand3, and a nand2 gives 0.120 ns.

Start-up path placement
   A start-up that pulled vgp alone left the OTA, whose tail is a copy of the loop current, slewing for 30 us or more. The start-up now lifts the OTA's first-stage output while the vref side of the pair is starved, so it sits in the OTA.

bias_ok without a reference
   After power-up without vref the loop current decays only slowly (19 to 43% of nominal after 40 us), so the current detector alone would raise bias_ok. The detector now also needs vref present.

bias_ok rose before the current had settled
   bias_ok rose at 1.15 us while the current reached 1% of its final value only at 7.6 us (startup bench, tt), so the logic's 16-period qualification would have armed the channel about 5 us early. A timer now sits behind the detector: a copy of about a hundredth of the loop current (two W = 1 um, L = 15 um devices in series) charges a 1.8 pF MIM capacitor, and the detector empties it at once while the current is absent. bias_ok now rises at 8.1 us against a settling time of 7.6 us at tt, 13.9 us against 10.7 us at ss_cold and 6.2 us against 7.7 us at ff_cold (startup bench), where the 16 qualified periods still put arm at about 8 us. The settled-state table starts the timer expired, at vdd, because a settled run of 8 us ends before the timer does at cold corners.

Output edges lost in a 2 ns step
   With a 2 ns maximum step and device bypass, func at tt and gain at ss_hot lost one output edge in a few periods. The saved waveforms showed the ramp latch's q falling in a straight line between two accepted points 2 ns apart while fire, held and out never moved: the latches had resolved inside one step. A 1 ns step without bypass lost no edge in the same bench (func at tt, schematic), and the benches keep those settings.

Out latch and ramp latch race
   The ramp latch was reset from out itself through a nor3, whose threshold sits below that of the out latch's feedback nand2. A slow fire (the first period after a large upward code step at ss_hot) could half-raise out, empty the ramp and withdraw the set term before the out latch had closed. The ramp latch is now reset from the latched state (oqn, inverted), so the ramp runs until out holds.

OTA current
   A 200 kHz crossover with gm*Rsc in the loop asks for a first-stage gm of about 3 uS, so the OTA runs a 0.39 uA tail, 12.6 uA in its second stage and 0.6 uA of start-up pull-up, 13.5 uA in all against the 30 uA budgeted in the architecture's block table.

Logic synthesis
   Yosys mapped register B's clock gate, NOT(clk OR run), onto a low-power isolation cell. The flow excludes the kit's lpflow cells. ``force`` is a SystemVerilog keyword, so the logic's port is force_reset, wired to the channel's force net.

bias_ok detector blind at -40 C inside the channel
   In the channel the DAC draws 47 uA through the 1 kOhm reference source, so vref sits at 0.553 V instead of 0.6 V. The detector's vref-present NMOS (W = 20 um, L = 1 um) then sinks only 0.27 to 0.68 uA at -40 C (L 1 tables at ss_cold and ff_cold), no more than the detector's pull-up, so kb stalled at 1.17 V and bias_ok stayed low: the drift bench's -40 C run at tt and the supply bench's 1.98 V run at ss_cold gave no output edge at all. The device is now W = 200 um, which gives 2.7 uA at ss_cold, and the operating point at 1.8 V and -40 C shows kb at 8 mV and bias_ok high (drift bench, tt, cold run). It stays off with vref absent, and bias_ok stays low without vref at ff_cold (isrc_restart bench).

Gain error centred between corners
   With Cr sized at tt by the settle bench, the whole channel's gain error was -1.4 to -1.7% at tt (func bench, between codes 16, 80 and 111) and +1.7% at ss_hot (gain bench), so function_tt read 1.88 LSB against its 2 LSB limit. Cr was raised by 0.9% (29.38 um square) to put the two corners either side of zero. The spread itself comes mostly from the comparator's ramp-side input capacitance, which is still open.

Output edges still lost
   With the 1 ns step, CI's sign-off run still lost output edges: one period in gain at tt, one in func at ff_hot, four in func at ff_cold, several in dnl at tt and in three mismatch samples, and every code-64 or code-96 edge at ff_cold in drift, supply and gain. The delay of one code also varies by up to 0.9 ns from one period to the next. The saved waveforms of a lost period (func at tt, 2 ns step) show the ramp latch's q node rising over about 15 ns, because a nor3_1 with three series PMOS drives the run RC (25 kOhm and 75 fF) and the a21oi_4 input, and then collapsing inside one accepted step just as the comparator starts to switch, with no fire, held or force edge recorded. Two attempts are recorded so far: resetting the ramp latch from the held out latch (no lost edge in func at tt with a 1 ns step, but the CI losses above remain), and the 1 ns step without bypass (fewer losses, not none). Still open. The next steps are to buffer q ahead of the run RC so that it switches in a gate delay, and to compare a tighter truncation tolerance (trtol) on the same period.

Settled-state table misses process at the other supply
   The supply bench moves vdd inside its deck, and the settled-state table picks its row by supply and temperature only. At ss_hot, for example, the 1.98 V run starts from the ff_hot row, so the loop starts 0.6 to 1.7% off and the ss and ff supply figures (2.2 to 16 ns) are not valid, as their printed settling errors show. The table needs rows for each process at the other supply. The tt figure, 1.06 ns against 0.5 ns, starts settled (0.087%) and is a true miss, from the comparator and the edge paths being slower at 1.62 V.

Zero bias and a stopped clock
-----------------------------

``make restart`` runs the channel at tt from every node at zero, with a 1 us supply ramp, code 64, and the clock stopped from 12.02 to 22.02 us, for 40 us (schematic, 2970 s of CPU). bias_ok rose at 8.3 us and the first output edge came at 10.21 us, within 0.11 ns of the settled 55.43 ns. bias_ok fell 1.4 us after the clock stopped, no output edge came during the stop, and the first output edge after the restart came 15.29 us (153 periods) later. The run counted no false edge (a delay more than 2 ns from the settled one) and no pulse narrower than 5 ns. A first run of 36 us ended before the output came back, so the run was lengthened.
