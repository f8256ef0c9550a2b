# Design notes

These notes keep each failure met while the first cut was built, with its cause and fix, and the figures of the runs that the design review asked for. Every figure names its run. Block runs use the configurations in `benches/blocks/` through `signoff sim`; converter runs use `signoff/haytick.toml`. All are on the schematic.

## Logic and simulation

- **Registers stayed unknown after reset.** The converter bench first held rst_n low from time zero. Icarus saw no falling edge on rst_n, so the asynchronous reset never fired and run stayed X. Fix: the bench fixture drives rst_n high, then low from 1.1 to 5 ns, then high. The logic reset test still has to show this at the RTL level.
- **Clock edges counted twice.** The first converter run at typical gave code 187 where 133 clock edges fell inside the charge phase. The adc_bridge had a band from 0.45 to 0.55 VDD in which it outputs X, and 0 to X and X to 1 are both rising edges in Verilog. Fix: one threshold at VDD/2 on every bridge into the logic (`spice/haytick.spice`).
- **Bridge delay.** d_cosim adds 1 ns by default. Its `delay` and every bridge delay are set to 50 ps, which gave 0.11 ns from an analog start edge to the run output in a bench of the logic alone.
- **make typ at other capacitances.** `signoff sim` exits non-zero whenever a row is not measured, which is the case for every row away from 2 pF, so `make typ CSENSE=3p` first reported a failed run. Fix: `haytick/typ.py` reads the raw file written by this run and fails only when there is none or it cannot be read.
- **Sign-off on the limits file.** The first clean-clone CI run failed in 21 s, because `make signoff` ran `signoff run` on every `signoff/*.toml`, the locked limits file among them. Fix: the Makefile leaves out `*.limits.toml`.
- **Run time.** One converter run at typical took 476 s with `method=gear reltol=1e-4`. 92% of it was device evaluation, and ngspice cuts trtol to 1 whenever XSPICE devices are present. With the trapezoidal rule and `xtrtol=3` the same run takes about 100 s, and the fractional code moves from 131.36 to 131.21 (0.1%). `xtrtol=7` takes 65 s but moves it by 0.5%, so 3 is kept. The comparison ran on one typical run, outside CI.

- **Code pins toggling during the measurement.** The code outputs came straight from the counter, so twelve pins and their output buffers switched at the clock rate through the whole charge phase, on the same chip as the comparator ramp, and every toggle was a breakpoint for ngspice. The code now comes from an output register. On the extracted core at typ the converter run takes 12% less time, and the fractional code moves from 113.079 to 113.098.
- **Code loaded with done.** The first output register took the count on the edge where run falls, which is also the edge where done rises. In the next clean-clone CI run the 30 mismatch samples read codes from 4 to 122 at done while their fractional codes were 108 to 120, so the spread read 42%. The bench reads the code where done crosses half supply, and with mismatch the code bits and done came through their buffers in either order. A user who samples the code on done would see the same race. Fix: the register takes the count on the edge that ends the charge phase, one clock before done. The count does not move on that edge. The logic bench checks that the code pins stay still in the charge phase and that no code change comes less than 1 ns before done (40 checks).
- **Planted logic fault.** With the output register, the old planted fault (a counter that wraps at 4095) no longer reaches the pins: the register takes 4095 on the same edge on which the counter wraps, and the counter stops there. It became an equivalent change, so it was replaced by the slip above, a register loaded on the done edge (`tests/faults/code_with_done.patch`), which the load check catches.
- **CI run time.** The clean-clone CI run took 42 to 50 minutes, over the 30 that CI aims at. We profiled one converter run at typ on the extracted core (`rusage all`, 138 s on one core). 74% of it was device evaluation and 19% matrix factoring in ngspice's default sparse solver, at 4.9 Newton iterations per time point. Each change below was compared at typ with the same deck without it, and the start-up bench also at slow and fast. At slow the converter with the first three changes gives code 100 and 972.7 ns, as the CI run did (100, 973 ns). The reference is the same deck at `reltol=1e-4`, a 20 ps step limit and `xtrtol=1` (684 s), whose fractional code is 112.83.

| Change | Run time | Figures |
|---|---|---|
| KLU solver (`[spice] options = "klu"`) | factoring 27 s to 5 s | fractional code 113.088 against 113.079 |
| Output loads as 2.3 fF, the Liberty input of a kit buffer | 7% less | 113.111 |
| Output register on the code pins (first version, loaded with done) | 12% less | 113.098 |
| All three together | 132 s against 198 s beside it (one core each, machine loaded) | 113.086, code 115, 684.6 ns |
| Start-up bench at 100 ps and 0.55 us (from 50 ps, 0.7 us) | 60% less | shortest period 3.162 against 3.149 ns at fast, settle margin 80.9 against 81.0 ns at slow |
| Ring supply bench at 10 ps (from 5 ps) | about half, on a loaded machine | k change 4.768, 13.470 and 1.806% against 4.771, 13.473 and 1.796% at typ, slow and fast. At 25 ps the first edge of the 1.32 V step at fast was measured at -1.1 s, and that corner gave no figure in a CI run, which we stopped |
| Sweep steps one after another in each sign-off job (from three at once) | about 17% more conversions a minute, estimated from the timeline of the last CI run | none |
| Model clock deck stopped at 400 ns (from 600 ns), two ramps at a time | a third less for the clock | at typ, f_clk 197.70 against 197.69 MHz, INL 0.179 against 0.180 LSB, agreement 0% |

- With all of these, the clean-clone CI run of commit 9d1b3fb took 27 minutes 52 seconds, against 42 to 50 minutes before.
- We rejected three other settings. `xtrtol=7` made the Icarus shim report time reversals (47 in one run at typ, 135 in a start-up run at fast), so the logic may have seen an edge at the wrong time. A 200 ps step limit moved the fractional code to 113.47 (0.57% over the reference, against 0.25% at 100 ps) and the shortest start-up period at fast by 5%, while the code at slow sits at its limit of 100. Gear took 50% longer.

