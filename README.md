# grebe-tank

grebe-tank is a 2.5 GHz LC clock oscillator hard macro for the reference path of a network
or optical-link transceiver, built from sg13_lv devices on IHP SG13G2 for 1.08 to 1.32 V and
-40 to 105 C. Its core is a modified Colpitts oscillator with a current-limited tank: the
external 5 nH tank and a linear MIM divider set the frequency, and the tail current caps the
amplitude, so the clock holds across supply and temperature. The macro divides the tank by
four into a 625 MHz CMOS clock and raises READY once the clock has settled. While READY is
low, CLK_OUT is held low. An active-low power-down pin turns everything off, and the wake-up
from its release is bounded.

```
                VDD
                 |
             [5 nH || 940 ohm]   external tank
                 |
  TANK ----------+-------------+----------------+
    |                          |                |
 osc_core <-- vbg, vtg --+   peak_det       sine2cmos
    ^                    |     | vpk, vth       | ck 2.5 GHz
    | fs                 |     v                v
   bias <-- IREF, PD_N   |  comparator <---- div4 ----> ck4 625 MHz
    | idet -> peak_det   |     | det            |          |
    +--------------------+     v                v          v
                            wake_seq (RTL) -- ready --> clk_gate --> CLK_OUT
                                               +--------------------> READY
```

## Results

All figures come from the `signoff run signoff/grebe_tank.toml` inside `.ci/run` in a fresh
clone of commit a1a415f on 2026-12-25 (325 s of wall time, 38 minutes of single-thread bench
runs), with every block simulated as a transistor schematic and no extracted layout yet.
Earlier runs on commits 8288cdc and fda9fb3, whose circuits and benches differ only in
comments, gave the same figures to the last digit. The run ended in SIGNOFF OPEN: every
transistor row is met, and the rows whose parts are not built yet stand in
`signoff/pending`.

| Row | Limit | Figure | Corner | Netlist |
|---|---|---|---|---|
| swing_min | at least 0.30 V | 0.389 V | ss_cold | schematic |
| swing_max | at most 0.50 V | 0.415 V | tt | schematic |
| f_typ | 2.425 to 2.575 GHz | 2.502 GHz | tt | schematic |
| f_stab | at most 1 % | 0.73 % | ff_hot | schematic |
| wake_time | at most 150 ns | 53.9 ns | ss_cold | schematic |
| wake_period | at most 1 % | 0.034 % | tt | schematic |
| pd_current | at most 2 uA | 1.09 uA | ff_hot | schematic |
| active_current | at most 4 mA | 1.97 mA | tt | schematic |
| main_tt | 3.98 to 4.02 | 4.0001 | tt | schematic |
| main_all | 3.98 to 4.02 | 4.0000 to 4.0001 | all | schematic |
| clock_held | 0 edges | 0 | all | schematic |
| startup_margin | at least 2 | 2.23 | ff_hot | schematic |
| swing_mc | 0.30 to 0.50 V | 0.401 to 0.426 V | tt, 10 samples | schematic |
| wake_mc | at most 150 ns | 54.4 ns | tt, 6 samples | schematic |
| model_amp | at most 10 % | not built | | model |
| logic_bench, logic_reset | 0 | not built | | |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 | not built | | |
| phase_noise (stretch) | at most -110 dBc/Hz | not built | | model |
| swing_spread_pct (goal) | under 20 % | 6.4 % | all | schematic |

The project's own rows, from the same run: VBG buffer phase margin at least 45 deg (75 deg
running, 80 deg with the fast start, worst corners), IREF pin current in power-down at most
0.05 uA (0.030 uA at ff_hot), detection amplitude 0.15 to 0.22 V (0.176 to 0.192 V), DET
falling again below the threshold, the converter toggling from 0.15 V peak, ck4 duty 45 to
55 % (48.8 to 49.7 %) and the converter's TANK load at most 20 fF (16.8 fF).

## Use

```
make          # builds the sequencer and runs the wake bench at tt, printing its figures
make test     # measurement tests, then signoff run on every configuration in signoff/
```

One bench at one corner: `make sim BENCH=osc CORNER=ss_cold`. The benches are plain ngspice
decks in `benches/`, the blocks hand-written subcircuits in `cells/`, the sequencer
synthesisable SystemVerilog in `rtl/`, and the Python measurements that read the benches' raw
files in `grebe/`.

You need ngspice (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Yosys with
read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, a Python
with KLayout's module in `$PYTHON_EXE` for the layout script, and `signoff`, the project's
sign-off command. `make plots` also needs matplotlib. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`, which lists each unmet row and each part not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IREF | input | 50 uA into the pin; opened in power-down |
| PD_N | input | active-low power-down, CMOS level; also the macro's only reset |
| TANK | inout | the oscillator's output node; connect the 5 nH tank between TANK and VDD |
| CLK_OUT | output | 625 MHz CMOS clock, held low while READY is low |
| READY | output | high once the clock is within 1% of its final period |

PD_N resets the sequencer, the divider and the detector, and the macro has no power-on reset.
You must hold PD_N low until VDD has reached 1.08 V; a PD_N that rises with the supply can
leave READY high while the tank is still starting.

## Documents

- `doc/datasheet.rst`: figures against corner, supply and temperature.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
