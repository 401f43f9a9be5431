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

All figures come from the sign-off inside `.ci/run` in a fresh clone of commit 03b7524 (the
code of bef2629; only documents changed) on 2026-12-26, with an empty HOME, on this machine (8
cores). It took 1226 s of wall time against the 30 minutes budgeted, and `make test` took 114.9
CPU-minutes in all (113.6 bench-minutes) against the 150 single-thread bench minutes budgeted.
Its clone sat outside the project's folder, so the lock comparison had no ../shared/lock to
read there; the run of 862f537 (1371 s, 127.3 CPU-minutes), in a clone beside the project,
passed it, and `signoff lock` in the project gives LOCK PASS. Its values table is the same to
the last digit as those of 862f537, of bef2629 earlier the same day (1629 s, 159.6 CPU-minutes)
and of a928a99 (1837 s, 181.1 CPU-minutes), which the datasheet and review table name.
The machine's speed moves by up to half from day to day (1587050 took 2530 s and 265.2
CPU-minutes, where its equal f1d9181 had taken 1742 s and 181.7 a day before), so
`signoff/pending` keeps the items ci_wall_seconds and ci_cpu_minutes until they hold with a
margin over that spread. a928a99 runs the wake, restart and active
benches at the analog benches' truncation-error tolerance and reads each absolute frequency
over a shorter paced window (`doc/design_notes.rst`, CI time).
All three configurations ended in SIGNOFF PASS: `signoff run signoff/grebe_tank.toml`, every
row of the specification and every project row met and all four planted faults caught;
`signoff run signoff/osc_loop.toml`, the drawn core alone, DRC and LVS clean with its planted
layout fault caught; and `signoff run signoff/trim_bank.toml`, the drawn trim bank alone, DRC
and LVS clean and its LSB step within its row. The oscillator core (osc_loop) and the trim bank
(trim_bank) are drawn and every bench simulates their extracted netlists; the other blocks, the
trim latch among them, are transistor schematics. `signoff` labels a figure "schematic"
wherever its bench holds any schematic block, so the Source column gives the drawn parts'
netlists, and `signoff/pending` keeps the item extracted_loads for the drawing of the other
blocks.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| swing_min | at least 0.30 V | 0.418 V | ss_cold | extracted core and bank |
| swing_max | at most 0.50 V | 0.427 V | ff_hot | extracted core and bank |
| f_typ | 2.425 to 2.575 GHz | 2.5002 GHz | tt | extracted core and bank |
| f_stab | at most 1 % | 0.53 % | ff_hot | extracted core and bank |
| wake_time | at most 150 ns | 119.8 ns | ss_cold | extracted core and bank |
| wake_period | at most 1 % | 0.025 % | ss_cold | extracted core and bank |
| pd_current | at most 2 uA | 1.19 uA | ff_hot | extracted core and bank |
| active_current | at most 4 mA | 1.91 mA | tt | extracted core and bank |
| model_amp | at most 10 % | 3.1 % | ff_hot | model against extracted core and bank |
| main_tt | 3.98 to 4.02 | 4.0001 | tt | extracted core and bank |
| main_all | 3.98 to 4.02 | 4.0002 | all | extracted core and bank |
| clock_held | 0 edges | 0 | all | extracted core and bank |
| startup_margin | at least 2 | 2.54 | ff_hot | extracted core and bank |
| swing_mc | 0.30 to 0.50 V | 0.413 to 0.431 V | tt, 10 samples | extracted core and bank |
| wake_mc | at most 150 ns | 109.3 ns | tt, 6 samples | extracted core and bank |
| logic_bench | 0 failures | 0 | one run | RTL and kit-cell netlist |
| logic_reset | 0 unknowns | 0 | one run | RTL and kit-cell netlist |
| flow_setup | at least 0 ns | 0.148 ns | slow (1.08 V, 125 C) | routed layout |
| flow_hold | at least 0 ns | 0.074 ns | fast (1.32 V, -40 C) | routed layout |
| flow_drc | 0 violations | 0 | routed | routed layout |
| phase_noise (stretch) | at most -110 dBc/Hz | -111.9 dBc/Hz, an estimate | tt | .noise on the extracted core and bank and the model |
| swing_spread_pct (goal) | under 20 % | 2.2 % | all | extracted core and bank |

