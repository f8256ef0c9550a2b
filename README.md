# Haytick

Haytick is a reference-free capacitance-to-digital converter IP for IHP SG13G2. It reads a 1 to 10 pF pressure or humidity sensor for an energy-harvesting sensor node and aims at 2 pF in 1 us or less. There is no voltage or current reference on the chip. An rhigh RC charges the sensor to two thirds of VDD while a current-starved ring VCO, biased at VDD/3 over a matched rhigh resistor, clocks a 12-bit counter, so VDD and the sheet resistance cancel to first order and the code follows C_sense over a cap_cmim unit.

    code = f_clk t_charge = (m / k) (R_d / R_b) ((C_s + C_p) / C_L) u ln(1/u),   u = 1/3

Here m is the ring stage current over I_b, k = T_clk I / (C_L VDD) is 1 for an ideal stage that ramps C_L to mid-supply in each half clock period, and R_d / R_b = 12. The ring runs at a fifth of the counter clock. Its ten ramps per period are each about 2 ns at typ, and the output buffer combines the five restored phases into one clock with five rising edges per ring period.

## Block diagram

    start, rst_n                 rarray: R_d 12 units, R_b 4 units, divider 4 over 8 units
        |                          | rd_top, csense        | vdda, x         | v23      | div_bot
        v                          v                       v                 v          v
    +---------+ chg_n, rst_sw  +-----------+  csense  +------------+  v23  +---------------------+
    |  logic  |--------------->| delay_gen |--------->| comparator |<------| bias: OTA, pass,    |
    | control |                +-----------+          +-----+------+  vbn  | replica, vbp, vbn   |
    | counter |<----------------- trip -------------------+  <----------- |                     |
    |         |<-- clk -- outbuf <-- ph1..ph5 -- vco (5 stages) <-- vbp, vbn --+                  |
    +----+----+        run enables comparator and outbuf; run or ring_en enables bias and vco
         v code[11:0], done

| Port | Direction | Function |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies at the same voltage, 1.08 to 1.32 V |
| csense | analog | sensor node, 1 to 10 pF to vss |
| start | input | a rising edge starts a conversion |
| rst_n | input | asynchronous reset to idle, active low |
| code[11:0] | output | result, valid while done is high |
| done | output | set when a code is latched, cleared by the next start |

A start edge sets run. The bias, divider, comparator and ring power up, the charge switch closes, and the combined clock drives the logic through 14 reset cycles while the reset switch holds csense at vss. The charge phase begins when the reset switch opens and counts clock cycles until the synchronised comparator trip, and run falls one cycle after the counter freezes. The charge switch stays on for the whole run, so that the step on R_d comes at start and not at the charge start, where it kicked the bias through the array. outbuf gates the clock with a latch that is open only while the combined clock is low, and its latched enable (ring_en) resets the ring. The bias and ring current stay on while run or ring_en is high, so the ring always delivers the low phase that stops it. The counter saturates at 4095.

## Results

Every figure comes from one `signoff run signoff/haytick.toml` of the design of record, in the working tree and not on a clean clone. rarray and bias are drawn and simulated extracted, and the ring, outbuf, comparator and delay generator are schematics with estimated wire loads. The schematic-only figures of the same rows were not rerun for this design, and the first cut's schematic figures are in the design notes. The table was written by `python3 -m haytick.results` from that run's `build/signoff/haytick/`. Corners: typ is tt, 1.2 V, 27 C. slow is ss, 1.08 V, -20 C with wcs passives. fast is ff, 1.32 V, 85 C with bcs passives. sf and fs are at 1.2 V and 27 C. slow_hot (ss, 1.08 V, 85 C, bcs passives) is the project's own corner for the start-up clock. The supply row runs at each process corner at -20 and 85 C. A row that fails stands in `signoff/pending` with its reason, and "not built" marks the model, the logic bench and the flow, which do not exist yet.

| Row | Figure | Limit | typ | slow | fast | other | Status |
|---|---|---|---|---|---|---|---|
| convert_typ | convert.code_2p | at least 100, at most 4094 LSB | 110 |  |  |  | pass (schematic) |
| convert | convert.code_2p | at least 100, at most 4094 LSB | 110 | 97.0 | 107 |  | fail (schematic) |
| conversion_time | convert.tconv_ns | at most 1000 ns | 666 | 944 | 443 |  | pass (schematic) |
| sensitivity | sensitivity.codes_per_pf | at least 50 codes/pF |  |  |  |  | no figure, a run failed |
| supply_change | supply.code_change_pct | at most 3 % |  |  |  |  | no figure, a run failed |
| temperature_change | temperature.code_change_pct | at most 4 % |  | 2.0 | 4.5 |  | fail (schematic) |
| supply_current | convert.iavg_ua | at most 300 uA | 217 |  |  |  | pass (schematic) |
| inl | model.inl_lsb | at most 1 LSB |  |  |  |  | not built |
| model_agreement | model.code_2p_error_pct | at most 2 % |  |  |  |  | not built |
| bias_stability | bias_loop.phase_margin_deg | at least 60 deg | 64.9 | 63.8 | 69.5 |  | pass (configured) |
| bias_startup | startup.settle_margin_ns | at least 0 ns | -24.3 | -30.5 | 40.1 |  | fail (schematic) |
| logic_bench | logic.failures | at most 0 |  |  |  |  | not built |
| logic_checks | logic.checks | at least 20 |  |  |  |  | not built |
| logic_reset | logic.unknown_outputs | at most 0 |  |  |  |  | not built |
| flow_period | flow.period_ns | at most 2.5 ns |  |  |  |  | not built |
| flow_derate | flow.derate_pct | at least 5 % |  |  |  |  | not built |
| setup_slow | flow.setup_slack_slow_ns | at least 0 ns |  |  |  |  | not built |
| hold_slow | flow.hold_slack_slow_ns | at least 0 ns |  |  |  |  | not built |
| setup_fast | flow.setup_slack_fast_ns | at least 0 ns |  |  |  |  | not built |
| hold_fast | flow.hold_slack_fast_ns | at least 0 ns |  |  |  |  | not built |
| route_violations | flow.route_violations | at most 0 |  |  |  |  | not built |
| conversion_time_10p | model.tconv_10p_ns | at most 5000 ns (stretch) |  |  |  |  | not built |
| mismatch_spread | convert.code_2p | at most 0.01 (stretch) |  |  |  | typ, sigma/mean of 30 samples: 0.0218 | stretch, missed (schematic) |
| startup_clock_period | startup.min_period_ns | at least 2.2 ns | 4.6 | 7.4 | 3.1 | slow_hot: 3.7 | pass (schematic) |

