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
| code[11:0] | output | result, valid while done is high and held until the next result |
| done | output | set when a code is latched, cleared by the next start |

A start edge sets run. The bias, divider, comparator and ring power up, the charge switch closes, and the combined clock drives the logic through 14 reset cycles while the reset switch holds csense at vss. The charge phase begins when the reset switch opens and counts clock cycles until the synchronised comparator trip, and run falls one cycle after the counter freezes. The charge switch stays on for the whole run, so that the step on R_d comes at start and not at the charge start, where it kicked the bias through the array. outbuf gates the clock with a latch that is open only while the combined clock is low, and its latched enable (ring_en) resets the ring. The bias and ring current stay on while run or ring_en is high, so the ring always delivers the low phase that stops it. The counter saturates at 4095. The code pins come from an output register that takes the count as done rises, so they stay still during the measurement.

## Results

The table is written by `make datasheet` (`haytick/datasheet.py`) from two runs. "Core extracted" is `signoff run signoff/haytick.toml`, in which rarray, bias and vco are drawn and simulated from their extracted netlists. "Schematic" is `make schematic`, the same benches with every block from its schematic and no wire estimates in the drawn cells. The comparator, delay generator and outbuf are schematics in both. signoff prints the converter rows as met or missed "on the schematic" for that reason, although the three drawn cells in them are extracted. The model rows come from the real-number model fitted at each corner on the extracted core, the logic rows from the RTL in Icarus, and the flow rows from the routed logic. Corners: typ is tt, 1.2 V, 27 C. slow is ss, 1.08 V, -20 C with wcs passives. fast is ff, 1.32 V, 85 C with bcs passives. sf and fs are at 1.2 V and 27 C. slow_hot (ss, 1.08 V, 85 C, bcs passives) is the project's own corner for the start-up clock. A row that misses stands in `signoff/pending` with its reason. The datasheet (`doc/datasheet.md`) has the same table with plots.

The core-extracted figures are from the CI run of commit e5c5d20 on a clean clone with an empty HOME (`.ci/run`, which ends in `make test`). It ended SIGNOFF OPEN for the converter and the ring, and SIGNOFF PASS for rarray and bias, with every failure on the pending list and all four planted faults caught. The schematic figures are from `make schematic` on the same commit. The commits after e5c5d20 change only this README, the datasheet written from these runs and the wording of the pending list. Three rows miss on the extracted core, all through the ring: the sensitivity at slow (46 codes/pF), the supply change at seven of the twelve corner and temperature cells (up to 17.1%) and the temperature change at fast (5.17%). The ring's own row (`signoff run signoff/vco.toml`) reads 4.77%, 13.5% and 1.81% at typ, slow and fast. The mismatch spread (stretch) is 2.36% at 2 pF against 1%.

