# 3.0 V regulated charge pump on IHP SG13G2

## 1. Design

This IP is an on-die 3.0 V rail for a wearable ECG and bioimpedance chip. It raises a 1.05 to 1.35 V supply to 3.0 V for electrode drivers and analog switches, at up to 30 uA, with no trim. Two cross-coupled two-phase voltage doublers are cascaded, so the open-circuit gain is 4 (Starzyk and Jan, "A DC-DC Charge Pump Based on Voltage Doublers", Section II). The first doubler lifts vdd to the intermediate rail vmid, and the second lifts vmid to vout. An rhigh divider compares vout/2.5 with the 1.20 V reference in a clocked double-tail comparator, and when vout is above the trip the next clock cycle is skipped in both doublers. The pump therefore regulates by pulse skipping.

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
               | double-tail comparator + SR latch, clk       |<-- vref
               +----------------------------------------------+
```

Every switch is an sg13_hv device whose gate and well come from its own stage's nodes. Each switch well is switched by the opposite top plate, as the switch itself is, so that a well follows its terminal with the clock phase. The bottom-plate drivers are limited to a few mA and each n-well is held to its stage output by a cap_cmim, so that in regulation a top plate passes its rail by too little to forward-bias a well by more than 0.3 V. The flying, reservoir and output capacitors are cap_cmim, and the divider is rhigh.

## 2. Pins

The top level, `pump` in `spice/pump.sp`, has the following pins.

| Pin  | Direction | Level          | Function |
|------|-----------|----------------|----------|
| clk  | input     | 0 to vdd       | 10 MHz clock |
| en   | input     | 0 to vdd       | enable, active high |
| vref | input     | 1.20 V         | reference, draws no DC current |
| vout | output    | 3.0 V          | regulated rail, 0 to 30 uA |
| vdd  | supply    | 1.05 to 1.35 V | input supply and logic supply |
| vss  | ground    | 0 V            | ground and substrate |

## 3. Results

All figures below are schematic simulations from `signoff run signoff/pump.toml` of this version (`make test`), with no layout extracted. The specification gives the mean output, ripple and efficiency on the extracted layout, which does not exist yet. Each row names the bench that made it and the corners it covers (tt, slow and fast as defined in the locked limits, with five fixed-seed mismatch samples at each corner where the row says so).

| Row | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Mean Vout at 30 uA, typical | 2.85 to 3.15 V | 3.009 V | regulation, tt | met, schematic |
| Mean Vout at 30 uA, every corner | 2.85 to 3.15 V | 3.006 to 3.016 V | regulation | met, schematic |
| Mean Vout at 0 uA, with mismatch | 2.85 to 3.15 V | 2.965 to 3.116 V | regulation, 15 samples | met, schematic |
| Mean Vout at 30 uA, with mismatch | 2.85 to 3.15 V | 2.958 to 3.109 V | regulation, 15 samples | met, schematic |
| Ripple at 0 uA | at most 150 mV | 20.5 to 43.2 mV | regulation | met, schematic |
| Ripple at 30 uA | at most 150 mV | 32.6 to 43.4 mV | regulation | met, schematic |
| Start-up, enable to within 5% | at most 25 us | 5.0 to 11.5 us | startup | met, schematic |
| Largest terminal-pair voltage | at most 3.6 V | 3.03 to 3.04 V | startup | met, schematic |
| Largest well forward bias | at most 0.3 V | 0.70 to 0.78 V | startup | missed, schematic, pending |
| Efficiency at 30 uA, typical | at least 40% | 51.4% | regulation, tt | met, schematic |
| No-load supply current, typical | at most 40 uA | 12.0 uA | regulation, tt | met, schematic |
| Model start-up error | at most 15% | none | no model yet | pending |
| Control logic rows and flow | | none | no logic yet | pending |
| Efficiency, stretch | at least 50% | 51.4% | regulation, tt | met, schematic |
| Mean Vout at 50 uA, slow, stretch | 2.85 to 3.15 V | none | no bench yet | not measured |

The same run gives the figures below, which are not rows of the specification. vmid is the intermediate rail, and the backward charge is the charge that flows from vout back into the second stage's top plates in a running cycle.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| vmid, mean at 30 uA | 2.082 V | 1.885 V | 2.280 V | regulation |
| Efficiency at 30 uA | 51.4% | 55.4% | 44.3% | regulation |
| No-load supply current | 12.0 uA | 9.3 uA | 18.4 uA | regulation |
| Backward charge per running cycle | 0 pC | 0 pC | 0 pC | regulation |
| First-stage open-circuit gain | 1.957 | 1.966 | 1.947 | doubler1 |
| Second-stage open-circuit gain | 1.943 | 1.943 | 1.943 | doubler2 |
| Dead time between phases | 3.95 ns | 4.89 ns | 3.34 ns | clkgen |
| Comparator offset, no mismatch | 0.08 mV | 0.11 mV | -0.13 mV | sense |

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## 4. Simulation time

The whole pump costs about 25 s of CPU for each simulated microsecond at typical. The 26 us regulation bench took 642 s at tt, and the 32 us start-up bench 1003 to 1422 s, each on one thread while eight runs shared the eight cores of the CI machine. Every bench runs with `trtol=1`, which costs about 1.5 times the CPU time of the default and avoids a timestep collapse at clock edges (see `doc/failures.rst`). One whole `.ci/run` took 2798 s of wall time on 8 cores, most of it in the 18 regulation runs (three corners and 15 mismatch samples) and the three start-up runs. A machine with fewer cores takes proportionally longer.

## 5. Files

Each block is one hand-written SPICE subcircuit in `spice/`. The levels above, `core.sp` and `pump.sp`, hold only instances and estimated wire loads. The benches in `benches/` are plain ngspice decks, and `scripts/` holds the measurement code that reads their waveforms. The sizing scripts in `sizing/` draw gm/ID, switch-resistance and delay tables from ngspice. `doc/design_review.rst` keeps the review of the plan, `doc/failures.rst` the design failures met and `doc/attempts.rst` the recorded attempts on rows still missed.

## 6. Tools and commands

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A row that is not met yet stands in `signoff/pending` with its reason, and the run then ends in SIGNOFF OPEN.

| Command     | What it does |
|-------------|--------------|
| `make sim`  | runs the whole pump at typical and prints vout, ripple and supply current |
| `make test` | runs the project's tests, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make test`.
