Design notes
============

Each note records one design failure met while hoist-rail was built: what
failed, its cause and its fix. The runs named here were made with
``signoff sim`` or plain ngspice at tt unless a note says otherwise. The
notes up to "Smaller clock buffers" come from the first cut; the rest come
from the rebuild of the pump core as a five-transistor cell.

Stage gates driven by the nodes alone
-------------------------------------

What failed
   The first stage drove its transfer gate with an inverter whose input was
   the stage node and whose rails were the two neighbouring nodes. With ideal
   phases the pump gave only 3.6 V at 4 uA after 200 cycles, against about
   4.9 V expected.

Cause
   With odd plates on W1 and even plates on W2 inverted, each edge moves only
   one parity of nodes. When W2 falls, the even node rises while its transfer
   switch is still on, so the switch shorts the very difference that should
   turn it off, and charge flows back into the previous node. The levels of
   neighbouring nodes collapsed towards each other.

Fix
   Each transfer gate has a small MIM kick capacitor (about 0.1 pF, 0.25 pF
   in stage 4) from the phase that moves opposite to its plate: ph1b for the
   odd stages and ph2 for the even stages and the output switch. The gate now
   leaves before the node moves away. With the same ideal phases the output
   rose to 4.88 V, and the whole circuit gave 4.87 V in the startup bench at
   tt.

Kit well diodes stall the simulator
-----------------------------------

What failed
   With the deep n-well and p-well junctions modelled by the kit's parasitic
   diodes (``diode_pw2dn``, ``diode_ps2dn``), a 300 ns transient of the pump
   stopped with "timestep too small" or crawled at femtosecond steps. The
   drawn 11 V diode behaved the same way once it carried both an area and a
   perimeter.

Cause
   Not found. The failure follows these level-3 diode models in this circuit,
   even at zero bias, and does not occur with a lone diode driven through a
   resistor.

Fix
   The well junctions are estimated capacitances in hr_stage, hr_outsw and
   hr_discharge. As a consequence the forward bias of the p-well to deep
   n-well and tub to substrate junctions is not part of ``fwd_bias_v``, which
   covers every MOS junction. Modelling these junctions with a diode that
   ngspice can run is open.

Five-transistor cell reduced to three
--------------------------------------

What failed
   The cell first had a two-device p-well selector that tied the transfer
   device's well to the lower of its two terminals. The transient stalled in
   the same way as above.

Cause
   Inside the transfer window neither selector device conducts, and the
   well floats on its junctions alone.

Fix
   The p-well is tied to the stage input, which is the lower terminal outside
   the transfer window. The cell is now a transfer nfet, a two-device gate
   driver and the kick capacitor. During the first start-up edges the stage
   input lies above the output, so the nfet's own junction forward-biases
   (about 1 V at tt in the startup bench), which the forward-bias rows report.

Operating point with floating stage nodes
-----------------------------------------

What failed
   The operating point of the pump with the phases parked failed gmin and
   source stepping and fell back to a transient operating point, taking 36 s.

Cause
   The stage nodes connect only to capacitors and off devices.

Fix
   The pump decks set ``rshunt=1e12``, a 1 TOhm shunt on every node, which
   leaks 6 pA at 6 V. The operating point then converges in about 5 s. The
   noise deck leaves it out, so that the shunts add no noise.

Simulation length and memory
----------------------------

What failed
   The startup bench at tt took about 7 minutes and wrote a 1.3 GB raw file.
   One of its eight mismatch runs was killed with signal 9 while they ran in
   parallel.

Cause
   With a print step of 0.1 ns ngspice also limits its time step to 0.1 ns,
   so every cycle took at least 500 points, and ``save allv`` kept every
   internal model node (702 vectors) in memory.

Fix
   The decks use a 1 ns print step, and each bench saves only the nodes of
   its kit devices, listed by ``scripts/save_nodes.py`` from the same
   netlists. The stress measurement fails if a node it needs is missing from
   the raw file.

Filter resistor is silent in .noise
-----------------------------------

What failed
   The first noise run printed 0.02 uVrms, far below the 2.4 uVrms that the
   20 kOhm filter resistor alone must give with 300 pF.

Cause
   The body of the kit's ``res_xhigh_po`` is a behavioural resistor, which
   ngspice treats as noiseless. Only its two head resistors make noise.