<!-- results: written by make datasheet (haytick/datasheet.py) from the runs named above -->
| Row | Limit | Where | Schematic | Core extracted | From | Status |
|---|---|---|---|---|---|---|
| convert_typ | at least 100, at most 4094 LSB | typ | 131 | 115 | transistors | met |
| convert | at least 100, at most 4094 LSB | typ | 131 | 115 | transistors | met |
| convert | at least 100, at most 4094 LSB | slow | 116 | 100 | transistors | met |
| convert | at least 100, at most 4094 LSB | fast | 127 | 113 | transistors | met |
| convert | at least 100, at most 4094 LSB | fs | 133 | 116 | transistors | met |
| convert | at least 100, at most 4094 LSB | sf | 128 | 113 | transistors | met |
| conversion_time | at most 1000 ns | typ | 668 | 686 | transistors | met |
| conversion_time | at most 1000 ns | slow | 944 | 975 | transistors | met |
| conversion_time | at most 1000 ns | fast | 445 | 456 | transistors | met |
| conversion_time | at most 1000 ns | fs | 667 | 683 | transistors | met |
| conversion_time | at most 1000 ns | sf | 666 | 687 | transistors | met |
| sensitivity | at least 50 codes/pF | typ | 61 | 53 | transistors | met |
| sensitivity | at least 50 codes/pF | slow | 54 | 46 | transistors | missed, pending |
| sensitivity | at least 50 codes/pF | fast | 58 | 51 | transistors | met |
| sensitivity | at least 50 codes/pF | fs | 61 | 53 | transistors | met |
| sensitivity | at least 50 codes/pF | sf | 59 | 52 | transistors | met |
| supply_change | at most 3 % | typ temp=-20 | 3.76 | 6.03 | transistors | missed, pending |
| supply_change | at most 3 % | typ temp=85 | 1.57 | 2.68 | transistors | met |
| supply_change | at most 3 % | slow temp=-20 | 10.4 | 11.9 | transistors | missed, pending |
| supply_change | at most 3 % | slow temp=85 | 6.5 | 8.33 | transistors | missed, pending |
| supply_change | at most 3 % | fast temp=-20 | 2.19 | 1.67 | transistors | met |
| supply_change | at most 3 % | fast temp=85 | 0.781 | 0 | transistors | met |
| supply_change | at most 3 % | fs temp=-20 | 3.73 | 5.98 | transistors | missed, pending |
| supply_change | at most 3 % | fs temp=85 | 0.769 | 1.75 | transistors | met |
| supply_change | at most 3 % | sf temp=-20 | 3.82 | 6.09 | transistors | missed, pending |
| supply_change | at most 3 % | sf temp=85 | 1.63 | 2.75 | transistors | met |
| supply_change | at most 3 % | slow_hot temp=-20 | 16.2 | 17.1 | transistors | missed, pending |
| supply_change | at most 3 % | slow_hot temp=85 | 11.8 | 13 | transistors | missed, pending |
| temperature_change | at most 4 % | slow | 0.855 | 0.99 | transistors | met |
| temperature_change | at most 4 % | fast | 5.38 | 5.17 | transistors | missed, pending |
| supply_current | at most 300 uA | typ | 216 | 215 | transistors | met |
| inl | at most 1 LSB | typ |  | 0.19 | model | met |
| inl | at most 1 LSB | slow |  | 0.186 | model | met |
| inl | at most 1 LSB | fast |  | 0.11 | model | met |
| inl | at most 1 LSB | fs |  | 0.151 | model | met |
| inl | at most 1 LSB | sf |  | 0.203 | model | met |
| model_agreement | at most 2 % | typ |  | 0 | model | met |
| model_agreement | at most 2 % | slow |  | 0 | model | met |
| model_agreement | at most 2 % | fast |  | 0 | model | met |
| model_agreement | at most 2 % | fs |  | 0 | model | met |
| model_agreement | at most 2 % | sf |  | 0 | model | met |
| bias_stability | at least 60 deg | typ | 78.2 | 72.5 | transistors | met |
| bias_stability | at least 60 deg | slow | 85 | 77.6 | transistors | met |
| bias_stability | at least 60 deg | fast | 71.1 | 67.7 | transistors | met |
| bias_startup | at least 0 ns | typ | 35.3 | 40.4 | transistors | met |
| bias_startup | at least 0 ns | slow | 75.7 | 97.4 | transistors | met |
| bias_startup | at least 0 ns | fast | 12.2 | 13.7 | transistors | met |
| logic_bench | at most 0 | typ |  | 0 | RTL | met |
| logic_checks | at least 20 | typ |  | 40 | RTL | met |
| logic_reset | at most 0 | typ |  | 0 | RTL | met |
| flow_period | at most 2.5 ns | typ |  | 2.2 | routed logic | met |
| flow_derate | at least 5 % | typ |  | 5 | routed logic | met |
| setup_slow | at least 0 ns | typ |  | 0.218 | routed logic | met |
| hold_slow | at least 0 ns | typ |  | 0.292 | routed logic | met |
| setup_fast | at least 0 ns | typ |  | 1.17 | routed logic | met |
| hold_fast | at least 0 ns | typ |  | 0.123 | routed logic | met |
| route_violations | at most 0 | typ |  | 0 | routed logic | met |
| conversion_time_10p | at most 5000 ns (stretch) | typ |  | 2793 | model | stretch, met |
| conversion_time_10p | at most 5000 ns (stretch) | slow |  | 3916 | model | stretch, met |
| conversion_time_10p | at most 5000 ns (stretch) | fast |  | 1838 | model | stretch, met |
| conversion_time_10p | at most 5000 ns (stretch) | fs |  | 2806 | model | stretch, met |
| conversion_time_10p | at most 5000 ns (stretch) | sf |  | 2799 | model | stretch, met |
| conversion_time_10p | at most 5000 ns (stretch) | slow_hot |  | 1939 | model | stretch, met |
| mismatch_spread | at most 0.01 (stretch) | typ, sigma/mean of 30 samples |  | 0.0236 | transistors | stretch, missed |
| startup_clock_period | at least 2.2 ns | typ | 4.24 | 4.86 | transistors | met |
| startup_clock_period | at least 2.2 ns | slow | 6.7 | 7.84 | transistors | met |
| startup_clock_period | at least 2.2 ns | fast | 2.78 | 3.24 | transistors | met |
| startup_clock_period | at least 2.2 ns | slow_hot | 3.19 | 3.89 | transistors | met |
<!-- end of results -->

The CI run took 32 minutes 38 seconds of wall time on 8 cores, over the 30 minutes that CI aims at, and the overrun stands in `signoff/pending` (ci-time). The converter's configuration is the long part: 30 mismatch conversions, 36 supply steps, the convert and sensitivity benches at five corners, the model at six corners and the planted comparator fault at three. The cell configurations run beside it. One converter run at typical (`make typ CSENSE=2p`) took 2.2 minutes on one core of a loaded machine. The design notes (Logic and simulation, CI run time) give the earlier changes that shortened it.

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
