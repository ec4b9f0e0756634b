Design review
=============

The architecture plan was reviewed before any design work, by reading and
arithmetic only. The table keeps each failing case, its severity, the fix or
the reason for none, and the test or run that covers it, numbered as in the
design review of the plan with its five minor findings as rows 14 to 18.
Where a covering test is not built yet, the row says so, and you should treat
that case as open.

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
     - The steady bench presets every node from the model's equations and
       prints the preset error beside the drift. A settled preset (a
       transistor settling run copied into the 300 pF run) is still needed.
     - Not built yet. The settled preset does not exist, and steady_settled
       stays pending until it does.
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
     - Not built yet. The steady bench's check of dis and clk_run in the
       first cycle comes with the settled preset.
   * - 4
     - A chain delay spreads from about 0.7 times its tt value at ff_hot to
       1.6 times at ss_cold. Opening W2 from a long delay closes it after W1
       at ss_cold, and the difference of two delays leaves about 1 ns.
     - serious
     - W2 is nested in W1 and formed from the chain tap a and not late, so
       its width comes from one chain delay.
     - Not built yet. The phase-guard bench over the corners and crossings
       does not exist. The guards were measured once outside CI during block
       design.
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
     - The discharge bench, where en falls with the clock running and the
       bench clock then stops low for 100 us. The cases with the clock
       stopped high or low before en falls (logic bench and transistor runs)
       are not built yet.
   * - 7
     - At the default reltol of 1e-3 the tolerance on the 5.5 V output is
       about 5.5 mV, far above the ripple and drift limits.
     - serious
     - The steady deck runs at reltol 1e-6.
     - The steady bench at reltol 1e-6. The run at half that reltol, which
       must move ripple_uvpp by less than 20 uV and drift_mv by less than
       0.1 mV, is not built yet.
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
     - The disable and restart of the startup bench. The logic bench will
       cover it as well and is not built yet.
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
     - The startup and discharge benches. The transistor runs with the clock
       stopped low and stopped high before en falls are not built yet.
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
     - The top stage has no neighbour above it, so its transfer gate reaches
       only vpump and is left with about 0.1 to 0.15 V of overdrive at
       ss_cold.
     - minor
     - The transfer device of stage 4 is three times as wide as in the other
       stages.
     - Not built yet. The block simulation at ss_cold of the end device's
       Vgs and on-resistance does not exist.
   * - 15
     - The deep n-well tubs and the MIM bottom plates (32 fF a stage) were
       left out of the stray budget and add about 9 uA at tt.
     - minor
     - The bottom plates are placed on the clock side as estimated wire
       loads. The tubs are estimated capacitances, because the PDK's
       well-diode models stalled ngspice's time step in this circuit (see
       the design note "Kit well diodes stall the simulator").
     - idd_ua of the steady bench at tt.
   * - 16
     - A fully-on nfet_g5v0d10v5 shows negative thermal noise in the PDK's
       model, so the noise estimate can read low.
     - minor
     - The noise bench parks the phases with en high and the clock stopped
       high, which keeps the discharge devices off.
     - The noise bench at tt. It prints no figure yet, because the PDK's
       res_xhigh_po makes no noise in ngspice's .noise (see the design
       notes).
   * - 17
     - hr_ctrl had no reset, so its flops start unknown in Icarus.
     - minor
     - en low clears the synchroniser and the clock-gate latch
       asynchronously.
     - Not built yet. The reset test is part of the logic bench.
   * - 18
     - No hd Liberty file covers 1.1 V.
     - minor
     - The flow's slack will be taken at the PDK's slowest hd corner near
       the supply (ss_n40C_1v28).
     - Not built yet. The flow does not exist.

Second reading
--------------

A second reading of the plan found two cases that hold for it. They are the
faults of rows 9 and 10, and those rows carry the detail.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Stopping clk_run low parks the phases in a transfer state instead of
       the all-off state (W1 high, W2 low).
     - serious
     - clk_run stops high in the clock gate and when en falls, as in row 9.
     - The disable and restart of the startup bench, and later the logic
       bench, which is not built yet.
   * - 20
     - The output discharge had no limit and was never run with the
       sensor's 300 pF.
     - serious
     - The project's own discharge, forward-bias and restart rows of row 10.
     - The discharge bench and the startup bench.