Fix
   The noise bench adds R_f's thermal noise from its own .ac transfer
   impedance to vout (``scripts/noise_rf.py``). It checks a lone
   ``res_xhigh_po`` first and fails if its body makes noise, so that R_f is
   not counted twice.

Floating stack node in the phase generator
------------------------------------------

What failed
   In the start-up bench at ff_hot the middle node of the W2 NAND's nfet
   stack reached 2.9 V, so a 1.8 V device saw 2.9 V from drain to source.

Cause
   With both stacked nfets off, the node had no path to either rail. The
   solver took one 0.7 ns step across an edge of each input and landed the
   node at 2.9 V, where nothing could pull it back. The node can really rise
   only to the gate level less a threshold, and a 0.1 ns step or gear
   integration gave at most 1.06 V there, so this is an error of the coarse
   trapezoidal step. The other two NAND stacks of the phase generator reached
   1.7 V the same way.

Fix
   A minimum pfet from each stack node to vdd, driven by the lower nfet's
   gate, ties the node to a rail in every state without changing the logic.
   The worst 1.8 V stress in the phase generator at ff_hot fell to 1.64 V.

Smaller clock buffers
---------------------

What failed
   The first clock buffers drew about 40 uA of their own at tt, and the pump
   drew 115 uA in all, twice the specification's 60 uA. A version with
   smaller output stages (2 to 5 ns plate edges, 12.7 uA of its own) cut the
   total only to 101 uA, raised the ripple at tt from 141 to 415 uVpp and
   let a runt through ph1 at ss_cold on a 3 ns low phase of clk_run.

Cause
   The buffers' own current is only part of the total. By estimate, the gate
   of each transfer device with its kick capacitor (about 0.13 pF) swings
   about 2.4 V between its neighbouring nodes every cycle, which moves about
   0.3 pC from the node above to the node below, several microamperes of
   supply for each stage. Why the slower plate edges raised the ripple was
   not analysed.

Fix
   The smaller buffers were not kept. Cutting the gate-drive charge (smaller
   transfer devices and kick capacitors, since the transfer time constant is
   about a tenth of its window) is the next step for the efficiency rows.

Gate drive from the ladder nodes alone
--------------------------------------

What failed
   Every wiring of the transfer device's gate driver that took its inputs
   from the ladder nodes either left the device partly on in state 10 or
   gave it only vdd of drive in the transfer step. With ideal phases and
   nodes at (k+1) x vdd, the first cut's inverter leaves its input midway
   between its rails in state 10.

Cause
   In state 10 every plate is high, so neighbouring nodes differ by exactly
   vdd, while in the transfer steps they differ by 0 or 2 x vdd. Going from
   state 10 to a transfer step moves any difference of two nodes by vdd at
   most, so a device that sees 2 x vdd in the transfer step sees vdd in
   state 10. A g5v0d10v5 nfet conducts 55 uA per W/L of 40 at 1.1 V and
   ss_cold, so vdd is enough to turn it on and too little to make it a good
   switch. A latch on two nodes 2 x vdd apart, flipped by capacitive kicks
   of less than vdd, cannot be both set and reset: either flip needs the
   fast node's driver to win at one drive ratio and lose at the same ratio
   times the 2 x vdd to vdd current gain (3 to 17 over the corners).

Fix
   The gate rests at in, held by m1 from the stage's own node, and a kick
   phase swinging 2 x vdd lifts it through a 25 fF MIM for the transfer
   step only. With ideal phases and the four stages on the schematic, the
   output at 4 uA into 300 pF came out 5.37 V at tt, 4.87 V at ss_cold and
   5.89 V at ff_hot, and the gate drive 1.5 to 2.3 V. The kick's charge is
   the gate's own charge, about 0.6 uA a stage, so it costs no more than
   driving the gate from the node above.

Well selector stalls the time step
----------------------------------

What failed
   With the transfer device's p-well on a two-device selector (the lower
   of in and out) and its junction to the tub as a diode, the start-up run
   crawled at femtosecond steps near 0.9 us, or stopped with "timestep too
   small". A resistor of 60 kOhm from the well to in, or a selector device
   gated by the node above, did not help.

Cause
   While in and out lie within a threshold of each other, neither selector
   device conducts and the well floats on its junctions, which turn
   exponentially stiff as soon as one of them is forward-biased. With the
   p-well tied to in, the same deck ran 1.5 us in 13 s.

