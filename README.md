# hoist-rail

hoist-rail is a SKY130 charge pump that lifts the 1.2 V core supply (1.1 to 1.32 V, 0 to 70 C) to a 4 V bias rail for a capacitive MEMS sensor. It is designed to deliver 4.0 V at 4 uA into the sensor's 300 pF, and does not yet at the cold, low-supply end of the range (see Open items). It is a four-stage switched-transfer pump with nodes at about (k+1) x vdd. Each stage's transfer nfet rests with its gate at its input and, for its transfer step only, is lifted about twice vdd by a kick phase that the clock buffers make from a doubled supply, with guards to the plate edges. The pump is enabled for each sensing burst; with en low the clock stops in the all-off state and the output is discharged.

The four stages and the output switch are drawn by a gdstk script and extracted with capacitance only; every row simulates the extracted core. The model, the logic bench and the OpenROAD flow are not built yet (see Open items).

## Block diagram

```
 clk ──►┌─────────┐ clk_run ┌───────────┐ p1,p2 ┌───────────┐ ph1,ph1b,ph2,ph2b
 en  ──►│ hr_ctrl │────────►│hr_phasegen│──────►│ hr_clkbuf │──────────────┐
        └────┬────┘◄─ late ─└───────────┘       └───────────┘              │
             │ dis                                                          ▼
 vdd ──► hr_stage ─n1─► hr_stage ─n2─► hr_stage ─n3─► hr_stage ─n4─► hr_outsw ─vpump─┬─ R_f ─┬──► vout
                                                                                    C_f      │
                                                          hr_discharge ◄── dis (vpump, vout) ┘
```

| block | file | contents |
|---|---|---|
| hr_ctrl | rtl/hr_ctrl.sv, synthesised to build/rtl/hr_ctrl.sp | en synchroniser with asynchronous clear, clock gate that stops clk_run high, en low forcing clk_run high, dis from en and the phase generator's late output (7 sky130_fd_sc_hd cells) |
| hr_phasegen | circuits/hr_phasegen.sp | W1 (p1) from clk_run less a trim, W2 (p2) nested inside W1 from one long-channel chain delay, late |
| hr_clkbuf | circuits/hr_clkbuf.sp | plate drivers for ph1 and ph2b, delayed by about 4 ns at tt; kick phases ko, ke and kob, 0 to 2 x vdd, from a voltage doubler and g5v0d10v5 level shifters |
| hr_stage | circuits/hr_stage.sp | five transistors: transfer nfet, start-up bypass, gate holder m1, keeper m2 and clamp mc; 25 fF kick capacitor and 3.9 pF MIM transfer capacitor; four instances, drawn |
| hr_outsw | circuits/hr_outsw.sp | output pfet with its kick capacitor, gate restore and well selector (higher of n4 and vpump); drawn |
| hr_tub | circuits/hr_tub.sp | the junction diodes of each stage's p-well and tub, with the drawn areas (hr_pw2dn, hr_ps2dn) |
| hr_filter | circuits/hr_filter.sp | 10 pF MIM reservoir at vpump and a 20 kOhm res_xhigh_po to vout |
| hr_discharge | circuits/hr_discharge.sp | nfet_g5v0d10v5 pull-downs of vout and vpump while dis is high |
| hoist_rail | circuits/hoist_rail.sp | the top level, which only wires the blocks |

Every stage, output and discharge device is nfet or pfet_g5v0d10v5 in deep n-well. The phase generator, the buffers and the controller use 1.8 V devices, except the kick drivers, which swing 2 x vdd and use g5v0d10v5 devices (see doc/design_notes.rst, "Cascoded 1.8 V kick driver").

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.1 to 1.32 V | core supply of every block |
| vss | supply | 0 V | ground and substrate |
| clk | input | 0 to vdd | 20 MHz clock, 50% duty |
| en | input | 0 to vdd | high runs the pump; low stops the clock in the all-off state and discharges vout; asynchronous to clk |
| vout | output | 0 to about 6 V | filtered rail into the sensor's 300 pF |

## Results