- **Idle operating point at ss and -20 C.** The supply decks at slow and -20 C stopped at their initial point at 1.20 and 1.32 V (gmin and source stepping both failed, `signoff sim signoff/haytick.toml supply --corner slow`). Every converter bench now ramps vdda and vddd from 0 V over 10 ns, pulses rst_n at 12 ns and starts at 40 ns, and the same decks then ran. The node that stops the idle operating point was not found then (design review DR30).
- **Idle operating point, cause.** We reran the idle converter on the schematic with the supplies at VDD from t = 0, once outside CI with plain ngspice on the slow deck of `signoff sim signoff/haytick.toml convert --corner slow --schematic` (vinit set to VDD). The idle state is unique and well defined. run, ring_en and bias_en are low, the ring is held at 0 1 0 1 0, the bias is off with its tail string open and its gates clamped, and vdda draws 0.97 nA. A nodeset, `.option klu` and `.option rshunt=1e12` each reach the same state within 50 mV on all 276 nodes. What fails is the solver's route to it. The first Newton step from zero is already NaN on the vdda nodes, and about 20 nodes (in the bias, the comparator tail, the ring's cascode and restore stacks and the XOR stacks) are set only by leakage, so a 1 nA/V shunt moves each of them by 0.1 to 1 V. A plain `op` cannot source-step the fixture's supplies, because a PWL source without a DC value is scaled only during a transient's initial point. In a transient the current schematic stops only at slow and 1.32 V, where KLU or a 1 to 10 Tohm shunt converge. Clamps on twelve of the leakage nodes did not cure it, so no circuit change was made, and the benches keep the supply ramp from 0 V.
- **Sweep steps side by side.** The supply, sensitivity and temperature steps now run as three ngspice processes at once. In the first sign-off run with this change one step at fs and 85 C failed with an unknown subcircuit, because each step's deck rewrote the shared top-level file while another step was reading it. All decks are now written before the first run starts. The steps have since gone back to one after another (CI run time, above), and the decks are still all written first.
- **Bias loop at ff and 85 C.** With the divider at 4 over 8 units, the loop bench's operating point stalled on the R_b string at fast on the schematic (`make schematic`). A first guess of 2/3 VDD at x and v23 (`.nodeset`) lets it converge, with the same figures at typ and slow.

## VCO

Each stage is eight P units and eight N units (4 I_b) into a 4u/2u switch pair, a 45 fF cap_cmim (C_L) and a restoring inverter. The figure of merit is k = T I / (C_L VDD), which is 5 for an ideal stage. We did not reach the target of 1% over supply and 1.5% over temperature. The figures below are from `signoff sim benches/blocks/vco.toml vco_period` with one rhigh unit setting I_b at every corner.

| Corner | k at 1.08 / 1.2 / 1.32 V | Over supply | Over -20 / 27 / 85 C | f at the corner (MHz) |
|---|---|---|---|---|
| typ | 7.55 / 6.45 / 5.71 | 28.6% | 0.8% | 231 |
| slow | 9.13 / 7.64 / 6.58 | 33.3% | 3.5% | 117 |
| fast | 6.77 / 5.87 / 5.27 | 25.6% | 4.2% | 431 |

- **Switches too small.** The first stage had 1u/0.5u switches, which limited the current at 1.08 V so that it followed VDD. The fix was 4u/2u switches, which pass 72 uA at 1.08 V.
- **Charge dump at the switch node.** This is the main error. While the P switch is off, the node between the starve devices and the switch sits at VDD. When the switch turns on with C_L at 0, the node falls to about the switch's V_SG and dumps C_p (VDD - V_SG) into C_L. C_p is about 27 fF against 45 fF, and V_SG does not scale with VDD. A single stage with an ideal input step already moves 13 to 17% over supply.
- **Attempts that did not help.** Each attempt was benched over supply at typical.
  - Two inverters per stage: 13%.
  - Transmission-gate switches: 35%.
  - A rail-side switch: the source swing kicked vbp by 136 mV.
  - Current steering with cascoded starve devices, NMOS switches on the P side and PMOS on the N side, and pre-charged switch nodes:
    - 14.6% at best, but 146 MHz and 188 uA.
    - With gated keepers: 14.4%.
    - With no cascode and wider switches: 18.2%.
  - In the steering variants, the restoring inverters' delay (262/207 ps at 1.08 V against 178/137 ps at 1.32 V) still held about a third of the period.
  - A P-to-N shunt between the dump paths cannot carry current, since the two dump nodes sit about 0.3 V apart.
- **Channel-length modulation of the N unit.** The 2u/1u N unit changes 3.5% per 0.1 V of V_DS near 0.5 V, and the 4u/1u P unit 0.5%. The N starve devices need a cascode or a longer unit.
- **Stop runt.** run falls one flop delay after a rising clock edge, so outbuf, which is gated by run alone, cuts the last high phase short. One 28 ps pulse reached the outbuf output at typical in the restart bench. The counter is already frozen then. Removing the runt would need outbuf to hold a minimum high time, which conflicts with holding it low while run is low.

- **Sizing variants.** Five sizings of the first-cut topology were run in plain ngspice at typ, slow and fast with the same fixture, with C_L trimmed for about 430 MHz at fast. Each k uses its own C_L.

  | Variant | Units, inverter, switch, C_L | Over supply typ / slow / fast | Over temperature slow / fast | f typ / slow / fast (MHz) | Current at typ |
  |---|---|---|---|---|---|
  | V0, of record | 8, 1u/0.5u, 4u/2u, 45 fF | 33 / 39 / 29% | 3.6 / -4.2% | 232 / 118 / 434 | 113 uA |
  | V1 | 8, 2u/1u, 4u/2u, 53 fF | 28 / 36 / 24% | 6.8 / 0.1% | 222 / 112 / 427 | 130 uA |
  | V2 | 8, 2u/1u, 8u/4u, 36 fF | 26 / 35 / 20% | 6.0 / -2.0% | 241 / 126 / 431 | 144 uA |
  | V3 | 6, 2u/1u, 6u/3u, 28 fF | 25 / 35 / 19% | 7.4 / -0.5% | 237 / 123 / 429 | 116 uA |
  | V4 | 4, 2u/1u, 6u/3u, 10 fF | 21 / 34 / 14% | 7.5 / -1.4% | 254 / 138 / 426 | 97 uA |

  V4 would lift the slow corner to about 140 MHz, but its cmim is only a third of the node load. The code would then follow device and wire capacitance rather than C_sense over a cap_cmim unit, and its temperature spread at slow is twice the first cut's. We kept V0. Stronger inverters cut the delay slowly and their crowbar current broke the current budget. The restoring element has to change (DR16), which sizing cannot do.

