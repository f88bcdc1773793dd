# 3.0 V regulated charge pump on IHP SG13G2

## 1. Design

This IP is an on-die 3.0 V rail for a wearable ECG and bioimpedance chip. It raises a 1.05 to 1.35 V supply to 3.0 V for electrode drivers and analog switches, at up to 30 uA, with no trim. Two cross-coupled two-phase voltage doublers are cascaded, so the open-circuit gain is 4 (Starzyk and Jan, "A DC-DC Charge Pump Based on Voltage Doublers", Section II). The first doubler lifts vdd to the intermediate rail vmid, and the second lifts vmid to vout. An rhigh divider compares vout/2.5 with the 1.20 V reference in a StrongARM comparator that is precharged and latched from vmid. The comparator is strobed 20 to 25 ns after each clock edge, the clock generator captures its decision in a latch that closes a few ns before the next edge, and the phase state toggles at an edge only if the decision was to run. The pump therefore regulates by skipping single transfers.

```
            clk 10 MHz   en                                vref 1.20 V
               |          |                                     |
           +---v----------v----+ ph1,ph2   +----------+         |
  vdd ---->|  clkgen           |---------->| doubler1 |--vmid   |
           |  gate, non-overlap| (0..vdd)  | C1a,C1b  |   |     |
           +--------^----------+           | CL1      |   |     |
                    | run                  +----------+   |     |
                    |                 ph1,ph2              v     |
                    |                 +-------------+  +----------+
                    |                 | lvlshift x2 |->| doubler2 |--> vout
                    |                 | 0..vmid     |  | C2a,C2b  |
                    |                 +-------------+  | Cout     |
                    |                                  +----------+
               +----+----------------------------------------+  |
               | sense: rhigh divider, tap capacitors,        |<-+
               | StrongARM on vmid + SR latch, strobe delay   |<-- vref
               +----------------------------------------------+
```

Every switch is an sg13_hv device whose gate and well come from its own stage's nodes. Each switch well is switched by the opposite top plate, as the switch itself is, so that a well follows its terminal with the clock phase. Each NMOS switch sits in an isolated p-well, simulated with the kit's `isolbox` whose NWell terminal is the same side's n-well. While en is low both first-stage pull-downs are on and both pull-ups off, each stage's n-wells are fed from its own input by an HV PMOS gated by its own output, and each first-stage p-well is clamped to its top plate. Each n-well is held by an HV PMOS capacitor. The flying, reservoir and output capacitors are cap_cmim in 50 um units, and the divider is rhigh.

The MIM area of each block is given in the following table. The core (both doublers and both level shifters) holds 160,000 um2 in 64 units, within the 174,800 um2 that the kit's rule MIM.gR allows.

| Block | Capacitors | MIM area |
|---|---|---|
| doubler1 | C1a and C1b 8 units each, CL1 4 units | 50,000 um2 |
| doubler2 | C2a and C2b 2 units each, Cout 40 units | 110,000 um2 |
| sense | tap, tracking and reference filter capacitors | 6,667 um2 |
| clkgen and lvlshift | none | 0 |
| whole pump | | 166,667 um2 |

## 2. Pins

The top level, `pump` in `spice/pump.sp`, has the following pins.

| Pin  | Direction | Level          | Function |
|------|-----------|----------------|----------|
| clk  | input     | 0 to vdd       | 10 MHz clock |
| en   | input     | 0 to vdd       | enable, active high |
| vref | input     | 1.20 V         | reference, draws no DC current |
| vout | output    | 3.0 V          | regulated rail, 0 to 30 uA |
| pgood | output   | 0 to vdd       | high once the pump regulates, from the control logic |
| vdd  | supply    | 1.05 to 1.35 V | input supply and logic supply |
| vss  | ground    | 0 V            | ground and substrate |

## 3. Results

The whole-pump figures below come from one `signoff run signoff/pump.toml` of this version, in which the core is the drawn core's extracted netlist (Magic's capacitance extraction with the isolbox devices added), the clock generator and comparator are schematic netlists, and the control logic runs in Icarus. signoff labels these rows "schematic" because two of the blocks are not drawn. The block benches' figures are schematic, and the model's are model against extracted. ngspice stops 6 of the 18 regulation runs and the slow and fast start-up runs (failure note 18 in `doc/failures.rst`), and signoff voids a run that stops, so the rows they feed are open with the figures of the runs that completed. Each row names the bench and the runs behind its figure.