The figures below come from one `signoff run signoff/hoist_rail.toml` of commit 761afab on 2026-12-25 in a fresh clone, with hr_stage and hr_outsw simulated as drawn and extracted (capacitance only) and every other block as its schematic. The circuits, benches and configuration are unchanged in the commit that writes this table. That run ended SIGNOFF OPEN: every item that failed stood in signoff/pending. The planted circuit fault's start-up run at tt had not finished after 30 minutes, in this run as in the one before, so the fault is not yet shown to be caught. Every miss and every part not built yet stands in signoff/pending. A blank cell is a corner that the row does not take, and "stopped" is a run that ngspice ended with "timestep too small" (design notes). The pump fails at ss_cold: the plates lag p1 and p2 by about 10 ns, so the even kick phase never fires (design notes, "Plates dragged at ss_cold"). There the start-up bench stops, the steady bench's measurement finds only 49 state-10 windows in the last 50 cycles and the phase bench finds stage 1 turning on twice in four cycles, so they print no figure. The output also falls short of 4.0 V at typical transistors with 1.1 V and 0 C, a case outside the table's three corners. The model, logic bench and OpenROAD flow are not built yet.

| row | limit | tt | ss_cold | ff_hot | mismatch (tt, 8 samples) |
|---|---|---|---|---|---|
| Output at end of start-up, 4 uA, on-chip C (V) | ≥ 4.0 | 5.20 | fails, even kick never fires (miss) | 5.51 | 5.19 to 5.21 in 7 samples; sample 5 stopped (miss) |
| Output after 2 us disable and restart (V), own row | ≥ 4.0 | 4.90 | fails, even kick never fires (miss) | 5.36 |  |
| Output at 4 uA into 300 pF (V) | ≥ 4.0 | 5.14 | fails, even kick never fires (miss) | 5.53 |  |
| Drift over the last 50 cycles (mV) | ≤ 1 | 5.19 (miss) | no figure (miss) | 4.14 (miss) |  |
| Efficiency at 4 uA (%) | ≥ 30 | 23.3 (miss) | no figure (miss) | 22.2 (miss) |  |
| Supply current at 4 uA (uA) | ≤ 60 | 73.5 (miss) |  |  |  |
| Ripple at vout (uVpp) | ≤ 200 | 14.2 | no figure (miss) | 17.8 |  |
| 1.8 V device stress, start-up / steady / disable (V) | ≤ 1.95 | 1.82 / 1.59 / 1.81 | stopped / no figure / 1.64 | 1.72 / 1.70 / 1.72 |  |
| g5v0d10v5 Vgs, start-up / steady / disable (V) | ≤ 5.5 | 5.34 / 2.58 / 5.27 | stopped / no figure / 4.79 | 5.63 (miss) / 2.79 / 5.83 (miss) |  |
| g5v0d10v5 Vds, start-up / steady / disable (V) | ≤ 10.5 | 5.34 / 5.24 / 5.57 | stopped / no figure / 5.19 | 5.63 / 5.61 / 5.83 |  |
| Junction forward bias, start-up / disable (V), own rows | ≤ 0.3 | 1.06 / 1.01 (miss) | stopped / 1.03 (miss) | 1.02 / 0.99 (miss) |  |
| Same, clock stopped high or low (V), own rows | ≤ 0.3 | 0.86 (miss) | 0.90 (miss) | 0.87 (miss) |  |
| vout 100 us after en falls, 300 pF (V), own row | ≤ 0.1 | 1.9e-6 | 4.1e-6 | 1.5e-6 |  |
| Same, clock stopped high / low (V), own rows | ≤ 0.1 | 1.8e-6 / 1.8e-6 | 4.1e-6 / 4.1e-6 | 1.2e-6 / 1.2e-6 |  |
| Discharge device on after en falls, clock stopped high / low (ns), own rows | ≤ 400 | 0.83 / 17.7 | 2.8 / 52.2 | 0.44 / 8.8 |  |
| Stage node change with both plates high (mV), own row | ≤ 2.5 | 274 (miss) | no figure (miss) | 129 (miss) |  |
| Guard before a plate moves, running / through cut disables (ns), own rows | ≥ 1 | 2.48 / 2.48 | no figure (miss) | 1.15 / 1.16 |  |
| W2 guards at the plates, opening / closing (ns), own rows | ≥ 1 | 3.30 / 9.76 | no figure (miss) | 1.71 / 17.4 |  |
| Parked stage node change, 2 us (mV), own row | ≤ 20 | 5.5 | 2.7 | 29.7 (miss) |  |
| Above a diode-connected Dickson pump, 1 uA (V) | ≥ 2.0 |  | stopped (miss) |  |  |
| Settling to 98% with 300 pF, model (us) | ≤ 150 | model not built; transistors from zero do not reach 98% by 150 us (miss) | not built | not built |  |
| Model against transistors at 4 uA (%) | ≤ 3 | not built | not built | not built |  |
| Output noise 20 Hz to 20 kHz, stretch (uVrms) | ≤ 5 | 0.27, parked pump only |  |  |  |
| Efficiency, stretch (%) | ≥ 40 | 23.3 (miss) |  |  |  |

