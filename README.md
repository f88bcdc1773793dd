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

Every switch is an sg13_hv device whose gate and well come from its own stage's nodes. Each switch well is switched by the opposite top plate, as the switch itself is, so that a well follows its terminal with the clock phase. The flying, reservoir and output capacitors are cap_cmim, and the divider is rhigh.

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

RESULTS

## 4. Simulation time

SIMTIME

## 5. Files

Each block is one hand-written SPICE subcircuit in `spice/`. The levels above, `core.sp` and `pump.sp`, hold only instances and estimated wire loads. The benches in `benches/` are plain ngspice decks, and `scripts/` holds the measurement code that reads their waveforms. The sizing scripts in `sizing/` draw gm/ID, switch-resistance and delay tables from ngspice. `doc/design_review.rst` keeps the review of the plan and `doc/failures.rst` the design failures met.

## 6. Tools and commands

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. A row that is not met yet stands in `signoff/pending` with its reason, and the run then ends in SIGNOFF OPEN.

| Command     | What it does |
|-------------|--------------|
| `make sim`  | runs the whole pump at typical and prints vout, ripple and supply current |
| `make test` | runs the project's tests, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make test`.