Fix
   The p-well sits on in, every nfet of the stage in one p-well. This gives
   up the well that follows the lower terminal during the transfer step and
   during the first edges of a start-up, so the out-side junction of the
   transfer device forward-biases there, and the forward-bias rows stay
   open (see signoff/pending). A second p-well on in with its own junction
   to the same tub stalled the run as well.

Kit level 3 junction model crawls
---------------------------------

What failed
   The project's copies of the kit's well diodes without their series
   resistance still made the start-up run crawl.

Cause
   ngspice's level 3 diode that the kit uses. The same parameters under
   level 1 give the same capacitance at 0 V and -3 V and the same forward
   current at 0.3 V as the kit's own diode at tt, ss_cold and ff_hot for
   area=120 and perim=46, and run at the normal step.

Fix
   hr_pw2dn and hr_ps2dn use level 1.

False operating point of the xhigh poly
---------------------------------------

What failed
   An RC delay made of res_xhigh_po and a MIM in the clock buffers gave an
   operating point with 8e8 V on the MIM and 2.38 V on p1. The run then
   drew 2 mA and never moved.

Cause
   The body of res_xhigh_po is a resistor whose value depends on the
   voltage across it, and ngspice converged to a second solution.

Fix
   The delay uses the linear 300 Ohm/sq poly, later short inverters (see
   "Slow plate delay").

Cascoded 1.8 V kick driver
--------------------------

What failed
   A kick driver of 1.8 V devices, cascoded so that no device saw more
   than vdd plus a threshold, with wells tied to the cascodes' sources,
   stopped the start-up run with "timestep too small" at the kick line at
   105 to 161 ns in every variant tried (gear, added node capacitance).

Cause
   Not found. The same pump with the kick line driven from a behavioural
   source ran.

Fix
   The kick drivers are a level shifter and an inverter of g5v0d10v5
   devices, the only devices outside the 1.8 V set in the buffers. The
   pump then ran 3 us in 26 s.

Slow plate delay
----------------

What failed
   The RC delay that makes the plates lag the kick phases took about 8 ns
   at ss_cold, longer than the even transfer step, so the even kick window
   closed before its plate had moved and stage 4 never turned on
   (phase bench, ss_cold). A runt through the same delay at a disable
   stopped the start-up run at 15.2 us with "timestep too small".

Cause
   The inverter behind the RC switches late on a slow ramp, and more so at
   ss_cold.

Fix
   Six short inverters of length 0.3 um.

Stall at the first edges of start-up
------------------------------------

What failed
   With the well diodes in place, the start-up bench stopped with
   "timestep too small" at an inverter of the clock buffers' delay, at
   130 to 600 ns depending on the time step allowed, and at tt after the
   disable at 15.2 us.

Cause
   In the first edges the plates carry milliamperes into the empty stage
   nodes and swing past their rails, and the forward-biased well junctions
   on the stage nodes make the system stiff. Without the diodes, or with
   gmin raised to 1e-10 S and a 0.05 ns step, the same deck ran.