The noise figure is the parked pump's noise: the .noise of the circuit with the clock held high, with the filter resistor's thermal noise added from its own transfer impedance, as scripts/noise_rf.py prints it. It leaves out the running pump's own noise.

### Crossings

The crossings of the corners were run once, outside CI, as plain ngspice runs of copies of sign-off decks whose circuits are those of commit 761afab (hr_stage and hr_outsw drawn and extracted, the rest schematic), with the supply, temperature and passive corner changed. Both crossings put the passives opposite to the transistors.

| crossing | bench | result |
|---|---|---|
| ss, 1.32 V, 70 C, low resistance and capacitance | phase | smallest guard 1.68 ns, 1.69 ns through the cut disables, W2 guards 2.52 and 13.95 ns, parked |
| ss, 1.32 V, 70 C, low resistance and capacitance | startup | 5.21 V, restart 5.05 V, Vgs and Vds 5.33 V; 1.8 V stress 2.00 V (miss) inside the controller's flop u6 as en falls, forward bias 0.99 V (miss) |
| ff, 1.1 V, 0 C, high resistance and capacitance | phase | no figure (miss): stage 1 turned on only once in four cycles |
| ff, 1.1 V, 0 C, high resistance and capacitance | startup | no figure (miss): the run had not finished after 40 minutes |

## Tools

The project needs these tools on the PATH: ngspice, yosys (with the sky130 kit under `$PDK_ROOT`), make, patch, Python 3 with numpy and pytest, and `signoff`, the sign-off command that judges every figure against the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Set up once from the repository root:

```
python3 -m pip install numpy==2.4.6 pytest==9.2.0 gdstk==1.0.3
make all
```

`make all` synthesises the controller and writes the save lists of the benches into build/.

Run the main job, the start-up simulation at tt:

```
make sim BENCH=startup CORNER=tt
```

Run the tests (pytest, then `signoff run signoff/hoist_rail.toml` whole):

```
make test
```

Other targets: `make sim BENCH=NAME CORNER=NAME` runs any bench at one corner, and `make timing` runs the CPU timing deck.

## Benches

