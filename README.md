# Haytick

Haytick is a reference-free capacitance-to-digital converter IP for IHP SG13G2. It reads a 1 to 10 pF pressure or humidity sensor for an energy-harvesting sensor node and aims at 2 pF in 1 us or less. There is no voltage or current reference on the chip. An rhigh RC charges the sensor to two thirds of VDD while a current-starved ring VCO, biased at VDD/3 over a matched rhigh resistor, clocks a 12-bit counter, so VDD and the sheet resistance cancel to first order and the code follows C_sense over a cap_cmim unit.

    code = f_clk t_charge = (m / k) (R_d / R_b) ((C_s + C_p) / C_L) u ln(1/u),   u = 1/3

Here m is the ring stage current over I_b, k = T_clk I / (C_L VDD) is 1 for an ideal stage that ramps C_L to mid-supply in each half clock period, and R_d / R_b = 11. The ring runs at a fifth of the counter clock. Its ten ramps per period are each about 2 ns at typ, and the output buffer combines the five restored phases into one clock with five rising edges per ring period.

## Block diagram

    start, rst_n                 rarray: R_d 11 units, R_b 4 units, divider 3 over 6 units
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

A start edge sets run. The bias, divider, comparator and ring power up, and the combined clock drives the logic through 20 reset cycles while the reset switch holds csense at vss. The charge phase then counts clock cycles until the synchronised comparator trip, and run falls one cycle after the counter freezes. outbuf gates the clock with a latch that is open only while the combined clock is low, and its latched enable (ring_en) resets the ring. The bias and ring current stay on while run or ring_en is high, so the ring always delivers the low phase that stops it. The counter saturates at 4095.

## Results

Every figure is from the schematic, with estimated wire loads, and comes from one `make test` run (`signoff run signoff/haytick.toml`) on a clean clone. The table was written by `python3 -m haytick.results` from that run's `build/signoff/haytick/`. Corners: typ is tt, 1.2 V, 27 C. slow is ss, 1.08 V, -20 C with wcs passives. fast is ff, 1.32 V, 85 C with bcs passives. sf and fs are at 1.2 V and 27 C. slow_hot (ss, 1.08 V, 85 C, bcs passives) is the project's own corner for the start-up clock. The supply row runs at each process corner at -20 and 85 C. A row that fails stands in `signoff/pending` with its reason, and "not built" marks the model, the logic bench and the flow, which do not exist yet.

| Row | Figure | Limit | typ | slow | fast | other | Status |
|---|---|---|---|---|---|---|---|
| convert_typ | convert.code_2p | at least 100, at most 4094 LSB | 133 |  |  |  | pass (schematic) |
| convert | convert.code_2p | at least 100, at most 4094 LSB | 133 | 94.0 | 163 |  | fail (schematic) |
| conversion_time | convert.tconv_ns | at most 1000 ns | 666 | 973 | 435 |  | pass (schematic) |
| sensitivity | sensitivity.codes_per_pf | at least 50 codes/pF | 61.0 | 43.0 | 74.0 |  | fail (schematic) |
| supply_change | supply.code_change_pct | at most 3 % |  |  |  | typ temp=-20: 27.8; typ temp=85: 24.8; slow temp=-20: 31.9; slow temp=85: 27.6; fast temp=-20: 26.3; fast temp=85: 22.4; sf temp=-20: 28.8; sf temp=85: 25.6; fs temp=-20: 28.0; fs temp=85: 23.1; slow_hot temp=-20: 34.2; slow_hot temp=85: 30.8 | fail (schematic) |
| temperature_change | temperature.code_change_pct | at most 4 % |  | 5.2 | 4.2 |  | fail (schematic) |
| supply_current | convert.iavg_ua | at most 300 uA | 226 |  |  |  | pass (schematic) |
| inl | model.inl_lsb | at most 1 LSB |  |  |  |  | not built |
| model_agreement | model.code_2p_error_pct | at most 2 % |  |  |  |  | not built |
| bias_stability | bias_loop.phase_margin_deg | at least 60 deg | 62.3 | 61.3 | 66.8 |  | pass (schematic) |
| bias_startup | startup.settle_margin_ns | at least 0 ns | 17.6 | 85.8 | -6.8 |  | fail (schematic) |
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
| mismatch_spread | convert.code_2p | at most 0.01 (stretch) |  |  |  | typ, sigma/mean of 30 samples: 0.0157 | stretch, missed (schematic) |
| startup_clock_period | startup.min_period_ns | at least 2.2 ns | 4.2 | 8.5 | 2.3 | slow_hot: 4.5 | pass (schematic) |

The last line of that run was SIGNOFF OPEN: every failure is on the pending list, and nothing is signed off. The VCO causes the misses at slow and over supply and temperature: its period is not yet ratiometric (`doc/design_notes.md`).

One converter run at typical (`make typ CSENSE=2p`) takes about 2 minutes on one core. The whole CI took 21 to 29 minutes of wall time on 8 cores (153 to 212 CPU minutes) in three clean-clone runs, the last on this commit but for this sentence. On a 2-core machine it would take well over an hour, and most of it is the 30-sample mismatch run and the 36 supply steps.

## Tools

The project needs these tools on the machine. `.ci/run` installs the Python packages and checks for the rest.

- `signoff`, the project's sign-off command. Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), and Icarus Verilog.
- The IHP SG13G2 kit under `PDK_ROOT` (models, sg13g2_stdcell SPICE netlist).
- Python 3 with numpy, pytest and matplotlib (`requirements.txt`).

## Use

| Command | What it does |
|---|---|
| `make typ CSENSE=2p` | one conversion at typical (tt, 1.2 V, 27 C), prints the code and the conversion time |
| `make corners` | `signoff run signoff/haytick.toml`: every row at every corner and the 30-seed mismatch run |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` (the test command of CI) |
| `make blocks CORNER=slow` | the VCO, comparator and bias block benches at one corner |

CSENSE takes a SPICE number (2p, 2pF or 2e-12). A value that is not a positive number stops with an error, and a value outside 1 to 10 pF runs with a note. `make layout`, `make model` and `make datasheet` stop with a message, because those parts are not built yet.

## Files

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a block, and the top level `haytick` |
| `rtl/` | the conversion control and counter in SystemVerilog |
| `benches/` | the converter benches of the sign-off rows; `benches/blocks/` holds the block benches |
| `haytick/` | raw-file reader, waveform measurements, bench figures, the sweep runner and `make typ` |
| `signoff/` | the configuration, the locked limits copied from the project lock, and the pending list |
| `benches/blocks/` | block benches, with the configurations that run them through `signoff sim` |
| `doc/` | design review table and design notes |
| `tests/` | pytest tests; `tests/cases/` holds the waveforms they write |