### Second ring (slow ring, combined clock)

The ring now runs at a fifth of the counter clock and outbuf XORs its five phases. Each stage steers a cascoded P unit and a cascoded N unit (I_b/2 each) onto a cap_cmim node or into a dump, and a dump driver one gate behind the switch keeps the switch nodes at their conducting level, so nothing is dumped into C_L. A local N diode behind its own cascode makes the N copies match the P copies. The restore is an inverter starved from vbp and the local N line, followed by two plain inverters, so each stage inverts and five stages close the ring. Its supply slope partly cancels that of the voltage-mode lag. The reset holds the nodes at 0 1 0 1 0 while ring_en is low, so stage 1 is about to rise and the combined clock is low.

All figures are from `benches/blocks/vco_supply.sp` (one transient over 1.08, 1.20 and 1.32 V with the common I_b fixture), with k = T_ring I_stage / (C_L VDD) for the nominal stage current and cmim value.

| Design | C_L, stage current, restore starve | k at 1.08 / 1.20 / 1.32 V (typ) | Over supply | f_clk typ (MHz) | VCO current typ |
|---|---|---|---|---|---|
| A | 31.1 fF, I_b/2, I_b/8 | 11.28 at 1.2 V | 1.17% typ, 2.15% fast, slow not measured | 119 | 83 uA |
| A2 | 31.1 fF, I_b, I_b/8 | 8.31 / 8.09 / 8.06 | 3.1% | 166 | 144 uA |
| A3 | 15.6 fF, I_b/2, I_b/8 | 8.52 / 8.36 / 8.38 | 2.0% | 161 | 84 uA |
| A4, of record | 15.6 fF, I_b/2, I_b/4 | 6.71 / 6.49 / 6.50 | 3.3% | 207 | 88 uA |
| A5 | 31.1 fF, I_b, I_b/4 | 6.37 / 6.14 / 6.11 | 4.2% | 219 | 152 uA |

Design A came from the ring designer's own runs (`signoff sim` on the supply bench at typ and fast, and a slow run whose measurement window was too short). A2 to A5 were run with `signoff sim ... vco_supply --corner typ` on scratch copies of the ring. Design A meets the locked 3% row but clocks the counter at 119 MHz at typ, so the code at 2 pF is 65 (`make typ`, design A) and convert_typ fails. The starved restore sets most of the stage delay (1.5 to 2 ns per stage at I_b/8), and that delay follows its own starve current rather than C_L. Raising the restore current moves the ring back toward voltage mode, and the supply change grows to 3.3 to 4.2%. We took A4, which keeps the code at 2 pF above 100 at typ with the same current. None of the five reaches 250 MHz within 3% at typ, so the clock at slow is too slow for the sensitivity row (design record in signoff/pending).

Design D of the ring designer (C_L 22.3 fF, restore starved at I_b/2 with 2.4u/1.2u devices and an NMOS second gate against an I_b/2 pull-up) meets the ring's row at every corner: 2.83% at typ, 2.63% at slow and 2.21% at fast (`signoff sim signoff/vco.toml vco_supply`, its own runs). It clocks only 184 MHz at typ and draws 113 uA, and its C_L is 70 to 80% of the node. Scaled from A4, its code at 2 pF would fall near 98 at typ, so it was not taken before the converter could be run on it. Its netlist is not in the project yet. Its ss with bcs passives case moved 10.6%.

A second designer's ring D6 (C_L 34.6 fF, restore starved at I_b/8 with 0.35 um switches, figures from its own plain-ngspice supply bench) moved 0.95% at typ, 1.85% at slow and 1.06% at fast, but 6.6 to 8.2% with ss transistors and bcs passives, and clocks only 128 MHz at typ. Its netlist is in no project file. Before that, it scanned one-stage restore variants (split-threshold and current-ratio restores) at typ, slow and fast in its own folder, and had not reached a full ring when this ring was chosen. Its best single-stage scan moved 1.5% at typ, 1.9% at slow and 1.8% at fast over supply. Those scans are not project runs, and their netlists are not in the project.

## Converter