The sensitivity and supply rows have no figure in the table because one run of each failed its operating point at slow and -20 C. The runs that ended printed 50 codes/pF at typ and 48 at fast, and these supply changes: at -20 C 4.5% at typ, sf and fs and 1.8% at fast, and at 85 C 1.9% at typ and sf, 0.9% at fs and fast, 5.8% at slow and 11.4% at slow_hot (command logs of the same run). The label "(schematic)" comes from the sign-off report and means that not every cell is drawn. The ring causes the misses at slow and over supply and temperature. It runs at 207 MHz at typ instead of 250 MHz, and its k moves 11.8% over supply at slow (`doc/design_notes.md`). The drawn cells have their own configurations: `signoff run signoff/rarray.toml` and `signoff run signoff/bias.toml` end SIGNOFF PASS, and `signoff run signoff/vco.toml` ends SIGNOFF OPEN with the ring's supply row on the schematic.

One converter run at typical (`make typ CSENSE=2p`) takes about 2 minutes on one core. The converter's sign-off run of this design took about 40 minutes of wall time on 8 cores shared with other simulations. The whole CI of the first cut took 21 to 29 minutes on 8 cores, and CI has not been timed on a clean clone of this design. On a 2-core machine it would take well over an hour, and most of it is the 30-sample mismatch run and the 36 supply steps.

## Tools

The project needs these tools on the machine. `.ci/run` installs the Python packages and checks for the rest.

- `signoff`, the project's sign-off command. Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), and Icarus Verilog.
- The IHP SG13G2 kit under `PDK_ROOT` (models, sg13g2_stdcell SPICE netlist and Liberty, KLayout PCells and DRC deck).
- KLayout for `make layout`, and Magic and Netgen, which `signoff` uses for extraction and LVS.
- OpenROAD-flow-scripts under `FLOW_HOME` with its ihp-sg13g2 platform, and OpenSTA, for the logic's flow.
- Python 3 with numpy, pytest and matplotlib (`requirements.txt`).

## Use

| Command | What it does |
|---|---|
| `make typ CSENSE=2p` | one conversion at typical (tt, 1.2 V, 27 C), prints the code and the conversion time |
| `make corners` | `signoff run signoff/haytick.toml`: every row at every corner, the model, the logic bench and flow, the 30-seed mismatch run and the planted faults |
| `make schematic` | the converter rows on the schematics alone, into `build/signoff/haytick-schematic/` |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` (the test command of CI) |
| `make model CORNER=slow` | the model bench at one corner: fit, agreement at 2 pF and the 1 to 10 pF sweep |
| `make logic`, `make flow` | the logic's self-checking bench and reset test, and its OpenROAD flow at 2.2 ns |
| `make blocks CORNER=slow` | the ring, comparator and bias block benches at one corner |
| `make layout` | draws rarray, bias and vco from the kit's PCells (`layout/core.py`) into `build/layout/` and writes their pictures in `doc/` |
| `make datasheet` | writes `doc/datasheet.md`, its plots and the results table above from the last `make corners`, `make schematic` and cell sign-off runs |

CSENSE takes a SPICE number (2p, 2pF or 2e-12). A value that is not a positive number stops with an error, and a value outside 1 to 10 pF runs with a note. `make datasheet` stops with an error when a run it reads is missing. `signoff sim benches/runs.toml powerup` and `back_to_back` run a conversion straight after power-up and two conversions back to back, outside CI.

## Files

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `haytick` |
| `rtl/` | the conversion control and counter, the real-number model of the analog core, and their testbenches |
| `flow/` | the OpenROAD flow settings and constraints of the logic |
| `benches/` | the converter benches of the sign-off rows, and `runs.toml` for the power-up and back-to-back runs |
| `benches/blocks/` | block benches, with the configurations that run them through `signoff sim` |
| `layout/` | `core.py`, the script that draws the core cells |
| `haytick/` | raw-file reader, waveform measurements, bench figures, the sweep runner, the model fit, the logic and flow commands, `make typ` and the datasheet writer |
| `signoff/` | the converter's configuration, one analog configuration for each core cell (rarray, bias, vco), the locked limits copied from the project lock, and the pending list |
| `doc/` | datasheet, design review table, design notes, and the layout pictures that `make layout` writes |
| `tests/` | pytest tests; `tests/cases/` holds the inputs they write, and `tests/faults/` the planted faults |