| Row | Limit | Result, extracted core | Runs | Status |
|---|---|---|---|---|
| Mean Vout at 30 uA, typical | 2.85 to 3.15 V | 3.003 V | regulation, tt | met |
| Mean Vout at 30 uA, every corner | 2.85 to 3.15 V | 3.003 and 2.996 V | regulation, tt and slow (fast stops) | open, tool |
| Mean Vout at 0 uA, with mismatch | 2.85 to 3.15 V | 3.018 to 3.038 V | regulation, 10 of 15 runs | open, tool |
| Mean Vout at 30 uA, with mismatch | 2.85 to 3.15 V | 3.006 to 3.027 V | regulation, 10 of 15 runs | open, tool |
| Ripple at 0 uA | at most 150 mV | 29.5 and 15.6 mV | regulation, tt and slow | open, tool |
| Ripple at 30 uA | at most 150 mV | 36.9 and 20.0 mV | regulation, tt and slow | open, tool |
| Start-up, enable to within 5% | at most 25 us | 3.38 us | startup, tt (slow and fast stop) | open, tool |
| Final Vout of the start-up bench | 2.85 to 3.15 V | 3.005 V | startup, tt | open, tool |
| Largest terminal-pair voltage | at most 3.6 V | 3.49 V | startup, tt | open, tool |
| Largest well forward bias | at most 0.3 V | 0.585 V | startup, tt | missed |
| Efficiency at 30 uA, typical | at least 40% | 42.0% | regulation, tt | met |
| No-load supply current, typical | at most 40 uA | 19.2 uA | regulation, tt | met |
| The pump holds 30 uA | skips at least once | skips in every completed run | regulation, 10 of 15 runs | open, tool |
| Model start-up error | at most 15% | 2.6, 2.6 and 4.3%, model against extracted | model, tt, slow, fast | met |
| Control logic, failed checks and unknown outputs | 0 | 0 and 0 | logic | met |
| Flow setup and hold slack | at least 0 | 23.44 and 0.088 ns | flow | met |
| Flow violations | 0 | 0 | flow | met |
| Mean Vout at 50 uA, slow, stretch | 2.85 to 3.15 V | 2.948 V, no skip | heavy, slow | met, does not hold |
| Efficiency, stretch | at least 50% | 42.0% | regulation, tt | missed |

The first run on the extracted core missed the hold at 30 uA at the slow corner and the stress row, because the level shifters' wiring delayed their edges past the dead time. Their layout was mended (failure notes 25 and 26). `pgood` rises 3.82 us after enable at tt and falls 3.2 ns after en falls (startup).

The block benches' rows are all met on the schematic at tt, slow and fast, as the following table gives.

| Row | Limit | Result | Bench |
|---|---|---|---|
| Dead time between phases | at least 2 ns | 2.85 to 3.59 ns | clkgen |
| Narrowest phase pulse | at least 40 ns | 45.9 to 46.9 ns | clkgen |
| Lost, double and held toggles | 0 | 0 | clkgen |
| Level shifter kick below ground | at most 200 mV | 100 to 115 mV | lvlshift |
| Level shifter wells | at most 0.3 V | 0.10 to 0.12 V | lvlshift |
| First-stage wells, near regulation | at most 0.3 V | 0.23 to 0.25 V | doubler1 |
| Second-stage wells, open circuit | at most 0.3 V | 0.09 to 0.26 V | doubler2 |
| First-stage NMOS switch resistance | at most 100 ohm | 16 to 48 ohm | doubler1 |
| Second-stage open-circuit gain | at least 1.85 | 1.934 to 1.950 | doubler2 |
| Comparator offset, no mismatch | within 15 mV | 0.33 to 0.64 mV | sense |

The drawn core passes DRC and the kit's LVS deck in `signoff run signoff/core.toml`, and its own bench gives 0.557, 0.577 and 0.518 V of well forward bias at tt, slow and fast on the extracted core. The core measures 231,680 um2. The comparator's offset over 20 fixed-seed mismatch samples a corner (`make mismatch`, with the earlier strobe shifter) is 3.62, 3.28 and 3.65 mV at 1 sigma at tt, slow and fast (`doc/mismatch.rst`). Its noise is estimated at 1.05 to 1.51 mV rms at vout (`make noise`, `doc/curves.rst`). Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## 4. Simulation time

