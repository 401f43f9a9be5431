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

RESULTS_TABLE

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
read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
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
