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
  TANK ----------+-------------+----------------+--------------------+
    |                          |                |                    |
 osc_core <-- vbg, vtg --+   peak_det       sine2cmos            trim_bank
    ^                    |     | vpk, vth       | ck 2.5 GHz         ^ S[5:0], PDBT
    | fs                 |     v                v                    |
   bias <-- IREF, PD_N   |  comparator <---- div4 ----> ck4      trim_latch <-- TRIM[5:0]
    | idet -> peak_det   |     | det            |  625 MHz |         ^
    | pd (stretched) --------------------------------------------------+ transparent while pd
    +--------------------+     v                v          v
                            wake_seq (RTL) -- ready --> clk_gate --> CLK_OUT
                                               +--------------------> READY
```

## Results

All figures come from the sign-off inside `.ci/run` in a fresh clone of commit 86112d3 on
2026-12-25, with an empty HOME: 1413 s of wall time on 8 cores and 117 minutes of bench runs
(single-thread ngspice runs, the model bench's runs one after another, the flow on two
threads), so about an hour on a machine with 2 cores (an estimate, not a run). Both
configurations ended in SIGNOFF PASS: `signoff run signoff/grebe_tank.toml`, every row of the
specification and every project row met and all three planted faults caught, and `signoff
run signoff/osc_loop.toml`, the drawn core alone, DRC and LVS clean with its planted layout
fault caught. The oscillator core (osc_loop) is drawn and every bench simulates its extracted
netlist; the other blocks are transistor schematics. `signoff` labels a figure "schematic"
wherever its bench holds any schematic block, so the Source column gives the core's netlist
("extracted core"), and `signoff/pending` keeps the item extracted_loads for the drawing of
the other blocks.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| swing_min | at least 0.30 V | 0.435 V | tt | extracted core |
| swing_max | at most 0.50 V | 0.441 V | ff_hot | extracted core |
| f_typ | 2.425 to 2.575 GHz | 2.4999 GHz | tt | extracted core |
| f_stab | at most 1 % | 0.63 % | ff_hot | extracted core |
| wake_time | at most 150 ns | 119.2 ns | ss_cold | extracted core |
| wake_period | at most 1 % | 0.017 % | ss_cold | extracted core |
| pd_current | at most 2 uA | 1.16 uA | ff_hot | extracted core |
| active_current | at most 4 mA | 1.91 mA | tt | extracted core |
| model_amp | at most 10 % | 3.1 % | ff_hot | model against extracted core |
| main_tt | 3.98 to 4.02 | 4.0000 | tt | extracted core |
| main_all | 3.98 to 4.02 | 4.0000 | all | extracted core |
| clock_held | 0 edges | 0 | all | extracted core |
| startup_margin | at least 2 | 2.49 | ff_hot | extracted core |
| swing_mc | 0.30 to 0.50 V | 0.428 to 0.443 V | tt, 10 samples | extracted core |
| wake_mc | at most 150 ns | 104.8 ns | tt, 6 samples | extracted core |
| logic_bench | 0 failures | 0 | one run | RTL and kit-cell netlist |
| logic_reset | 0 unknowns | 0 | one run | RTL and kit-cell netlist |
| flow_setup | at least 0 ns | 0.148 ns | slow (1.08 V, 125 C) | routed layout |
| flow_hold | at least 0 ns | 0.074 ns | fast (1.32 V, -40 C) | routed layout |
| flow_drc | 0 violations | 0 | routed | routed layout |
| phase_noise (stretch) | at most -110 dBc/Hz | -112.2 dBc/Hz, an estimate | tt | .noise on the extracted core and the model |
| swing_spread_pct (goal) | under 20 % | 1.2 % | all | extracted core |

The project's own rows, from the same run, worst corner first: the model's own swing 0.30 to
0.50 V (0.454 V at ff_hot); restart after 0.5, 2, 15 and 300 ns of power-down within 150 ns
(118.0 ns at ss_cold), with no early CLK_OUT edge and the swing at READY within 5 % of its
settled value (0.64 % at ff_hot); converter and detector load on TANK at least 10 kohm (17.6
kohm at ff_hot) and the converter's capacitance there at most 20 fF (12.9 fF); detection
amplitude 0.15 to 0.22 V (0.169 to 0.192 V, and 0.169 to 0.184 V over ten mismatch samples at
tt); the tail units' lowest Vds while running at least 0.145 V over ten mismatch samples at tt
(0.161 V); VBG buffer phase margin at least 45 deg (78 deg running, 80 deg with the fast
start); IREF pin current in power-down at most 0.05 uA (0.030 uA); DET falling again below the
threshold; the converter toggling from 0.15 V peak; ck4 duty 45 to 55 % (48.7 to 49.7 %) and
CLK_OUT duty 45 to 55 % (45.7 % at ss_cold, 48.4 % at ff_hot). The drawn core alone: 9046 um2
(at most 15000) and 0.148 uA in power-down at ff_hot (at most 0.3 uA). The planted faults,
each a patch applied to a copy: C2 sized as C1 in the schematic and layout together (caught by
startup_margin), the tail's units doubled in both (caught by model_swing: the model's swing
leaves 0.5 V), a count that does not restart when DET drops (caught by logic_bench), and the
pair placed by the narrow Metal1 rule (caught by DRC).

## Use

```
make          # builds the sequencer, the layout and the core model, and runs the wake bench at tt
make test     # measurement tests, then signoff run on every configuration in signoff/
```

One bench at one corner: `make sim BENCH=osc CORNER=ss_cold`. `make layout` writes the
core's GDS into `build/layout/`, `make model` compiles the core's Verilog-A model into
`build/model/`, `make flow` takes the sequencer through the kit's OpenROAD flow, `make
sweeps` runs the model over supply and temperature at each corner from the last sign-off
run's fitted cards, `make crossings` runs each block's shortest bench at the crossings of the
ranges (outside CI), and `make plots` redraws the datasheet's pictures. The benches are plain
ngspice decks in `benches/`, the blocks hand-written subcircuits in `cells/`, the sequencer
synthesisable SystemVerilog in `rtl/` with its benches in `rtl/tb/`, the model in `model/`,
the flow's settings and script in `flow/`, and the Python measurements, the model's fit and
the command benches in `grebe/`.

You need ngspice (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Yosys with
read_slang, OpenVAF, OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, a Python with KLayout's module
in `$PYTHON_EXE` for the layout script, and `signoff`, the project's sign-off command. `make
plots` and `make sweeps` also need matplotlib. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`, which lists each unmet row and each part not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IREF | input | 50 uA into the pin; opened in power-down |
| PD_N | input | active-low power-down, CMOS level; also the macro's only reset |
| TRIM[5:0] | input | frequency trim code, two's complement -32 to +31, CMOS level; all low is the centre code; each step up lowers the frequency by about 0.13 %; taken when the internal power-down ends after PD_N rises, held while running |
| TANK | inout | the oscillator's output node; connect the 5 nH tank between TANK and VDD |
| CLK_OUT | output | 625 MHz CMOS clock, held low while READY is low |
| READY | output | high once the clock is within 1% of its final period |

PD_N resets the sequencer, the divider and the detector, and the macro has no power-on reset.
You must hold PD_N low until VDD has reached 1.08 V; a PD_N that rises with the supply can
leave READY high while the tank is still starting. The datasheet says why the macro leaves
this to the system's power-on reset.

## Documents

- `doc/datasheet.rst`: a user guide with every figure against corner, supply and
  temperature, the core model, the phase-noise estimate, the sequencer and the benches.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