The whole-pump benches run with the KLU solver and a 0.2 ns step cap, and the control logic's d_cosim keeps ngspice's default trtol through `set xtrtol=7`. On the extracted core they cost about 25 s of CPU per simulated microsecond in regulation at tt, 34 s in the start-up bench and 57 s in the heavy bench at slow, which runs every transfer. The schematic core costs about 24 s in the same regulation deck at slow. These are wall times of single-threaded runs while up to eight runs shared the eight cores. The sign-off run behind the table took 8,075 s of CPU and 1,780 s of wall time on 8 cores, of which the model bench takes about 1,440 s of CPU at its three corners, and the step of planted faults 828 s of wall time. `signoff run signoff/core.toml` takes 186 s of CPU. `.ci/run` on a clean clone took 1,969 s of wall time and 8,790 s of CPU in all on 8 cores. Its longest steps are the pump's spec step (967 s of wall time) and its step of planted faults (842 s), in which the model bench's 16 us transistor start-up runs at three corners, once clean and once with the planted capacitor fault, set the length. `make test` adds about two minutes of CPU for its tests, the drawn core, its extraction, the kit-rules check and the logic flow. A machine with fewer cores takes proportionally longer.

## 5. Files

Each block is one hand-written SPICE subcircuit in `spice/`. The levels above, `core.sp` and `pump.sp`, hold only instances, and `pump.sp` the estimated wire loads of the blocks that are not drawn. The benches in `benches/` are plain ngspice decks, and `scripts/` holds the measurement code that reads their waveforms and the project's own kit-rules check. `layout/core.py` draws the core with gdstk and the kit's KLayout PCells into `build/layout/core.gds`, `scripts/extract_core.py` writes its extracted netlist (Magic's capacitance extraction with the isolbox devices added) and runs the kit's LVS deck on it, and `signoff/core.toml` signs the drawn core off with DRC, that LVS and the extraction. `scripts/plot_layout.py` renders `doc/figures/core_layout.png` from the layout. The sizing scripts in `sizing/` draw gm/ID, switch-resistance and delay tables from ngspice. The control logic `pump_ctrl` is SystemVerilog in `rtl/`, with its reference model, and its benches are in `tests/logic/`. `flow/run.sh` takes it through the kit's stock OpenROAD flow. The whole-pump decks run it in Icarus through ngspice's d_cosim. `model/` holds the Python model of the charge iteration, its command bench and the error budget. `sweeps/curves.toml` and `scripts/plot_datasheet.py` make the datasheet curves. `doc/datasheet.rst` is the datasheet, `doc/model.rst`, `doc/logic.rst` and `doc/curves.rst` give the model, the logic and the curves in full, `doc/design_review.rst` keeps the review of the plan, `doc/failures.rst` the design failures met, `doc/attempts.rst` the recorded attempts on rows still missed, `doc/mismatch.rst` the comparator's mismatch sweep and `doc/crossings.rst` the block benches at the off-corner crossings.

## 6. Tools and commands

The project needs ngspice with its d_cosim code model, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and gdstk (and matplotlib for the curves), KLayout with its Python module, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A row that is not met yet stands in `signoff/pending` with its reason, and the run then ends in SIGNOFF OPEN.

| Command     | What it does |
|-------------|--------------|
| `make sim`  | runs the whole pump at typical and prints vout, ripple and supply current |
| `make test` | runs the project's tests, draws and extracts the core and checks its kit rules, compiles the control logic and takes it through the flow, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make flow` | takes `pump_ctrl` through the stock OpenROAD flow into `build/flow` |
| `make mismatch` | 20 fixed-seed mismatch samples of the sense bench at each corner, outside CI |
| `make crossings` | each block's bench at the off-corner crossings, outside CI |
| `make curves` | the datasheet curves of `doc/curves.rst`, outside CI, about 80 minutes of CPU |
| `make noise` | the comparator noise estimate of `doc/curves.rst`, outside CI |
| `make figures` | draws the core and renders `doc/figures/core_layout.png` |

`.ci/run` installs what it uses and calls `make test`.