Fix
   signoff/hoist_rail.toml sets gmin to 1e-10 S (0.6 nA at 6 V across
   each junction), and the start-up, discharge, Dickson and phase benches
   run at reltol 5e-3. At reltol 2e-3 the start-up bench ran at tt and
   ff_hot and still stopped at ss_cold at 0.6 us.

   Not enough: in the sign-off run of 2026-12-25 with the drawn and
   extracted stages, the start-up bench still stopped at ss_cold (2.80 us,
   at a delay inverter of the clock buffers) and at ff_hot (0.23 us, at the
   buffers' node d1b), and the Dickson bench at ss_cold (2.50 us). The
   rows of those benches stay in signoff/pending.

   A bisection on copies of that run's start-up decks followed. The
   smallest reproduction is the ff_hot deck, which stops at 225.2 ns, 0.2 ns
   into a clock edge, after 3 s of run time. A panel of the ff_hot, ss_cold
   and tt mismatch sample 1 and 7 decks, each with the clock moved by
   0, 0.14, 0.27 and 0.41 ns and run to 3 us, gave these failures. A
   failure is a stop, or a run that had not reached 3 us within the
   panel's time-out (15 minutes for the p-well row, 4 minutes for the
   rshunt row, none needed elsewhere).

   ====================================================  ========
   Change                                                Failed
   ====================================================  ========
   none                                                  16 of 16
   every well and tub diode removed                      0 of 16
   the stage tub diodes (hr_tub) removed                 0 of 16
   only their p-well diodes removed                      8 of 16
   only their tub to substrate diodes removed            4 of 16
   the doubler's diodes removed                          8 of 16
   100 Ohm in series with every diode                    4 of 16
   1 kOhm in series (7 stopped by hand after 11 minutes) 12 of 16
   method=gear                                           12 of 16
   rshunt removed                                        9 of 16
   ====================================================  ========

   The KLU solver and itl4=100 stopped at the same points as the deck
   itself. At the ff_hot stop no node moves faster than before it, and the
   stage junctions are forward-biased by at most 0.23 V, so the diodes
   carry picoamperes. Removing any one diode parameter (bv, ik or cjsw of
   the doubler's n-well diode) also let the ff_hot deck run, so the stop
   follows small changes of the matrix and is not a heavy forward current.
   The cause in ngspice's Newton iteration is not found. With the longer
   keeper of "Kick phases that end late" the ff_hot start-up bench ran to
   the end and ss_cold stopped at 4.15 us.

Ringing stack node
------------------

What failed
   The start-up bench reported 4.1 V across a 1.8 V pfet of the kick
   window's NOR gate.

Cause
   The node between the NOR's two series pfets floated while both were
   off, and the trapezoidal steps rang it to 4 V. A run at a 0.02 ns step
   showed no such swing, so the figure was not a real stress.

Fix
   A minimum nfet ties the node low whenever the upper pfet is off. The
   1.8 V stress at tt fell to 1.81 V.

Kick phases that end late
-------------------------

What failed
   The phase bench found the odd stages' transfer gates still on when ph1
   rises, by 0.26 to 1.37 ns, against the 1 ns guard before any plate
   moves. The even stages and the output switch kept 0.9 to 2.2 ns.

Cause
   The odd kick phase ends on p1 rising, through the window's NOR, the
   g5v0d10v5 level shifter and the kick driver, about 3 ns at tt, while
   ph1 follows p1 through the plate delay.

Attempts
   1. RC plate delay of 20 kOhm and 75 fF with a level shifter of weak
      cross-coupled pfets: guard 0.44 ns at tt, -0.45 ns at ss_cold and
      -0.27 ns at ff_hot (phase bench, the earlier circuit).
   2. RC delay of 33 kOhm and a level shifter twice as fast: -0.26 ns at
      ff_hot, and at ss_cold the plate lagged by 8 ns, so stage 4's kick
      window closed before its plate moved.
   3. Six inverters of 0.3 um length for the plate delay: -1.29 ns at tt.
   4. Twelve such inverters: -1.37 ns at tt and -0.94 ns at ff_hot for the
      odd stages, while the even stages and the output switch reached
      1.96 to 2.17 ns at tt. Stage 1 turned on twice a cycle at ss_cold.

   The following attempts were run in plain ngspice on copies of the
   phase bench's deck (500 ns, en held high), except attempt 7.

   5. Odd window closed on clk_run rising through a new clk_run port: at
      tt ko fell 2.3 ns earlier, but xs1 still turned off only after ph1
      rose, and xs3 turned on again 1.5 ns after its kick fell.
   6. Odd window cut to about 7 ns by a skewed-inverter timer on ph1: xs1
      stayed on for the whole low phase of ph1, and the plates lagged p1
      by 11 ns.
   7. Level shifter pfets of 0.42/1 um (phase bench, signoff sim): the
      odd stages stayed near -1.3 ns, and the even stages fell from
      2.0 to 0.66 ns at tt and from 0.91 to -0.19 ns at ff_hot.

   With an ideal 2 x vdd source in place of the doubler (diagnostic only),
   xs1 turned off 1.9 ns before ph1 rose at tt but turned on again for
   1.2 ns at the ph1 edge, and at ff_hot it still turned off after ph1.

Cause, from attempts 5 to 7
   The timing of the kick is not what holds the odd gates on. While out
   is low, the keeper m2 pulls the gate towards the node above (0.6 V over
   the 21 ns odd step at tt), and the falling kick (2.05 V from vbst at
   tt, about 0.56 of it reaching the gate) leaves the gate 0.55 V above
   its input. Only the ph1 edge, through m1, takes the drive below 0.5 V.
   A gate that falls earlier is pulled up again by m2, so an earlier or
   shorter window makes the guard worse, not better.

Fix
   The keeper m2 is 12 um long instead of 4 um, so it lifts the gate far
   less in a transfer step, and each plate delay has 14 inverters instead
   of 12. The phase bench (signoff sim, drawn and extracted stage) then
   gave a smallest guard of 2.48 ns at tt and 1.15 ns at ff_hot, the cut
   disables included. With 12 inverters, a 12 um keeper gave 2.00 and
   0.88 ns, and an 8 um keeper with a 5 x 5 um kick capacitor (about
   50 fF) 1.91 and 0.80 ns. That capacitor with the 12 um keeper and
   14 inverters gave 1.11 ns at ff_hot but only 0.62 ns through the cut
   disables, so the 25 fF capacitor stays. The start-up bench gave 5.20 V
   at tt (5.23 V before) and a restart of 4.90 V (5.01 V). At ss_cold the
   phase bench still gives no figure (see "Plates dragged at ss_cold").

Plates dragged at ss_cold
-------------------------

What failed
   With the fix above, the phase bench at ss_cold stopped its measurement
   because stage 1 turned on twice in four cycles. The saved waveforms of
   the same bench with the kick variant named under Fix show the plates
   lagging p1 and p2 by about 10 ns, so the even kick window
   lasts under 2 ns and ke never rises above 1 V. ph1 falls with ph2b
   when the even plate drops.

Cause
   At 1.1 V and 0 C the plate delay inverters are about 2.8 times slower
   than at tt, not the 1.6 times of a kit inverter. In state 10 the odd
   stages' out lies only about 0.6 V above in, under the threshold of m1,
   so m1 does not return the gate to in, and the gate of stage 3 stays
   about 1 V above its input. When ph2b falls, that device conducts from
   n3 back into n2, and the charge drags both plates.

Attempts
   1. A plate delay of 24 minimum-length inverters (phase bench at tt and
      ss_cold, signoff sim on a copy of commit 410563c with that delay): the plates lagged
      p1 by 3.1 ns at tt and 6.8 ns at ss_cold, 2.2 times, where the 14
      inverters of 0.3 um length lag about 4 and 11 ns. At tt, ph2b then
      fell 3.4 ns after ph1 rose, and ph1 was dragged low for 4.5 ns at
      that edge, so the bench gave no figure at tt or at ss_cold. This
      shows the same mechanism at tt: m1 must return each odd gate to its
      input between ph1 rising and ph2b falling, and it needs most of the
      4 ns that the longer delay leaves there.

Fix
   Not found yet. A holder m1 with a lower threshold, or a plate delay
   that tracks the supply, are the next candidates. An output taken from
   the nfet side of the kick level shifter (with cross-coupled pfets of
   0.42/1 um, so that it flips at ss_cold) did not make ke fire at
   ss_cold and cut the output switch's guard to 0.56 ns at ff_hot, so it
   was not kept.

Level shifter that stays put at ss_cold
---------------------------------------

What failed
   In a copy of the phase bench's deck at ss_cold with vbst held at
   2 x vdd, the kick level shifters did not flip. The na nfet (4 um, 1.1 V
   on its gate) pulled la only from 2.2 V to 1.5 V against the 0.84 um
   pfet, and lb sat at -0.38 V, so no kick phase left 0 V. In the real
   circuit vbst was still 1.65 V at 830 ns in the same bench, and xs3
   stayed on through the whole cycle.

Cause
   At ss_cold and 0 C a g5v0d10v5 nfet with vdd on its gate is close to
   its threshold, while the cross-coupled pfet sees the full vbst.

Fix
   Not found yet. Pfets of 0.42/1 um let ko and kob flip at ss_cold, but
   slowed the falling kicks by about 1.3 ns at tt (attempt 7 in the note
   above), so they were not kept.

Supply current of the buffers
-----------------------------

The buffers' share of the supply current was measured on the circuit of
commit 464d5cd, before the longer keeper, in a copy of the phase bench's
deck at tt, with the 300 pF load removed, en held high,
a 0 V source in each block's supply, and the average taken from 5 to 6 us
(20 cycles). The pump drew 70.6 uA from vdd, with vout at 5.25 V.

=====================================  ========
Block                                   Current
=====================================  ========
Plate drivers (ph1, ph2b)              38.3 uA
Voltage doubler                        19.3 uA
   flying capacitor drivers            10.2 uA
   refill switches                      9.1 uA
Plate delays (two chains)               2.9 uA
Window logic                            1.3 uA
Kick drivers, from vdd                  0.65 uA
Kick drivers, from vbst (ko, ke, kob)  2.7, 3.2, 3.2 uA
=====================================  ========

The kick drivers' 9.1 uA from vbst reaches the supply doubled, through
the doubler. The plates carry about 16 uA of pump charge at 4 uA of load,
so about 22 uA of the plate current is stray charge, gate-drive charge
moved between the stage nodes, and the charge that flows back through
the odd transfer gates while they are still on at the ph1 edge. No
resized version was run in full, so the efficiency and supply_current
rows stay in signoff/pending. The same measurement with the 12 um keeper
(before the plate delay grew to 14 inverters) gave 70.4 uA in all and
37.1 uA in the plate drivers, so the backflow at the ph1 edge was not the
main part of the plate current.

Mismatch samples that stop the time step
----------------------------------------

What failed
   In the whole sign-off run of 2026-12-25 (before the commit that adds
   this note), the start-up bench ran to the end in four of the eight
   mismatch samples at tt (vout 5.23 to 5.24 V). Samples 1 and 7 stopped
   with "timestep too small" at 0.20 us, at the supply's branch and at an
   inverter of the clock buffers; samples 2 and 8 did not finish in the
   bench's 30 minutes.

Cause
   Not found. The stop falls in the first cycles, when the empty stage
   nodes take milliamperes through forward-biased junctions (see the stall
   at the first edges, above), and mismatch moves it by a few edges. In
   sample 1's saved nodes at the stop, the controller's flops are in the
   middle of a transition (inner nodes at 0.1 to 0.8 V) and clk_run stands
   at 1.18 V after 1.33 V; the stage nodes were not in the save list.

Attempts
   Each on a copy of the run's deck, one sample at a time:

   1. method=gear: sample 7 stopped at 0.23 us.
   2. xmu=0.3: sample 7 stopped at 0.23 us; sample 1 ran to 15 us and
      stopped after the disable.
   3. trtol=1: sample 1 stopped at 0.20 us.
   4. A largest step of 0.5 ns: sample 1 stopped at 0.63 us; sample 7 ran
      to the end (vout 5.25 V, restart 5.07 V).
   5. A largest step of 0.2 ns: sample 1 stopped at 0.20 us.

Fix
   Not found yet; pumps_up_mismatch stays in signoff/pending.

   The same stall holds up the planted fault stage2_plate_on_ph1: its
   start-up run at tt had not finished after 30 minutes in the same
   sign-off run, so the fault stays in signoff/pending.

Reverse charge through the charge-carrying devices
--------------------------------------------------

What failed
   Device currents can be probed only on the schematic, so this was a
   plain ngspice run on a copy of the phase bench's deck at tt (commit
   761afab), with hr_stage and hr_outsw as schematics and a 0 V source in
   series with each transfer device, each start-up bypass and the output
   switch, en held high, the nodes preset from the ladder model with the
   300 pF load, and the charge a cycle taken over cycles 31 to 40. The
   reverse charge a cycle was:

   ==================  ========  =========
   Device              Forward   Reverse
   ==================  ========  =========
   stage 1 transfer    509 fC    14.0 fC
   stage 2 transfer    519 fC    19.1 fC
   stage 3 transfer    519 fC    21.6 fC
   stage 4 transfer    507 fC    20.0 fC
   output switch       537 fC    60.1 fC
   bypass devices      0.2 fC    0.2 fC
   ==================  ========  =========

   Stage 3 and the output switch exceed the 20 fC (a tenth of the load's
   charge a cycle) that the review allows. The pump was still charging the
   300 pF (vout 4.82 V and rising), so the forward charge is 2.5 times the
   load's, and these are figures of a charging pump, not of steady state.

Cause
   Not analysed yet. A likely cause at the output switch, not checked, is
   that its gate rests at vpump, so it stays on while n4 lies more than a
   threshold above vpump, in state 10 as well as in its transfer step.

Fix
   Not found yet. A settled run (from the steady bench's preset) is the
   next measurement. An earlier run of 4 us from an enable on the same
   circuit had not finished after 50 minutes.

Not run
-------

The crossings of the Verification section are in the README, with their
misses.