- **Reset phase of 16 cycles.** With 8 reset cycles the charge phase began before the bias had settled at every corner. The bias of record settles within 1% 57 to 72 ns after start in the converter (`signoff run signoff/haytick.toml`, startup bench). The reset phase is now 16 cycles, which leaves 17.6 ns of margin at typ and 85.8 ns at slow, but -6.8 ns at fast, where the VCO runs at 2.34 ns a cycle. More cycles would push the slow conversion time (973 ns with 16) past 1000 ns while the VCO is slow at slow.
- **Bias kicked at the charge start.** With rarray and bias extracted, the startup row read -24.3 ns at typ (`signoff sim signoff/haytick.toml startup --corner typ`), while the schematic run of the same bench read +73.4 ns (`--schematic`). The unit currents had settled within 1% 45 ns after start in both, but on the extracted core they dipped 1.3% for about 20 ns right after the charge phase began, so the last excursion came after the charge start. The charge switch and the reset switch moved together, and rd_top stepped from 0 to VDD. In the extracted array the R_d units couple 2.2 fF into x and 1.7 fF into v23, with another 5.7 fF into the divider and R_b units, so the step kicked the bias loop. The boost overshoot that the pending list had blamed is over by 50 ns. Fix: chg_n now follows run, so the charge switch is on for the whole conversion and the reset switch alone starts the charge. The R_d string then sits at its charging levels through the reset phase, with 5 uA through the reset switch and about 3 mV on csense. The same typical run then read +73.4 ns on the extracted core.
- **Charge switch.** The 4u/0.13u charge switch was near 640 ohm at slow, 0.3% of R_d, and its change over supply reaches the code (DR24). It is now 16u/0.13u in eight fingers, under 300 ohm at slow. Its larger gate charge now comes at the start of the run, not at the charge start.
- **R_d of 12 units and a reset phase of 14 cycles.** With the slow ring (133 MHz at slow), the code at 2 pF was 96 at slow and the sensitivity 48 codes/pF at fast, both under their limits, while the slow conversion took 944 ns. On the extracted core with the kick removed, the bias settles within 1% 50.7, 65.6 and 47.9 ns after start at typ, slow and fast, so 20 reset cycles were far more than needed. R_d grew from 11 to 12 units and the reset phase fell to 14 cycles. The array is now 12 R_d units, 4 R_b units and a divider of 4 over 8 units, 28 units in two rows of 14 with every unit's partner point-symmetric about the centre, and the divider draws 5.1 uA instead of 7 uA. Runs on the extracted rarray and bias, with the ring on its schematic (`signoff sim signoff/haytick.toml convert --corner typ,slow,fast` and `startup` in a copy of the tree before the ring was drawn): code 119, 105 and 115, conversion time 681, 959 and 450 ns, and start-up margins of 39.3, 76.7 and 13.6 ns at typ, slow and fast. R_d of 13 units would give about 1014 ns at slow even with 12 reset cycles.
- **Supply and temperature steps.** The first supply and temperature decks stepped vdd and temperature with alterparam and reset inside one deck. After reset, d_cosim reported 0 of its 4 inputs and 16 outputs, and every step failed. Each step is now its own ngspice run (`haytick/sweep.py`), with the sign-off header and cells and one override line.
- **Mismatch spread.** The stretch row reads 2.36% at 2 pF over the 30 fixed-seed samples of the CI run of commit 81a38b7, and 2.34% in the run of 9d1b3fb, against 1%. We split each sample's code into the clock rate and the charge time, read from the clock, the reset switch and the trip in its raw file. The clock rate spreads by 2.38% and the charge time by 0.45%, with a correlation of -0.17, so the ring's current and its copy of the bias dominate, as the plan's budget expected, and the R_d to R_b ratio and the comparator do not. The vbp and vbn diodes and their copies in the ring were not resized. Both cells are drawn, so a resize is a redraw of bias and vco and a new ring characterisation, which this round did not reach.
- **Bias current ripple.** In the converter the VCO edges kick vbp and vbn, and the current of a sense unit swings by about 20% within a cycle at typical. The start-up figure therefore compares means over whole clock periods with the mean of the last 40 periods.

## Bias

The first bias used a five-transistor OTA with a self-cascoded NMOS pair and a 16u/6u load to reach the gain of DR19. Its loop crossed at 2 MHz, and the bias took 353, 425 and 369 ns to settle within 1% at typ, slow and fast (`signoff sim benches/blocks/bias.toml bias_start`), against 40 to 100 ns before the charge phase. Intermediate failures on the way:
- A plain lv NMOS pair gives an Early voltage of 2 to 9 V, so the gain is 10 to 28.
- Source switches in the boost branches kicked the pass gate by 60 mV.
- Leakage of an off NMOS switch at 85 C put 1 mV of offset on the pass gate.

The bias of record has a symmetrical OTA with short mirrors and an NMOS output mirror drawn at the pass device's current density. Its output therefore rests at the level that the pass gate needs, and a gain of about 60 holds x within 0.51 mV of v23 over supply at all five corners. The pass-gate capacitor of 0.54 pF has about 6 kohm of rhigh in series, and in the converter the loop crosses at 20 to 23 MHz. The pass and replica devices have cascodes gated from x. A pre-charge pulse brings the pass gate to a diode-replica level, and a boost pulse charges vbp and vbn through diodes that grow with their current, so the lines head for their own settled levels. Failures met on the way:
- Idle boost cascodes on x cut the phase margin to 24 to 41 degrees.
- A shared replica cascode at four times the current made the vbp current 8% low.
- Boost devices left in triode pulled the pass gate down 50 mV.
- The loop rang after the boost until the pass-gate capacitor was raised to 0.38 pF.
- Leakage of the off switches at fast and 85 C put x 1.8 mV high. Dummy off switches on the output mirror cancel it.

| Bench (`benches/blocks/bias.toml`, commit 65f4208) | typ | slow | fast |
|---|---|---|---|
| phase margin, `bias_loop` (deg) | 78.3 | 85.0 | 71.1 |
| time to 1%, `bias_start` (ns) | 57.3 | 76.8 | 48.9 |
| vbn overshoot (%) | 0.003 | 0.000 | 0.013 |

