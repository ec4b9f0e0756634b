Design review
=============

The architecture plan was reviewed before any design work, by reading and
arithmetic only, and the first cut was reviewed again from its netlists and
waveforms. The table keeps each failing case, its severity, the fix or the
reason for none, and the test or run that covers it, numbered as in the
design review: rows 1 to 13 for the plan, rows 14 to 25 for the first cut
and the plan's changes, and the minor findings as rows 26 to 30. Whether a
covering row is met is reported by the sign-off run and the README, not in
this table. Where a covering test is not built yet, the row says so, and you
should treat that case as open. The benches named for rows 14 to 25 were
last run together in the sign-off run of commit 761afab, whose figures are in
the README's results table, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter capacitor sat beside the 300 pF load, leaving vpump with
       about 0.2 pF. Each cycle's charge then reached vout at once, giving
       320 to 520 uVpp at every corner and settling slower than 150 us.
     - serious
     - The reservoir MIM is placed at vpump, ahead of the res_xhigh_po
       resistor in hr_filter.
     - ripple_uvpp of the steady bench at every corner. Whether the ripple
       row is met is reported by the sign-off run, not in this table.
   * - 2
     - The output time constant is about 434 cycles, so the drift over the
       last 50 cycles is about 0.077 times the preset error. A preset from
       the model alone, good to 3%, leaves about 13 mV of drift against the
       1 mV rule.
     - serious
     - The steady bench (scripts/steady_bench.py) settles the nodes from
       the model's equations in a transistor run with the on-chip
       capacitance only, copies every node at the same clock phase into the
       300 pF run with uic, and prints the preset error beside the drift.
     - steady_settled at every corner. A copy of the bench with the preset
       moved by 50 mV (STEADY_PRESET_SHIFT_MV=50) reported 4.19 mV of drift
       on the first cut at tt.
   * - 3
     - The controller's flops and clock-gate latch are bistable at DC, so
       their state at time zero is whatever the operating point gives. A
       synchroniser starting at "disabled" was expected to pull vpump down
       with en high and spoil the drift.
     - serious
     - en low clears the synchroniser asynchronously. dis is formed from en
       and the phase generator's late output, so a synchroniser that starts
       disabled only parks the pump for two cycles and cannot pull vpump
       down while en is high.
     - The steady bench fails if its log shows the transient operating-point
       fallback or if dis is not low in the first cycle, and prints dis and
       clk_run of the first cycle.
   * - 4
     - A chain delay spreads from about 0.7 times its tt value at ff_hot to
       1.6 times at ss_cold. Opening W2 from a long delay closes it after W1
       at ss_cold, and the difference of two delays leaves about 1 ns.
     - serious
     - W2 is nested in W1 and formed from the chain tap a and not late, so
       its width comes from one chain delay.
     - The phase bench (benches/phase.sp) at every corner: phase_guard,
       phase_w2_guard_open and phase_w2_guard_close.
   * - 5
     - After shutdown n1 to n4 stay charged while vpump and vout go to
       ground, with n4 near 5 V at ff_hot. A well on vpump, or a deep n-well
       on vout or vpump, then forward-biases by several volts.
     - serious
     - The output switch takes its well from a selector (the higher of n4
       and vpump). Stages 1 to 3 tie their deep n-well to the next node up
       and stage 4 ties its own to the selector output, never to vout or
       vpump.
     - fwd_bias_v of the startup bench and of the discharge bench, at every
       corner, for every MOS junction. The well and tub junctions are
       estimated capacitances for now (see the design note "Kit well diodes
       stall the simulator"), so their forward bias is not in the figure and
       this row stays partly open.
   * - 6
     - dis could rise only after en had passed the synchroniser. With the
       clock stopped low or high before en fell, dis never rose and vout
       stayed near 5.5 V.
     - serious
     - en low forces clk_run high through the clock gate, and dis is
       (not en) and late, so the discharge needs neither a clock nor a
       timer.
     - The discharge bench, and the discharge_stop_high and
       discharge_stop_low benches, where the clock stops before en falls,
       at every corner. The logic-bench cases are not built yet.
   * - 7
     - At the default reltol of 1e-3 the tolerance on the 5.5 V output is
       about 5.5 mV, far above the ripple and drift limits.
     - serious
     - The steady deck runs at reltol 1e-6.
     - The steady bench at reltol 1e-6, and ``make reltol``, which runs it at
       tt at 1e-6 and 5e-7 and prints both. The pair made on commit 761afab
       (README, CPU time) moved the ripple by less than 0.01 uV and the
       drift by 0.0025 mV.
   * - 8
     - A whole-circuit cycle needs 800 to 1,500 time points, which puts 200
       cycles at 4 to 13 minutes and CI at 20 to 65 minutes. A chain of about
       100 minimum inverters would also draw about 10 uA.
     - serious
     - The delay chain is built from long-channel stages, and the budget is
       0.5 s a cycle on one thread.
     - The 20-cycle timing run of the whole circuit, recorded in the README
       with its figure.
   * - 9
     - Stopping clk_run low parks the phases in transfer state 00 with half
       of the switches on. Where the output switch is among them, dis drains
       n4 and the restart kicks it about vdd below ground.
     - serious
     - clk_run stops high, in the clock gate and when en falls, so the
       phases park in the all-off state (W1 high, W2 low).
     - The disable and restart of the startup bench, the stopped-clock
       discharge benches and the phase bench's cut-short disables
       (phase_cut_parked). The logic bench is not built yet.
   * - 10
     - The output discharge had no limit, and the startup bench only emptied
       about 10 pF. A device that just clears 10 pF in 2 us needs about
       60 us for 300 pF, and every locked row would still pass with vout
       near 4.8 V after disable.
     - serious
     - dis pulls vout directly as well as vpump. The project's own rows
       require vout at most 0.1 V 100 us after en falls (300 pF preset at
       the steady output, no load), junction forward bias at most 0.3 V in
       the startup and discharge benches, and at least 4.0 V at the end of
       the startup bench's restart, all at every corner.
     - The discharge bench and the startup bench.
   * - 11
     - The plan placed a long-channel fallback delay in hr_ctrl, but
       synthesised SystemVerilog cannot build a delay.
     - serious
     - dis is timed by the phase generator's chain through its late output.
       The synthesised netlist holds no delay.
     - The startup and discharge benches, and discharge_stop_high and
       discharge_stop_low, which print dis_rise_ns.
   * - 12
     - The reset test expected clk_run low after reset, which is transfer
       state 00 of row 9.
     - serious
     - The test must expect clk_run high, dis high and dis_b low. While en is
       low the RTL of hr_ctrl holds clk_run high, and holds dis high and
       dis_b low once late is high.
     - Not built yet. The reset test is part of the logic bench.
   * - 13
     - reltol 1e-5 still leaves 55 uV of tolerance on the output, above the
       ripple budget, so halving it would keep moving the ripple.
     - serious
     - As row 7.
     - As row 7.
   * - 14
     - The cell was three transistors, not the specified five, and its all-off
       state could not be off: with every plate high the gate inverter's
       input sat midway between its rails.
     - serious
     - hr_stage is five transistors: the transfer nfet and a start-up bypass carry
       the charge; m1 holds the transfer gate at in from the stage's own
       node, m2 holds it up from the node above during the step, and mc
       keeps it within a threshold of in. The gate is lifted by a 2 x vdd
       kick phase for the transfer step alone. The ladder keeps nodes at
       (k+1) x vdd. The design notes ("Gate drive from the ladder nodes
       alone") show why no wiring of ladder nodes alone can tell state 10
       from a transfer step.
     - The checks of rows 15 to 17 at every corner.
   * - 15
     - The all-off and parked states were not off: about 125 fC a cycle passed
       through each of stages 1 to 3 in state 10, and a 2 us park moved 4.2
       pC out of n1 and drained n4 through the output device.
     - serious
     - In state 10 every transfer gate sits at its input, held by m1, and the
       output pfet's gate at vpump. The kick phases are low while parked.
     - state10_hold (steady.state10_dv_mv, at most 2.5 mV) and park
       (park.park_dv_mv, at most 20 mV), both on stage nodes that survive
       extraction, at every corner.
   * - 16
     - Transfer devices conducted backwards at the plate edges (105 to 351 fC a
       cycle), because the kick phases switched with the plates, not before
       them.
     - serious
     - The plates lag the kick phases by a delay in hr_clkbuf, and a kick window
       opens only once its plate has moved and closes on the undelayed
       phase.
     - phase_guard at every corner. The reverse charge through each charge-
       carrying device is a schematic run recorded in the design notes
       ("Reverse charge through the charge-carrying devices"): 14 to
       21.6 fC a cycle through the transfer devices and 60 fC through the
       output switch at tt, against 20 fC, a miss.
   * - 17
     - Junction forward bias was not only in the first edges: the well and tub
       junctions were capacitors, so their forward bias went unseen.
     - serious
     - The well and tub junctions are diodes (hr_tub, hr_pw2dn, hr_ps2dn) with the
       drawn areas and perimeters, and fwd_bias_v reads them. The p-well
       sits on the stage input because a well selector stalled ngspice
       (design notes), so the transfer device's out-side junction still
       forward-biases in start-up.
     - startup_fwd_bias, discharge_fwd_bias and the stopped-clock forward-bias
       rows at every corner.
   * - 18
     - The clock buffers drew 108 of the 116 uA: sized for 8 pF where the load is
       the MIM in series with a small stray.
     - serious
     - The plate drivers are sized for the stray and the plate's bottom plate (W
       4/8 um last stage), and the kick drivers for their 25 to 90 fF
       capacitors.
     - steady.idd_ua and the steady bench's supply current of each block
       (controller, phase generator, buffers, pump input) printed beside
       the plan's budget, at every corner.
   * - 19
     - The ripple figure was drift: 152 of the 146 uV at tt was the trend across
       the cycle.
     - serious
     - The settled preset of row 2, and ripple taken within each of the last 10
       cycles after the line through the cycle's two ends is removed.
     - ripple at every corner.
   * - 20
     - The noise bench's parked state was partly on, and R_f's noise was left out
       because the kit's res_xhigh_po body is silent in .noise.
     - serious
     - The parked state of row 15, and the noise bench adds R_f's thermal noise
       from its own .ac transfer impedance (scripts/noise_rf.py) in
       quadrature to the .noise total.
     - noise (stretch, tt), which prints both parts and says that the figure is an
       estimate.
   * - 21
     - State 10 is entered from both sides, so a gate driven only in the
       neighbouring states would float at its on level in one of the two
       windows.
     - serious
     - m1 drives every transfer gate to its input in both state-10 windows and
       while parked; the kick reaches the gate only inside the transfer
       step.
     - phase_guard and state10_hold at every corner.
   * - 22
     - A series stack, as the study's phases read, breaks the stray budget (about
       86 uA at 120 fF a stage).
     - serious
     - The ladder keeps nodes at (k+1) x vdd: odd plates on W1, even plates on W2
       inverted, one C_T a stage.
     - steady.idd_ua and the block supply currents of the steady bench.
   * - 23
     - A disable can cut a low phase of clk_run to a few nanoseconds, and a short
       en pulse may leave dis low.
     - serious
     - A kick window needs its plate to have moved, so a cut-short low phase
       shorter than the plate delay opens none; the phases park in 10 with
       a full-width last W2.
     - phase_cut_guard and phase_cut_parked at every corner. The logic-bench cases
       are not built yet.
   * - 24
     - Device currents can't be probed on the extracted core.
     - serious
     - The rows that must hold on the extracted core read stage nodes
       (state10_hold, park). Per-device charges are schematic runs recorded
       in the design notes.
     - state10_hold and park at every corner on the extracted core.
   * - 25
     - Capacitance-only extraction drops the well junctions: Magic's extraction of
       the drawn stage has plain capacitances for the wells and no diode.
     - serious
     - hr_tub and the output switch's tub junction stay schematic beside the drawn
       cells, with the drawn areas and perimeters that scripts/draw_core.py
       prints (85.4 um2 and 42.9 um of p-well, 193.1 um2 and 66.5 um of tub
       a stage, 140.0 um2 and 51.9 um for the output switch).
     - startup_fwd_bias and discharge_fwd_bias on the extracted core, and
       junction_devices in every stress report.
   * - 26
     - The top stage has no neighbour above it, so its transfer gate reaches
       only vpump and is left with about 0.1 to 0.15 V of overdrive at
       ss_cold.
     - minor
     - The transfer device of stage 4 is three times as wide as in the other
       stages.
     - Not built yet. The block simulation at ss_cold of the end device's
       Vgs and on-resistance does not exist.
   * - 27
     - The deep n-well tubs and the MIM bottom plates (32 fF a stage) were
       left out of the stray budget and add about 9 uA at tt.
     - minor
     - The bottom plates are placed on the clock side as estimated wire
       loads. The tubs are estimated capacitances, because the PDK's
       well-diode models stalled ngspice's time step in this circuit (see
       the design note "Kit well diodes stall the simulator").
     - idd_ua of the steady bench at tt.
   * - 28
     - A fully-on nfet_g5v0d10v5 shows negative thermal noise in the PDK's
       model, so the noise estimate can read low.
     - minor
     - The noise bench parks the phases with en high and the clock stopped
       high, which keeps the discharge devices off.
     - The noise bench at tt. Its figure is the parked pump's noise and
       leaves out the running pump's own noise.
   * - 29
     - hr_ctrl had no reset, so its flops start unknown in Icarus.
     - minor
     - en low clears the synchroniser and the clock-gate latch
       asynchronously.
     - Not built yet. The reset test is part of the logic bench.
   * - 30
     - No hd Liberty file covers 1.1 V.
     - minor
     - The flow's slack will be taken at the PDK's slowest hd corner near
       the supply (ss_n40C_1v28).
     - Not built yet. The flow does not exist.

Second reading
--------------

A second reading of the plan found two cases that hold for it. They are the
faults of rows 9 and 10, and those rows carry the detail. They are numbered 31
and 32.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Stopping clk_run low parks the phases in a transfer state instead of
       the all-off state (W1 high, W2 low).
     - serious
     - clk_run stops high in the clock gate and when en falls, as in row 9.
     - The disable and restart of the startup bench, and later the logic
       bench, which is not built yet.
   * - 32
     - The output discharge had no limit and was never run with the
       sensor's 300 pF.
     - serious
     - The project's own discharge, forward-bias and restart rows of row 10.
     - The discharge bench and the startup bench.