The frequency trim rows, from the same run (every row at every corner; the extreme-code rows at
codes -32 and +31; the worst figure and where it fell):

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| trim_down | at most -3.5 % | -3.79 % | ff_hot | extracted bank (AC) |
| trim_up | at least +3.5 % | 4.46 % | ff_hot | extracted bank (AC) |
| trim_step | at most 0.2 % | 0.162 % | ss_cold | extracted bank (AC) |
| trim_monotonic | 1 | 1 | all | extracted bank (AC) |
| trim_load_r | at least 15 kohm | 17.9 kohm | ss_cold | extracted bank (AC) |
| trim_latch | 0 errors | 0 | all | extracted bank, latch schematic |
| trim_pd_bank | at most 0.1 uA | 0.0352 uA | ff_hot | extracted bank, latch schematic |
| trim_error | at most 0.15 % | 0.065 % | tt | model, confirmed on extracted core and bank |
| trim_swing_min | at least 0.30 V | 0.420 V | ss_cold | extracted core and bank |
| trim_swing_max | at most 0.50 V | 0.436 V | ff_hot | extracted core and bank |
| trim_startup_margin | at least 2 | 2.56 | ff_hot trim=-32 | extracted core and bank |
| trim_f_stab | at most 1 % (ff_hot) | 0.59 % | ff_hot trim=-32 | extracted core and bank |
| trim_pd_current | at most 2 uA (ff_hot) | 1.19 uA | ff_hot trim=-32 | extracted core and bank |
| trim_wake | at most 150 ns (ss_cold, code +31) | 122.1 ns | ss_cold trim=31 | extracted core and bank |

The project's own rows, from the same run, worst corner first: the model's own swing 0.30 to
0.50 V (0.441 V at ff_hot); restart after 0.5, 2, 15 and 300 ns of power-down within 150 ns
(120.7 ns at ss_cold), with no early CLK_OUT edge and the swing at READY within 5 % of its
settled value (0.59 % at ff_hot); converter and detector load on TANK at least 10 kohm (17.6
kohm at ff_hot) and the converter's capacitance there at most 20 fF (12.9 fF); detection
amplitude 0.15 to 0.22 V (0.169 to 0.192 V, and 0.169 to 0.184 V over ten mismatch samples at
tt); the tail units' lowest Vds while running at least 0.145 V over ten mismatch samples at tt
(0.154 V); VBG buffer phase margin at least 45 deg (78 deg running, 80 deg with the fast
start); IREF pin current in power-down at most 0.05 uA (0.030 uA); DET falling again below the
threshold; the converter toggling from 0.15 V peak; ck4 duty 45 to 55 % (48.7 to 49.7 %) and
CLK_OUT duty 45 to 55 % (45.7 % at ss_cold, 48.3 % at ff_hot). The drawn core alone: 9046 um2
(at most 15000) and 0.148 uA in power-down at ff_hot (at most 0.3 uA). The drawn trim bank
alone: 2115 um2 and an LSB step of 2.07 to 2.40 fF (1.93 to 2.87 fF). The planted faults, each
a patch applied to a copy: C2 sized as C1 in the schematic and layout together (caught by
startup_margin), the tail's units doubled in both (caught by model_swing: the model's swing
leaves 0.5 V), a count that does not restart when DET drops (caught by logic_bench), the
trim bank's LSB given two units in both (caught by trim_step), and the pair placed by the
narrow Metal1 rule (caught by DRC).

## Use

```
make          # builds the sequencer, the layout and the core model, and runs the wake bench at tt
make test     # measurement tests, then signoff run on every configuration in signoff/
```

One bench at one corner: `make sim BENCH=osc CORNER=ss_cold`. `make layout` writes the
GDS of the core and of the trim bank into `build/layout/`, `make model` compiles the core's Verilog-A model into
`build/model/`, `make flow` takes the sequencer through the kit's OpenROAD flow, `make
sweeps` runs the model over supply and temperature at each corner from the last sign-off
run's fitted cards, `make crossings` runs each block's shortest bench at the crossings of the
ranges (outside CI), `scripts/iref_range.sh` runs the osc, loop and wake benches (or those
that BENCHES names) at each corner with IREF off its 50 uA (outside CI), and `make plots` redraws the datasheet's pictures
and the trim code table from the last sign-off run. The benches are plain
ngspice decks in `benches/`, the blocks hand-written subcircuits in `cells/`, the sequencer
synthesisable SystemVerilog in `rtl/` with its benches in `rtl/tb/`, the model in `model/`,
the flow's settings and script in `flow/`, and the Python measurements, the model's fit and
the command benches in `grebe/`.

You need ngspice (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Yosys with
read_slang, OpenVAF, OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, a Python with KLayout's module
in `$PYTHON_EXE` for the layout scripts, and `signoff`, the project's sign-off command. `make
plots` and `make sweeps` also need matplotlib. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`, which lists each unmet row, each part not built yet and each of the
project's own figures not yet met.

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