These are schematic runs (`signoff sim benches/blocks/bias.toml bias_loop bias_start --corner typ,slow,fast --samples 0`). `bias_start` loads vbp and vbn with 38 P and 40 N units and no comparator. Without the zero of XRz it read 44.5, 60.1 and 41.7 ns, because the loop now settles from below with no overshoot. In the converter the start-up margin did not move at typ and fell by 3.5 ns at fast (Loop with the converter's loads, below).

The vbn current still moves 1.1 to 1.5% from 1.08 to 1.32 V at every corner, because the P copy's drain sits at vbn while the diode's sits at vbp. A PMOS cascode there lacks headroom at 1.08 V and was not tried.

The loop bench (`benches/bias_loop.sp`) does not use Tian's method. The OTA input, the pass cascode and the end of R_b meet on the one net x inside the block, so there is no wire to break without a new port. The bench puts its source between the divider tap and the OTA's v23 input and takes T = H / (1 - H) from the closed-loop response H = x / v_inj. The comparator also hangs on v23, so its kick on v23 counts as part of the forward path.

### Loop with the converter's loads

The loop bench first loaded vbp and vbn with 40 P and 42 N units and left the comparator out. It read 63.6, 62.5 and 68.3 degrees at typ, slow and fast on the drawn bias (CI run of commit 9d1b3fb). The bench now holds the bias as the converter does in its reset phase: run high, the charge switch on, the reset switch holding csense at vss, and ring_en low, so that the extracted ring loads vbp and vbn from reset. The comparator sits on v23 and vbn, with the array, the delay generator, a 2 pF sensor, the top level's gates and its wire estimates. On the old bias it read 56.2, 57.0 and 57.2 degrees (commit b4e7774, `signoff sim signoff/bias.toml bias_loop --corner C`).

- **Cause.** The comparator's tail is biased from vbn, and vbn follows g through the replica and the vbp diode. While csense is below the tap, the inn device carries the whole tail current and couples the tail's signal into v23, the OTA's reference input. That is a second path from the OTA output back to the OTA. Filtering the comparator's tail (attempt 1) brought the margin back to 66.4 degrees at typ, which confirms the path.
- **Check of the method.** We split the gate of the OTA's input pair from x on a copy of the extracted netlist and took Middlebrook's double injection there, once, outside CI. The same script reads the loop gain of a two-pole loop with a known answer to within 1e-12. On the old bias it read 54.7, 55.1 and 56.2 degrees, 1.0 to 1.9 degrees under the bench. With csense above the tap (reset switch open) the bench read 59.2 degrees at typ.

| Attempt | Commit | Loop bench, typ / slow / fast (deg) | Start-up margin, typ / slow / fast (ns) | Result |
|---|---|---|---|---|
| Old bias | b4e7774 | 56.2 / 57.0 / 57.2 | 40.6 / 80.9 / 17.2 | row missed |
| 1. Comparator tail and sink on vbn through 68 kohm and 0.23 pF | 6b4adc0 | 66.4 / 64.6 / 68.6 | -9.8 / not run / -16.5 | start-up row missed, backed out in ae55968 |
| 2. Pass-gate capacitor 1.0 pF (26 um square) | a6e4f47 | 64.5 / 66.5 / 65.2 | 35.5 / 80.9 / 10.3 | rows met, slow_hot start 20.4 ns late |
| 3. 0.54 pF with about 6 kohm in series (zero near 50 MHz) | 65f4208 | 72.5 / 77.6 / 67.7 | 40.4 / 97.4 / 13.7 | kept |

- **Attempt 1.** The filtered tail came up over about 45 ns and drew its gate charge from v23 all through the reset phase, so the bias current overshot by 8% and settled within 1% only after the charge phase began. A 4.5 ns filter (6 um square) still cost 15 ns of the start-up margin at typ, and the comparator went back to vbn.
- **Attempt 2.** The larger capacitor moved the crossover from about 20 to 14 MHz. The pre-charge leaves g about 120 mV low at slow_hot (ss, 1.08 V, 85 C, bcs passives), and the OTA then slews the pass gate at half the rate. The bias settled within 1% 113 ns after start there, 20.4 ns after the charge phase began, against 37.2 ns before it with 0.54 pF.
- **Attempt 3.** The zero wins back the phase without slowing the loop. The double injection reads 71.3, 76.0 and 66.9 degrees, the bench with csense above the tap 76.2, 80.0 and 73.4 degrees, and the gain margin is 17 to 21 dB. In the converter the bias settles 13.7 ns before the charge phase at fast and 20.8 ns before it at slow_hot (17.2 and 37.2 ns before), the slow conversion takes 975.1 ns (973 before), and the code at 2 pF is 115, 100 and 113 at typ, slow and fast.
- **Crossings, attempt 3.** On the drawn core (`signoff sim benches/runs.toml bias_loop --corner C`) the loop bench reads 73.9, 71.8, 74.0, 72.0, 71.7 and 74.9 degrees at sf, fs, ss_cold, ff_hot_low, ss_bcs and ff_wcs.

The start-up figures are from `signoff sim signoff/haytick.toml startup --corner typ,slow,fast,slow_hot --samples 0` on each commit, except those of the old bias, which are from the CI run of commit 9d1b3fb. The double injection, the state with csense above the tap and the slow_hot figure of the old bias were run by hand on copies of the sign-off run folders, and the script that ran them is not kept in the project.

## Comparator and delay generator

The delay generator has a 4u/0.13u PMOS charge switch (638 ohm at slow) and a 2u/0.13u NMOS reset switch (402 ohm at slow, 3.2 nA of leakage at fast). The comparator has a 8u/2u NMOS pair on a 2-unit tail, a P-unit mirror, a second stage that copies the mirror output device with a one-unit sink, and a low-threshold inverter with a weak keeper. Its systematic offset is 1.1 to 1.4 mV, and the trip edge at the kit buffer output is 74 ps on the 10 pF ramp at slow. Runs: `signoff sim benches/blocks/comp.toml comp_ramps` and `comp_static` at typ, slow and fast.

The delay residual after an a + b/slope fit over eight ramps from 1 to 10 pF is 0.76 ns at typ, 0.94 ns at slow and 0.51 ns at fast, over the 0.5 ns budget. An a + b/slope + c/sqrt(slope) fit leaves under 0.08 ns at all three corners, because the stage node integrates the current difference. The model is to interpolate the eight-ramp table, which carries this curvature. Attempts on the way:
1. A long-L load with a plain inverter left the pair in triode, with -16 mV of offset and a 1.53 ns residual.
2. The matched second stage without regeneration gave a 0.65 ns residual and a 0.44 ns edge.
3. A 20 to 200 kohm resistor from the first-stage output to the diode node gave a 0.29 to 0.68 ns residual, but edges up to 1.9 ns.
4. A cross-coupled load gave a residual of about 3 ns.

## Runs for the serious findings

Each run below was made once, outside CI, on the schematic.

| Finding | Run | typ | slow | fast |
|---|---|---|---|---|
| DR1, DR17 | `signoff run signoff/haytick.toml`, startup bench: bias within 1% of settled, after start (ns) | 61.6 | 67.2 | 53.1 |
| | first VCO edge after start (ns) | 13.7 | 21.1 | 9.8 |
| | charge phase begins after start (ns) | 79.2 | 153.0 | 46.3 |
| DR2, DR16 | `signoff sim benches/blocks/vco.toml vco_period`, k over 1.08 / 1.2 / 1.32 V | 7.55 / 6.45 / 5.71 | 9.13 / 7.64 / 6.58 | 6.77 / 5.87 / 5.27 |
| | k over -20 / 27 / 85 C | 6.50 / 6.45 / 6.48 | 9.13 / 8.95 / 8.82 | 5.05 / 5.11 / 5.27 |
| DR3, DR4 | `signoff sim signoff/haytick.toml sensitivity --corner slow`: codes/pF | | 43 | |
| | `signoff run signoff/haytick.toml`, conversion time at 2 pF (ns) | 666 | 973 | 435 |
| | VCO frequency at the corner (MHz) | 231 | 117 | 431 |
| DR18 | `signoff sim benches/blocks/bias.toml bias_loop` on commit 65f4208: phase margin (deg), with the converter's loads | 78.3 | 85.0 | 71.1 |

The start-up row fails at fast. The slow code, the slow sensitivity, the supply row (22 to 34%) and the temperature row (5.2% at slow, 4.2% at fast) fail through the VCO.

The findings from DR20 onward were run in the CI run of commit 9d1b3fb (README, Results) on the drawn core, or once outside CI where the row names `signoff sim`. The one-stage bench runs the schematic stage, and the power-up and back-to-back runs at slow and fast ran on the drawn core.

| Finding | Run | typ | slow | fast |
|---|---|---|---|---|
| DR20 | `signoff run signoff/vco.toml` in CI, k change over 1.08 to 1.32 V (%) | 4.77 | 13.47 | 1.81 |
| DR21 | `signoff sim benches/blocks/vco.toml vco_stage`, restore lag change from 1.08 to 1.32 V, rise / fall (ps) | +21.5 / -69.2 | -289.5 / -270.2 | +32.8 / -8.0 |
| DR22 | `signoff sim benches/runs.toml powerup` and `back_to_back`, shortest clock period (ns) | 4.54 | 7.54 | 3.14 |
| | shortest high time (ns) | 2.07 | 3.60 | 1.38 |
| DR25 | `signoff run signoff/haytick.toml` in CI, sensitivity (codes/pF) | 53 | 46 | 51 |
| DR26 | `signoff run signoff/vco.toml` in CI, clock at 1.20 V (MHz) | 197.5 | 135.3 | 294.8 |
| DR26 | `signoff run signoff/haytick.toml` in CI, code at 2 pF | 115 | 100 | 113 |

The typical DR22 figures are from the schematic runs under Clock gate. DR25 stays open at slow, and DR20 and DR21 at typ and slow.

## Crossings and skewed corners

We ran each block's shortest bench once at the crossings that the specification's ranges allow, with corners added to the block configurations in `benches/blocks/`. These runs are outside CI. Passives are typical unless named.

| Corner | process, VDD, temp | bias_loop margin (deg) | bias_dc x - v23 (mV) | vbn / vbp copy | comp_ramps residual (ns) | delay 1 / 10 pF (ns) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -20 C | 80.2 | -0.19 | 0.997 | 0.78 | 13.9 / 30.1 |
| ff_hot_low | ff, 1.08 V, 85 C | 75.4 | 0.35 | 1.007 | 0.70 | 13.5 / 35.7 |
| ss_bcs | ss, 1.08 V, -20 C, bcs | 75.4 | -0.09 | 0.991 | 0.39 | 12.7 / 31.6 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 80.5 | -0.14 | 1.020 | 0.93 | 12.0 / 22.2 |
| sf | sf, 1.2 V, 27 C | 79.8 | -0.34 | 1.011 | | |
| fs | fs, 1.2 V, 27 C | 77.6 | -0.25 | 1.009 | | |

Runs: `signoff sim benches/blocks/bias.toml bias_loop --corner C`, `... bias_dc --corner C` and `signoff sim benches/blocks/comp.toml comp_ramps --corner C`. The bias_loop column is from commit 65f4208, with the converter's loads on the bias. The other columns were not run again for that change. Both blocks work at every crossing. The bias loop keeps 60 degrees everywhere. The comparator's residual after an a + b/slope fit is over the 0.5 ns budget at three crossings, as it is at typ and slow, so the model interpolates the eight-ramp table instead (R2-1).

The vbn branch copies vbp through two P units whose drains sit at vbn, not at vbp, so its current is 0.9% low to 2.0% high of the vbp branch across the crossings. The N ramp current of the ring follows that error while the P ramp current does not. This is a fixed error at each corner, and its change over supply is what reaches the supply row.

## Runs on the drawn core outside CI

We ran each bench below once, outside CI, on commit 8b42b28, before the output register on the code pins and the capacitive output loads came in (CI run time, above). The converter benches simulate rarray, bias and vco extracted (capacitance only) and delay_gen, comparator and outbuf as schematics, as `signoff/haytick.toml` does. signoff prints such rows as "on the schematic" because three leaves are still schematics. The netlists it wrote hold the extracted rarray, bias and vco (400, 439 and 664 capacitors). Every command was run from the project root with `build/venv/bin` on the path, one ngspice thread each. The run folders are scratch and are not kept in the project.

### Power-up and back to back

| Bench | Corner | Code | Conversion (ns) | Shortest period (ns) | Shortest high (ns) | Shortest low (ns) | Command |
|---|---|---|---|---|---|---|---|
| powerup | slow | 100 | 973.0 | 7.786 | 3.617 | 4.112 | `signoff sim benches/runs.toml powerup --corner slow --samples 0 -j 1 --out /tmp/haytick/outside/powerup_slow` |
| powerup | fast | 112 | 452.5 | 3.147 | 1.398 | 1.702 | `signoff sim benches/runs.toml powerup --corner fast --samples 0 -j 1 --out /tmp/haytick/outside/powerup_fast` |
| back_to_back | slow | 100, 100 | 972.6, 954.0 | 7.535 | 3.597 | 3.938 | `signoff sim benches/runs.toml back_to_back --corner slow --samples 0 -j 1 --out /tmp/haytick/outside/back_to_back_slow` |
| back_to_back | fast | 112, 112 | 452.1, 444.6 | 3.142 | 1.381 | 1.673 | `signoff sim benches/runs.toml back_to_back --corner fast --samples 0 -j 1 --out /tmp/haytick/outside/back_to_back_fast` |

- No clock period is under the 2.2 ns that the logic closes at. The shortest is 3.14 ns at fast.
- No high or low time is under 1.1 ns (half of 2.2 ns). The shortest is 1.38 ns high at fast, where the clock is high for 44% of its period. The kit's min_pulse_width for sg13g2_dfrbp_1 in the slow Liberty (slow_1p08V_125C) is 0.18 to 0.21 ns at the smallest clock slew.
- Both powerup runs gave no clock edge before start. The second start followed the first done by 23.2 ns at slow and 17.3 ns at fast.
- At slow the code of 100 meets the `convert` row with no margin, and the conversion takes 973 ns against 1000 ns.

### Start-up and bias loop at the skewed corners

These four runs are from commit 65f4208, after the bias loop got its lead zero (Bias, Loop with the converter's loads).

| Bench | Corner | settle_margin_ns | min_period_ns | Settled period (ns) | Overshoot n / p (%) | Phase margin (deg) | Command |
|---|---|---|---|---|---|---|---|
| startup | sf | 56.17 | 4.949 | 5.143 | 2.9 / 2.6 | | `signoff sim benches/runs.toml startup --corner sf,fs --samples 0 -j 2` |
| startup | fs | 30.03 | 4.798 | 4.999 | 3.9 / 3.8 | | as above |
| bias_loop | sf | | | | | 73.95 | `signoff sim benches/runs.toml bias_loop --corner sf,fs,ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1` |
| bias_loop | fs | | | | | 71.81 | as above |

Both corners meet the start-up row (margin at least 0), the 2.2 ns period and the 60 degree margin. bias_loop reads x - v23 of -0.15 mV at sf and -0.10 mV at fs, with 43.8 dB of DC loop gain at both.

### Crossings

The crossing corners are in `benches/runs.toml`, copied from `benches/blocks/vco.toml`. They lie outside the specification's locked corners, so a miss here is a finding and no row of CI.

| Corner | process, VDD, temp, passives | Code at 2 pF (fractional) | Conversion (ns) | settle_margin_ns | min_period_ns (settled) | Limits missed |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -20 C, typ | 100 (98.72) | 781.7 | 58.37 | 6.204 (6.450) | none, code exactly at 100 |
| ff_hot_low | ff, 1.08 V, 85 C, typ | 110 (108.64) | 607.4 | 23.41 | 4.411 (4.648) | none |
| ss_bcs | ss, 1.08 V, -20 C, bcs | 99 (97.32) | 600.6 | 39.89 | 4.765 (4.964) | code under 100 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 103 (101.55) | 745.3 | 49.05 | 5.435 (6.161) | none |

Commands, with C the corner: `signoff sim benches/runs.toml convert --corner C --samples 0 -j 1 --out /tmp/haytick/outside/convert_C` and `signoff sim benches/runs.toml startup --corner C --samples 0 -j 1 --out /tmp/haytick/outside/startup_C`.

- ss_bcs misses the code row by one LSB, and ss_cold meets it with none to spare. The fractional code is under 100 at both, at 97.3 and 98.7.
- The VCO unit current overshoots its settled value by 9.9% at ff_wcs and by 9.7 to 9.8% at fs, where the design review (R2-2) records 0.7 to 6.7%. The start-up clock then runs 12% faster than settled at ff_wcs (5.44 against 6.16 ns). That is still far above 2.2 ns. The startup bench was not run at fast here.
- The mean vdda current during conversion is 161, 224, 208 and 239 uA at ss_cold, ff_hot_low, ss_bcs and ff_wcs.

### One-stage ring bench (DR21)

`benches/blocks/vco_stage.sp` runs the schematic stage, which carries no wiring load because the ring is drawn. The drawn ring adds 1.9 to 5.3 fF on each stage node. The bench steps its own supply over 1.08, 1.20 and 1.32 V at each corner. Every step found all eight crossings.

| Corner | Restore lag, rising (ps) | Restore lag, falling (ps) | Lag change 1.08 to 1.32 V, rise / fall (ps) | Time outside the ramp (ns) | Ramp to mid-supply (ns) | tout_change_ps | k_change_est_pct |
|---|---|---|---|---|---|---|---|
| typ | 949.1 / 929.0 / 970.6 | 669.9 / 605.5 / 600.7 | +21.5 / -69.2 | 1.208 / 1.138 / 1.142 | 0.948 | 70.1 | 3.36 |
| slow | 1414 / 1195 / 1125 | 1090 / 893.3 / 819.7 | -289.5 / -270.2 | 1.972 / 1.692 / 1.575 | 1.318 | 397.0 | 13.19 |
| fast | 689.3 / 692.2 / 722.1 | 458.1 / 443.9 / 450.1 | +32.8 / -8.0 | 0.774 / 0.751 / 0.760 | 0.622 | 22.8 | 1.66 |
| ss_bcs | 959.9 / 802.0 / 726.8 | 758.5 / 602.0 / 513.2 | -233.1 / -245.3 | 1.176 / 0.968 / 0.860 | 0.792 | 316.6 | 17.99 |

The three figures in a cell are at 1.08, 1.20 and 1.32 V. Commands: `signoff sim benches/blocks/vco.toml vco_stage --corner C --samples 0 -j 1 --out /tmp/haytick/outside/vco_stage_C` for slow, fast and ss_bcs, and the same with `--out /tmp/haytick/outside/vco_stage_try` for typ.

- The restore lag moves 8 to 290 ps from 1.08 to 1.32 V, against the plan's 9 ps at slow and 3.5 ps at fast. Both edges miss at every corner.
- The time outside the ramp is longer than the ramp itself at every corner (1.14 against 0.95 ns at typ). At ss_bcs it is 1.22 times the ramp at 1.20 V, and the estimated k change is the largest there at 18%. This is probably why the code falls to 99 at ss_bcs. Against ss_cold, the bcs passives make R_d 0.75 times as large, while the settled clock period only falls from 6.45 to 4.96 ns (1.30 times the rate), because the restore time does not scale with the ramp.
- The ramp of the built stage is 0.62 to 1.32 ns, about half of the plan's 1.17 to 3.0 ns.
- The ring configuration needed `vco_stage` and `vco_bias` as cells before the bench could run, since signoff copies only the subcircuits of listed cells. Our first try at each corner stopped on "unknown subckt" before any simulation. The typical run was then made once as the check of the fixed configuration.

### Not run

Every run asked for was made once. Nothing was run at other corners, at other capacitances, or under mismatch. The startup_clock_period row belongs to `signoff/haytick.toml` alone, so signoff did not judge min_period_ns in these runs. The figures above are compared with 2.2 ns here by hand.

## Clock gate

outbuf now gates the combined clock with a latch that is open while the clock is low, and the latched enable (ring_en) resets the ring. The stop runt of the first cut is gone. `signoff sim benches/blocks/vco.toml vco_restart --corner typ` stops run for 30 ns: the last clock pulse before the stop is a full 2.27 ns, the clock stays under 0.5 mV while stopped, ring_en falls 0.19 ns after run (run fell in a low phase), and after the restart the first period is 2.6% short of the settled 4.84 ns, with the shortest high time 2.14 ns and low time 2.56 ns. The gate bench on ideal phases (`outbuf_gate`) drops run 0.7 ns into a high phase and raises it 0.3 ns into one. The latch holds ring_en until the next low phase both times, and every gated pulse is at least 1.89 ns wide at typ, slow and fast. The outbuf draws 20 to 27 uA there, over the 15 uA that the plan gives it.

- **Floating restore outputs at start.** The first conversion straight after power-up (`signoff sim benches/runs.toml powerup --corner typ`) gave the right code (111) but two clock pulses of 0.62 and 0.21 ns right after start. The starved restore inverters have no current while the bias is off, so their outputs float, and when the bias came on they settled through the XOR tree while the gate latch was open. Every restore output now has a reset device on ring_en like its ring node. The same run then gave code 109, 659.8 ns, no clock edge before start, and a shortest period of 4.65 ns with 2.14 ns high and 2.49 ns low.
- **Back to back.** `signoff sim benches/runs.toml back_to_back --corner typ` starts a second conversion 19.9 ns after the first done. Both codes are 109 (659.9 and 648.4 ns), and the shortest period over both is 4.54 ns with 2.07 ns high and 2.46 ns low. The power-up and back-to-back runs were made at typ only.

## Core layout

`make layout` runs `layout/core.py`, which draws rarray, bias and vco from the kit's PCells. Each passes DRC on the kit's KLayout deck, LVS and capacitance extraction in its own `signoff run signoff/CELL.toml`, and the converter configuration simulates all three extracted.

- **rarray.** 14 by 4 units at a 3 um pitch. The 24 active units fill the middle two rows about one centre, with R_b exact, the lower divider exact and R_d 0.045 of a pitch off, and the outer ring of 32 dummies has both heads on the substrate ring. The charge row reads 493, 686 and 324 ns at typ, slow and fast on the extracted array. A first draw overlapped the right dummy column with the ring and failed twelve DRC rules. The wire estimates left the schematic, because ideal capacitors fail LVS. Magic extracts each rhigh body as its own net, so `rarray.wiring_fF` (458 fF) counts about 400 fF of body capacitance that the rhigh model already carries.
- **bias.** Rows of devices read from the schematic, with the input pair ABBA between dummies, the pass and replica stacks interleaved, and the vbp diode against the vbn copy in a common centroid. The drawn cell first gave 52.9, 51.3 and 59.1 degrees of loop margin at typ, slow and fast. Ten placement and wiring changes brought that to 59.6, 58.2 and 65.0, still under 60. The cause is 5 to 11 fF on the OTA mirror nodes and x against 2 fF in the estimates. The fix was in the circuit: the dominant-pole cap grew from 0.38 to 0.54 pF (19 x 19 um), and the drawn cell then met 60 degrees at every corner, at least 63.8 (`signoff run signoff/bias.toml`).
- **rarray, 28 units.** With R_d at 12 units and the divider at 4 over 8, the array is two rows of 14 active units, and every unit has a partner of its own string point-symmetric about the centre (`signoff run signoff/rarray.toml`, SIGNOFF PASS).
- **vco, first draw.** Five copies of one stage cell from the shared row code, the starve units of all stages in two rows beside the local diode. DRC and LVS passed, but the extraction gave 7.0 to 7.6 fF on the starved restore output o (0.5 fF estimated), 18.8 to 20.7 fF on the next-stage drive q (1.5 fF) and 8.8 to 9.6 fF on the ramp node c (2 fF). The extracted ring ran at 131 MHz at typ against about 204 MHz on the schematic, and vco_supply read 9.42%, 17.6% and 4.75% at typ, slow and fast (`signoff run signoff/vco.toml`). The restore is starved at I_b/4, so every fF on o costs about 0.25 ns an edge. Sizing did not help: a restore starved at I_b/2 gave 163 MHz and 12.4% at typ, and doubled drive inverters on q and ph as well gave 162 MHz and 11.6% (`signoff sim signoff/vco.toml vco_supply --corner typ` on tree copies).
- **vco, second draw.** Each stage now has its own drawing, an NMOS row under a PMOS row with every gate pair joined in poly across one channel, so o and c never leave that channel. C_L sits over the switch drains, the reset devices go into a gap of each stage, and the stages stand on the floor in the order 1 5 2 4 3 with the q hops on Metal5. The longer hop back (X4 to X5) has a Metal5 level of its own. The extracted wiring is 1.9 to 2.0 fF on o, 3.3 to 3.4 fF on c and 4.1 to 5.3 fF on q (the high one is the two-pitch hop back), and the total wiring fell from 555 to 292 fF. The ring runs at 189.6, 197.5 and 198.7 MHz at 1.08, 1.20 and 1.32 V at typ, and vco_supply reads 4.77% there (`signoff sim signoff/vco.toml vco_supply --corner typ`). The bias and rarray drawings came out identical to the ones before the change (KLayout layout compare). The cap_cmim share of a ring node is still under the plan's 85% (DR27).