| bench | file | what it does |
|---|---|---|
| startup | benches/startup.sp | from an operating point with en low, 300 cycles at 4 uA with the on-chip capacitance only, then 2 us with en low and 100 cycles of restart; prints vout_v, restart_v and the stress figures |
| steady | scripts/steady_bench.py | settles the pump nodes from the model's equations in a transistor run with the on-chip capacitance only, copies every node at the same clock phase into a 300 pF run (uic, reltol 1e-6), runs 200 cycles at 4 uA; prints vout_v, idd_ua, efficiency_pct, ripple_uvpp (within each cycle, trend removed), drift_mv, preset_err_mv, state10_dv_mv, the supply current of each block and the stress figures |
| discharge | benches/discharge.sp | 300 pF preset at the no-load output, en falls, the bench clock stops low, and 100 us later en rises for 20 cycles; prints vout_v 100 us after en falls and the stress figures |
| discharge_stop_high, discharge_stop_low | benches/discharge_stop_*.sp | the same with the bench clock stopped high or low before en falls; prints dis_rise_ns, parked_ok and the stress figures |
| phase | benches/phase.sp | the running pump and four disables that cut a low phase of clk_run from a runt to 3 ns; prints W1, W2, their guards at the plates and the guard between every transfer gate turning off and the next move of a plate beside it |
| park | benches/park.sp | the running pump parked for 2 us with the clock stopped high; prints the largest change of any stage node |
| dickson | benches/dickson.sp | hoist_rail against a diode-connected Dickson pump with the same phase generator, buffers, capacitors, filter and device widths, 1 uA each; prints advantage_v |
| noise | benches/noise.sp | .noise of the output from 20 Hz to 20 kHz with the phases parked, plus the filter resistor's thermal noise from its own .ac transfer impedance (scripts/noise_rf.py); an estimate |
| stage_caps | benches/stage_caps.sp | transfer capacitance of the drawn, extracted stage (configuration signoff/hoist_rail_core.toml) |

The stress figures come from `scripts/stress.py`, which reads the device list from the simulated netlist and the node voltages from the bench's raw file: lv_stress_v is the largest voltage across any two terminals of a 1.8 V device, hv_vgs_v the largest gate to conducting-source voltage and hv_vds_v the largest drain-to-source voltage of a g5v0d10v5 device, and fwd_bias_v the largest forward bias of any MOS junction and of the well and tub junction diodes (hr_pw2dn, hr_ps2dn), whose count it prints as junction_devices.

The bench clock and en come through 1 kOhm with 1 ns edges, and the 4 uA load is a sink that fades out below 0.2 V.

## Layout

`make gds` runs `scripts/draw_core.py layout/core.json -o build/gds`, which draws hr_stage and hr_outsw as leaf cells and a row of four stages and the output switch (hr_core) with gdstk, and prints each well's area and perimeter; `--png doc/core.png` writes the picture below. The configuration signoff/hoist_rail_core.toml (kind analog) holds the drawn cells to zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match and capacitance-only extraction, with the transfer capacitance, the cell areas and one planted layout fault (tests/faults/layout_bypass_gate.patch, caught by LVS). The main configuration simulates the extracted cells in every row. Magic extracts the wells as plain capacitances, so the junction diodes stay in hr_tub and beside the output switch, with the drawn areas.

![drawn core](doc/core.png)

| cell | size (um) | area (um2) |
|---|---|---|
| hr_stage | 49.43 x 63.73 | 3150 |
| hr_outsw | 22.94 x 25.98 | 596 |
| four stages and the output switch | | 13196 (budget 15000) |

## CPU time

`make timing` runs 20 clock cycles of the whole circuit at tt, from an enable at time zero, on one thread. Its last complete run, on the circuit before the five-transistor stage and the drawn core, reported 5.2 s of transient analysis at the default tolerances (0.26 s a cycle, against a budget of 0.5 s) and 62.4 s at reltol 1e-6. On commit 761afab its first run had not finished after 30 minutes and was stopped, so there is no figure for the present circuit. In the sign-off run above, the steady bench's 300 pF run at reltol 1e-6 took 2002 s of CPU at tt and 1975 s at ff_hot, after settling runs of 295 to 362 s at the three corners, so the steady bench alone keeps CI above its 30-minute aim. `make reltol` runs the steady bench at tt at its reltol and at half of it. Its run on commit 761afab was made at low priority beside a whole sign-off run, and the run at the bench's own reltol reached the bench's 45-minute limit. The same check was then made from that sign-off run's folder at tt: scripts/steady_bench.py, run directly at reltol 5e-7, gave a ripple of 14.15 uVpp and a drift of 5.1916 mV, against 14.15 uVpp and 5.1891 mV at 1e-6 in the sign-off run. Both moved by far less than a tenth of their limits (20 uV and 0.1 mV). That half-reltol run took 1820 s of CPU for its 300 pF part.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, each with its reason; CI prints it at the end. The design failures met so far and their fixes are in doc/design_notes.rst, and the review of the plan with the test that covers each finding is in doc/design_review.rst.
