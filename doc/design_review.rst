Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it. Nothing was simulated in
that review. A second review of the changed plan added DR16 to DR19, and a
review of the plan and the specification added R2-1 and R2-2, a review of the changed plan after the first cut added DR20 to DR24, and a review of the changes that moved the charge switch, R_d, the divider and the reset phase added DR25 to DR30. DR31 came from the loop bench with the converter's loads. The status
column gives the state of the schematic first cut and names the run behind it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - An OTA driving the VCO gate line (1 to 7 pF) from a 5 to 10 uA tail slews for 60 to 900 ns at slow, so counting starts before the bias settles.
     - serious
     - The OTA drives only the pass device and its replica. vbp and vbn are diode nodes charged by their own branches.
     - ``bias_startup`` row at typ, slow and fast. Built as planned; the VCO load is 40 P and 40 N units on diode lines. Met at typ (17.6 ns) and slow (85.8 ns), missed at fast (-6.8 ns) and listed.
   * - DR2
     - A starved stage driven by a slow ramp has a dead zone, so T grows with 2 VDD minus the thresholds and the code moves 11% over supply at fast.
     - serious
     - Every starved stage sees a sharp edge from an element that switches at one threshold in both directions.
     - VCO block bench (``benches/blocks/vco_period.sp``), ``supply_change`` and ``temperature_change``. Open: every stage is driven by a restoring inverter, but T I / (C_L VDD) still moves 26 to 33% over supply, so the supply row reads 22 to 34% and the temperature row 5.2% at slow and 4.2% at fast.
   * - DR3
     - At 140 MHz the sensitivity at slow is 51.4 codes/pF, too close to 50.
     - serious
     - The counter closes at 2.2 ns, the VCO runs near 240 MHz at typ and 427 MHz at fast.
     - ``sensitivity`` row, VCO bench at fast. Open: 431 MHz at fast, but only 117 MHz at slow, so the sensitivity at slow is 43 codes/pF.
   * - DR4
     - The slow conversion time omitted the start-up stretch, a C_p near 130 fF and the charge switch, and summed to 965 to 990 ns.
     - serious
     - Eight reset cycles in the plan, C_p of 130 fF and the start-up in the budget. The design has 16 reset cycles, because the bias needs 53 to 72 ns to settle.
     - ``conversion_time`` row at slow. Met at 973 ns with a 16-cycle reset phase; C_p read from the comparator bench is about 105 to 110 fF.
   * - DR5
     - A PMOS-input OTA at VDD/3 has 6 to 11 mV of systematic offset and reaches triode at ff, 85 C, 1.32 V.
     - moderate
     - R_b from vdda to x, NMOS pass, NMOS-input OTA at the shared two-thirds tap.
     - Bias DC bench over supply (``benches/blocks/bias_dc.sp``). Built as planned; x within 0.51 mV of v23 at all five corners.
   * - DR6
     - With one unit size the divider added 0.68% of code spread, 1.1% in all.
     - moderate
     - Shared tap and 2 x 28 um units.
     - ``mismatch_spread`` (stretch), 30 seeds at typ. Missed: 1.57% sigma over mean.
   * - DR7
     - A 2 ns delay-change budget contradicts a 2 mV offset, which moves the delay 10 ns between the 1 and 10 pF ramps.
     - moderate
     - Budget the residual after an a + b/slope fit.
     - Comparator ramp bench at eight ramps. The residual is 0.76 ns at typ and 0.94 ns at slow, over the 0.5 ns budget; the model is to interpolate the eight-ramp table (R2-1).
   * - DR8
     - At stop only one or two ring stages switch, so the next start can carry three edges and outbuf can rest at mid-rail.
     - moderate
     - A reset device on every ring node, driven by run at alternating levels, and outbuf held low while run is low.
     - VCO restart bench (``benches/blocks/vco_restart.sp``). Built. Restart periods within 1.2% of settled; the last high phase before stop is cut short after the counter froze, which clocks nothing.
   * - DR9
     - The integer code takes up to 1 LSB of a span, 0.9% of the supply and temperature rows at slow.
     - moderate
     - Analog drift budgets of 2.4%, 3.6% and 1.1%. The convert benches also print a fractional code.
     - ``supply_change``, ``temperature_change``; ``code_frac`` figures of every convert bench.
   * - DR10
     - rarray had no div_bot, so the divider stayed on or floated. A 1 kohm footer shifts the code 1.6%.
     - moderate
     - div_bot port and a footer under 0.1% of the divider.
     - Bias block, a 20u/0.13u footer under 60 ohm at slow. Idle current not yet checked in a power-up bench.
   * - DR11
     - Clearing every register on rst_n left rst_sw and chg_n low, so csense charged after power-up.
     - minor
     - rst_n sets rst_sw and chg_n high and run and done low.
     - RTL (``rtl/haytick_logic.sv``): both switch controls are the inverse of ``charging``, which rst_n clears. The logic reset test is not built yet.
   * - DR12
     - The supply row at tt, ss and ff alone misses the skewed corners.
     - moderate
     - sf and fs corners.
     - ``supply_change`` runs at all five process corners and the project's ``slow_hot`` corner.
   * - DR13
     - A per-block analog configuration cannot include the models lock.
     - minor
     - Each drawn block gets its own locked limits.
     - Layout work, not started.
   * - DR14
     - CI holds 70 to 100 converter transients of 1 to 1.5 minutes each.
     - minor
     - Each transient stops about 20 ns after done and saves only what it measures.
     - CI wall time in the README. One converter run takes about 2 minutes at typ.
   * - DR15
     - On the 10 pF ramp at slow the trip can sit near mid-rail for several clock periods.
     - minor
     - Trip edge under 1 ns at the logic input; the first trip is latched.
     - Comparator ramp bench: 74 ps at slow on the 10 pF ramp.
   * - DR16
     - Plain restoring inverters add 20 to 26% of the period with a delay that does not follow R_b.
     - serious
     - Restoring elements that switch at one threshold and whose delay scales with the starve current.
     - VCO block bench. Open: the restoring inverters are plain, and their delay plus the charge dump at the switch node move T I / (C_L VDD) by 26 to 33% over supply. Sizing reached 14 to 34% at best.
   * - DR17
     - The replica branch charged vbp then vbn with I_b alone, 124 ns before the ring runs at slow.
     - serious
     - Pre-charge of the pass and replica gates and of the diode lines when run rises.
     - ``bias_startup`` row. Pre-charge of the pass gate and diode-width boost built; settles within 1% in 40 to 46 ns in the block bench, 53 to 72 ns in the converter.
   * - DR18
     - The bias loop had about 48 degrees of margin, 30 to 38 with the mirror doublet.
     - serious
     - The pass-gate node is the dominant pole, sized at slow.
     - ``bias_stability`` row at typ, slow and fast (DR31).
   * - DR19
     - The 5-transistor OTA rests far from the pass gate level, so x moves 2 to 5 mV over supply.
     - moderate
     - Gain of about 170 or a pass arrangement whose gate level sits near the OTA balance.
     - Bias DC bench over supply. Built with an OTA whose output mirror is drawn at the pass device's current density, so a gain near 60 holds x within 0.51 mV.
   * - R2-1
     - The model's delay a + b/slope is a straight line in C_s, so the INL row cannot see comparator curvature (3 ns at 5 pF is 1.3 LSB at 427 MHz).
     - serious
     - Simulate the comparator delay at eight ramps from 1 to 10 pF at each corner and let the model interpolate that table.
     - Comparator ramp bench at eight ramps (built). The model is not built yet; its pending row carries the rule.
   * - R2-2
     - A start-up boost that reaches the starve devices can clock the logic faster than its closed 2.2 ns period at slow transistors, 1.08 V, 85 C and bcs passives.
     - serious
     - A row for the shortest clock period from the first edge, boost included, at that crossing.
     - ``startup_clock_period`` row of the project (``startup.min_period_ns`` at least 2.2 ns) at typ, slow, fast and the ``slow_hot`` corner. The boost grows current and diode width together. On the schematic first cut the VCO unit current overshot by 0.7 to 6.7% (2.32 ns at fast, 4.49 ns at slow_hot). On the drawn core it overshoots by 0.1% at slow_hot to 10.6% at slow in CI, and by 9.7 to 9.9% at fs and at ff with wcs passives outside CI, where the start-up clock runs 12% faster than settled. The row is met at every corner, with 3.16 ns at fast as the shortest (CI run in the README).
   * - DR20
     - The first cut ran the ring at the counter rate. Its restoring inverters and switch-node charge held a third of the period, so T I / (C_L VDD) moved 26 to 33% over supply.
     - serious
     - The ring runs at a fifth of the counter clock with steered, cascoded starve currents, and outbuf XORs the five phases. R_d is 11 units.
     - ``vco_supply`` row of ``signoff/vco.toml`` on the schematic: 3.29% at typ, 11.8% at slow, 1.06% at fast (design A4). Open and listed with the designs tried. The converter rows run on this ring in ``signoff run signoff/haytick.toml``.
   * - DR21
     - A starved stage and one restoring inverter do not invert, and the restore lag grows with the slow ramps.
     - serious
     - The restore has two inversions after the starved stage, so each stage inverts. The lag is benched on one stage before sizing.
     - The ring closes with five inverting stages (``vco_restart`` at typ runs and restarts cleanly). The one-stage bench is ``vco_stage`` in ``benches/blocks/vco.toml``, run once outside CI at typ, slow, fast and ss with bcs passives (design notes, Runs on the drawn core outside CI). The restore lag moves 8 to 290 ps from 1.08 to 1.32 V against the plan's 9 ps at slow and 3.5 ps at fast, and the time outside the ramp is longer than the ramp at every corner. Open.
   * - DR22
     - If run alone enabled the bias, the ring could lose its current before the gate latch opened, and the ring would never be reset.
     - serious
     - The bias and ring current are enabled by run or ring_en through a kit OR gate at the top level.
     - ``vco_restart`` at typ: ring_en falls 0.19 ns after run, no runt, 2.14 ns shortest high time after the restart. Power-up and back-to-back conversions at typ (``benches/runs.toml``): no pulse under 2.07 ns and codes of 109, after the restore outputs got their own reset. On the drawn core at slow and fast, once outside CI: no period under 3.14 ns, no high time under 1.38 ns, no clock before start, codes of 100 and 112.
   * - DR23
     - A boost above the settled current clocks the logic too fast at fast.
     - moderate
     - The boost grows current and diode width together (R2-2).
     - ``startup_clock_period`` row at typ, slow, fast and ``slow_hot`` in ``signoff run signoff/haytick.toml``.
   * - DR24
     - The drift budgets assumed one LSB at code 167, but the lowest code at 2 pF is 121 at slow.
     - moderate
     - Budgets of 2.17% over supply, 3.17% over temperature and 1.17% for the model. Charge switch under 300 ohm at slow.
     - ``supply_change`` and ``temperature_change`` rows. The charge switch is now 16u/0.13u in eight fingers, under 300 ohm at slow. The supply row still misses through the ring.
   * - DR25
     - With R_d of 12 units and the ring at 133 MHz at slow, the sensitivity at slow is about 47.5 codes/pF. A larger R_d cannot close it, because 13 units take the slow conversion to about 1032 ns.
     - serious
     - A ring of at least 147 MHz at slow (about 225 MHz at typ) with 12 units. Not done, since the ring's clock rate is tied to its supply error.
     - ``sensitivity`` row at slow. Open, pending.
   * - DR26
     - The drawn ring ran at 0.64 of its schematic rate (131 against 204 MHz at typ), so on the extracted core the code at 2 pF, the sensitivity and the slow conversion time all miss.
     - serious
     - Shorter ring-node wires, then C_L and the stage current sized on the extracted netlist.
     - The stage was redrawn with o, c and q local (1.9 to 2.0, 3.3 to 3.4 and 4.1 to 5.3 fF), and the extracted ring runs at 197.5 MHz at typ (``signoff sim signoff/vco.toml vco_supply --corner typ``). In the CI run of commit 9d1b3fb (README, Results) the code at 2 pF is 115, 100 and 113 and the conversion time at slow 973 ns, both met, while the sensitivity at slow is 46 codes/pF and stays open (DR25).
   * - DR27
     - On the extracted ring the cap_cmim share of a ring node is 55 to 64%, under the plan's 85%, so the code follows wire and device capacitance.
     - moderate
     - The same redraw as DR26, with the share read from the extraction.
     - Extraction of the ring node capacitances. Open.
   * - DR28
     - The fast clock is 1.57 times the typical one where the plan's passives predict 1.71, so k at fast is about 8% off typ, and that share is not split into supply, temperature and process.
     - moderate
     - Split the error on the ring bench over supply and temperature at fast before any resizing.
     - Split once outside CI on the drawn ring (``signoff sim signoff/vco.toml vco_supply`` at typ and fast, with ``--at temp=27`` or ``--at temp=85``). k at 1.2 V is 13.35 at tt and 27 C, 13.78 at tt and 85 C, 13.07 at ff with bcs passives and 27 C, and 13.63 at ff and 85 C. From typ to fast, process and passives move k by -2.1%, temperature by +4.3% (+3.3% at tt) and the step to 1.32 V by +0.5%, so k at fast is 2.6% over typ. The temperature share is the larger one, and it is what the temperature row misses at fast. Open.
   * - DR29
     - The lowest code at 2 pF of about 107 at slow makes one LSB 0.93%, which leaves 2.07% of the supply budget against 2.13% allocated.
     - minor
     - Recompute the budgets from the measured slow code, or a faster ring (DR25).
     - ``supply_change`` row. Open.
   * - DR30
     - Every converter bench now starts 30 ns after a supply ramp from 0 V, so no bench starts from an idle state that settled over a long time, and the cause of the failed idle operating point at ss and -20 C is not known.
     - moderate
     - Find the node that stops the idle operating point and give every disabled analog node a level on run or ring_en.
     - Run once outside CI on the schematic at slow (design notes, Idle operating point, cause). The idle state is unique, with the bias off and every node defined, and a nodeset, KLU or a 1 Tohm shunt reach it. The failure is the solver's route, with about 20 nodes set by leakage alone, and clamps on twelve of them did not cure it, so no circuit change was made. The benches keep the supply ramp, and the back-to-back bench (second conversion after 20 ns idle) still covers a start from idle. Closed without a circuit change.
   * - DR31
     - The comparator's tail follows vbn and kicks v23, the OTA's reference, so the loaded bias loop had 56.2 to 57.2 degrees.
     - moderate
     - About 6 kohm in series with the pass-gate capacitor.
     - ``bias_stability``: 72.5, 77.6 and 67.7 degrees.
