grebe-tank datasheet
====================

grebe-tank is a 2.5 GHz LC clock oscillator on IHP SG13G2 with a 625 MHz CMOS output. You
connect a 5 nH inductor with a Q of 12 between TANK and VDD; the macro's modified Colpitts
core, its MIM divider and a current-limited tail set the frequency and the amplitude. After
you release PD_N the core starts from the release edge alone, an amplitude detector watches
the tank, and the sequencer raises READY after 16 consecutive ck4 cycles in which the
detector saw the swing. CLK_OUT stays low until then.

The oscillator core (osc_loop) and the frequency trim bank (trim_bank) are drawn, and every
bench simulates their extracted netlists (capacitance only). The bias, detector, comparator,
converter, divider, clock gate and trim latch are transistor schematics with estimated wire
loads, and the sequencer runs in d_cosim or as kit
cells. The sign-off therefore labels every figure of a whole-circuit bench "schematic" even
where, as for the swing, the frequency and the loop gain, the core in it is extracted; the
column "Source" below says which netlist a figure comes from: "extracted core and bank" (the
drawn core and trim bank extracted, the other blocks schematic), "extracted core" (the core
alone or with schematic blocks), "schematic" (no core in the bench), "model"
(the Verilog-A core model), or the sequencer's RTL, netlist or routed layout. Unless a
figure says otherwise, it is from the run of ``signoff run`` inside ``.ci/run`` on commit
a928a99 (the run named in the README's table).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Reference current into IREF
     - 50 uA; 45 to 55 uA (Reference current, below)
   * - Tank between TANK and VDD
     - 5 nH, Q = 12 at 2.5 GHz (940 ohm in parallel)

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot
(ff, 1.32 V, 105 C, passives bcs).

Connecting the macro
--------------------

Place the inductor between TANK and VDD, as close to the pin as you can: the macro's
frequency is centred with 20 fF of route on TANK outside the core, and every further 16 fF
lowers it by about 1 %. Feed IREF from a 50 uA source referred to VDD; the pin sits between
0.3 and 0.6 V while running and is opened in power-down. Drive PD_N from a CMOS gate on the
same supply. CLK_OUT drives a kit inverter and 20 fF in the benches.

Power-up, power-down and restart
--------------------------------

PD_N is the macro's only reset. Hold PD_N low while VDD rises and until it has reached 1.08 V.
The macro has no power-on reset of its own: the sequencer's flops start in an unknown state,
and a PD_N that rises with the supply can leave READY high while the tank is still starting.
The system around the macro normally has a power-on reset for its own logic; take PD_N from it,
or from any gate that holds it low until the supply is in range. A power-on reset inside the
macro would repeat that circuit, draw current in power-down against the 2 uA budget, and still
need a supply threshold that tracks 1.08 V over process.

In power-down the IREF pin is opened, every bias node is pulled to a rail, the detector's hold
capacitor is discharged and the divider holds ck4 low, so the clock gate takes READY = 0 before
the next release.

An internal power-down lasts at least 7 to 13.5 ns after PD_N rises (9.4 ns at tt),
however short the low pulse on PD_N was, so that every node reaches its reset state. After
release the fast start holds the core's gates at their bias for 41 to 54 ns, then the tank
grows and the detector and the sequencer follow; these two widths come from the bias
block's own runs in ``doc/design_notes.rst``. A power-down of any length can come at any
time: the restart bench releases the running macro after pulses of 0.5, 2, 15 and 300 ns,
and each release wakes as the first one did.

.. list-table:: Wake-up, PD_N rise to READY rise (wake and restart benches, extracted core and bank, code 0)
   :header-rows: 1

   * - Power-down before the release
     - tt
     - ss_cold
     - ff_hot
   * - Supply ramp, PD_N held low (wake)
     - 102.6 ns
     - 119.8 ns
     - 92.1 ns
   * - 0.5 ns while running (restart)
     - 101.1 ns
     - 120.4 ns
     - 90.0 ns
   * - 2 ns while running (restart)
     - 101.1 ns
     - 120.6 ns
     - 90.2 ns
   * - 15 ns while running (restart)
     - 101.2 ns
     - 120.6 ns
     - 90.3 ns
   * - 300 ns while running (restart)
     - 101.4 ns
     - 120.7 ns
     - 90.4 ns

Power-down cuts CLK_OUT's last high pulse short when it comes while ck4 is high. The restart
bench takes its first power-down just after a rising ck4 edge (its bench logic adds 10 ps
between the edge and PD_N) and reads the cut pulse as 0.59, 0.73 and 0.43 ns at tt, ss_cold and
ff_hot, against 0.76, 0.75 and 0.76 ns for a whole pulse (extracted core and bank).
If logic that CLK_OUT clocks cannot take a pulse that short, stop using the clock before you
lower PD_N.

Frequency trim
--------------

TRIM[5:0] is a two's-complement code from -32 to +31. Each step up adds one unit of the trim
bank's MIM (about 2.2 fF with its switch and wiring) to the tank and lowers the frequency;
TRIM = 0, every pin low, is the centre code, at which every row of the specification is
judged. Inside, the MSB is inverted, so the bank holds 32 of its 63 units at the centre code
and none at code -32. The bank sits on TANK: six binary-weighted bits of one drawn unit, each
bit switched to VSS by an NMOS whose drain is held at the supply through a weak PMOS pull-up
while the bit is off.

.. list-table:: Trim range and steps (trimac: AC runs of the extracted bank on the tank's
   capacitance at the centre code)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Frequency at code +31 against code 0 (trim_down)
     - -3.94 %
     - -4.04 %
     - -3.79 %
     - at most -3.5 %
   * - Frequency at code -32 against code 0 (trim_up)
     - 4.66 %
     - 4.79 %
     - 4.46 %
     - at least +3.5 %
   * - Largest step between adjacent codes (trim_step)
     - 0.158 %
     - 0.162 %
     - 0.153 %
     - at most 0.2 %
   * - Every step the same way (trim_monotonic)
     - 1
     - 1
     - 1
     - 1
   * - Bank's load on TANK with every bit on, 2.5 GHz (trim_load_r)
     - 22.4 kohm
     - 17.9 kohm
     - 23.0 kohm
     - at least 15 kohm
   * - Bank's capacitance at the centre code
     - 180.3 fF
     - 188.1 fF
     - 172.6 fF
     -
   * - Error after the search at 1.2 V, 27 C, worst of 4.9, 5.0 and 5.1 nH (trim_error)
     - 0.065 %
     - 0.058 %
     - 0.046 %
     - at most 0.15 %
   * - Codes found for 4.9, 5.0 and 5.1 nH (trim)
     - 7, 0, -7
     - -3, -10, -16
     - 20, 12, 4
     -

.. figure:: trim_codes.png

   Tank frequency at every code and corner: the osc bench's frequency at the centre code
   (extracted core and bank) times each code's frequency ratio from the trimac bench, both of
   the run named above (``make plots``, scripts/trim_codes.py).

The table below comes from the same run and sources as the picture (scripts/trim_codes.py
writes it into doc/trim_codes.rst, and the same figures into doc/trim_codes.csv):

.. include:: trim_codes.rst

A trim needs each code's frequency against the centre code's, not the
absolute columns: at ss_cold and ff_hot that ratio lies within 0.13 and 0.19 % of the tt
column's (largest at the extreme codes), so a code read from the tt column lands within one or
two steps of the best, and step 4 below picks the neighbour.

How to trim. Trim at the temperature and supply at which the frequency matters most, with the
inductor that the board carries:

1. Hold PD_N low, set TRIM = 0, raise PD_N and wait for READY.
2. Measure CLK_OUT: the tank runs at four times its frequency.
3. Take the code whose ratio to the centre code in the tt column of ``doc/trim_codes.csv``
   is nearest 2.5 GHz over the measured tank frequency. A tank 1 % fast needs +7 or +8.
4. Set TRIM to it and apply it with a power-down: lower PD_N (any width), raise it and wait
   for READY; measure again and step by one code if the other neighbour lies nearer.

The trim bench runs the same search on the core model, calibrated on one transistor run at
the centre code, for 4.9, 5.0 and 5.1 nH at 1.2 V and 27 C of each process corner, and
confirms the chosen codes on transistors: the error row above.

The code passes a latch that is transparent while the internal power-down is high, from PD_N
low until 7 to 13.5 ns after PD_N rises, and holds while the core runs. Keep TRIM steady from
before PD_N rises until READY; a change while running takes effect only at the next release,
so READY's promise, a period within 1 % of its final value, holds whatever TRIM does. In
power-down every switch gate and every pull-up of the bank is low, so no node of the bank
holds a voltage and the bank and latch draw 0.0352 uA at ff_hot (at most
0.1 uA). Drive the TRIM pins to CMOS levels while PD_N is low: the latch is transparent then,
and a floating pin would leave its input floating. Each pin drives one pass gate (0.3 um of
NMOS and 0.3 um of PMOS) into the latch's minimum inverter while the latch is transparent, and
only the pass gate's diffusions while it holds.

At the extreme codes the macro keeps its rows: the tank swing lies between 0.420 and 0.436 V
over codes -32 and +31 at the three corners (trim bench; 0.30 to 0.50 V), the start-up loop
gain is at least 2.56, at ff_hot and code -32 (loop; at least 2), the frequency drift at
ff_hot, where the drift is largest, is at most 0.59 % (fstab; 1 %), the power-down current
at ff_hot at most 1.19 uA (pd; 2 uA), and the wake-up at ss_cold at code +31, the slowest
start, 122.1 ns (wake; 150 ns).

Reference current
-----------------

The reference current sets the tail current and with it the swing, which tracks IREF closely.
scripts/iref_range.sh ran the osc, loop and wake benches at each corner with IREF at 40, 45,
55 and 60 uA (``signoff sim --at iref=...`` on main 89e7859, extracted core and bank, code 0
and, for the loop and wake rows, the extreme codes as their rows ask; build/iref):

.. list-table:: Rows against IREF, worst corner of tt, ss_cold and ff_hot
   :header-rows: 1

   * - IREF
     - Swing (osc)
     - Loop margin (loop, codes 0, -32, +31)
     - Wake-up (wake, codes 0 and +31)
     - Frequency at tt (osc)
   * - 40 uA
     - 0.336 to 0.340 V
     - 2.18 (ff_hot)
     - 132.6 ns (ss_cold)
     - 2.4978 GHz
   * - 45 uA
     - 0.378 to 0.385 V
     - 2.37 (ff_hot)
     - 128.4 ns (ss_cold)
     - 2.4992 GHz
   * - 55 uA
     - 0.459 to 0.471 V
     - 2.70 (ff_hot)
     - 115.2 ns (ss_cold)
     - 2.5010 GHz
   * - 60 uA
     - 0.499 to 0.513 V, over 0.50 V at tt and ff_hot
     - 2.85 (ff_hot)
     - 109.6 ns (ss_cold)
     - 2.5014 GHz

The same script ran every other bench that takes the reference current at each corner with
IREF at 45 and 55 uA (``BENCHES="restart fstab trim model active vbgbuf pd noise" IREFS="45u
55u"``, on a928a99, the model bench with its comparison run fixed to take the run's IREF,
a4b8607; build/iref and build/iref_model). Each row's worst figure over tt, ss_cold and
ff_hot, and where it fell:

.. list-table:: The other benches' rows at 45 and 55 uA
   :header-rows: 1

   * - Row (bench)
     - 45 uA
     - 55 uA
     - Limit
   * - restart_wake (restart)
     - 131.6 ns (ss_cold)
     - 114.4 ns (ss_cold)
     - at most 150 ns
   * - restart_swing (restart)
     - 0.64 % (ff_hot)
     - 0.62 % (ff_hot)
     - at most 5 %
   * - restart_clock_held (restart)
     - 0
     - 0
     - 0
   * - f_stab (fstab)
     - 0.52 % (ff_hot)
     - 0.54 % (ff_hot)
     - at most 1 %
   * - trim_f_stab, codes -32 and +31 (fstab)
     - 0.58 % (ff_hot)
     - 0.60 % (ff_hot)
     - at most 1 %
   * - trim_error (trim)
     - 0.077 % (ff_hot)
     - 0.064 % (ss_cold)
     - at most 0.15 %
   * - trim_swing_min and trim_swing_max (trim)
     - 0.379 to 0.392 V
     - 0.461 to 0.479 V
     - 0.30 to 0.50 V
   * - model_swing (model)
     - 0.386 to 0.398 V
     - 0.469 to 0.484 V
     - 0.30 to 0.50 V
   * - model_amp (model)
     - 3.5 % (ff_hot)
     - 3.1 % (ff_hot)
     - at most 10 %
   * - active_current at tt (active)
     - 1.79 mA
     - 2.04 mA
     - at most 4 mA
   * - vbg_buffer_pm and vbg_buffer_pm_fs (vbgbuf)
     - 79 and 80 deg (ss_cold, ff_hot)
     - 77 and 80 deg (ss_cold, ff_hot)
     - at least 45 deg
   * - phase_noise at tt, an estimate (noise)
     - -111.4 dBc/Hz
     - -112.5 dBc/Hz
     - at most -110 dBc/Hz, a stretch target

Every row of the osc, loop and wake benches holds from 40 to 55 uA at every corner, and every
row of the other benches that take the reference current holds at 45 and 55 uA; at 60 uA the
swing passes its 0.50 V at tt (0.505 V) and ff_hot (0.513 V). Feed IREF within 45 to 55 uA
(50 uA within 10 %): that keeps the swing within 0.38 to 0.48 V, under the 0.50 V of its row,
and the start-up margin above 2.3. Near 55 uA the swing passes the 0.47 V under which Device
stress below bounds its figures (0.471 V in osc, 0.479 V at code +31 at ff_hot): M2's and the
trim switches' drain-bulk peaks then rise by about the swing's excess, some 50 mV at ff_hot
(an estimate: M2's to about 1.81 V, under the 2.0 V BVDSS, and the off switches' to about
1.61 V, further over the drain-source limit in Device stress), and the follower's peaks are
already given at 0.5 V of swing. The frequency moves by about 0.2 MHz per uA of IREF at tt
(0.008 % per uA), about one trim step from 40 to 55 uA; trim with the reference that the
system will run with. The pd bench takes no reference current (its source is off, and
``signoff sim`` refuses to set iref on a deck that does not use it), and the det, clkpath and
trimac benches drive their blocks from ideal sources, so IREF does not enter them; the
detector's bias follows IREF inside the macro, where the wake and restart rows above hold.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Tank swing, peak (osc)
     - 0.421 V
     - 0.418 V
     - 0.427 V
     - 0.30 to 0.50 V
     - extracted core and bank
   * - Tank frequency (osc)
     - 2.5002 GHz
     - 2.461 GHz
     - 2.540 GHz
     - 2.425 to 2.575 GHz at tt
     - extracted core and bank
   * - Frequency drift over 1.08 to 1.32 V and -40 to 105 C (fstab)
     - 0.49 %
     - 0.48 %
     - 0.53 %
     - 1 %
     - extracted core and bank
   * - Start-up loop gain at its zero-phase frequency (loop)
     - 2.96 at 2.488 GHz
     - 3.39 at 2.441 GHz
     - 2.54 at 2.528 GHz
     - at least 2
     - extracted core and bank
   * - Lowest Vds of the tail units while running (osc)
     - 0.156 V
     - 0.171 V
     - 0.129 V
     - 0.145 V over the tt mismatch samples
     - extracted core and bank
   * - Wake-up, PD_N release to READY (wake)
     - 102.6 ns
     - 119.8 ns
     - 92.1 ns
     - 150 ns
     - extracted core and bank
   * - Output period at READY against its final value (wake)
     - 0.014 %
     - 0.025 %
     - 0.006 %
     - 1 %
     - extracted core and bank
   * - Tank over CLK_OUT frequency (wake)
     - 4.0001
     - 4.0001
     - 4.0002
     - 3.98 to 4.02
     - extracted core and bank
   * - CLK_OUT edges while READY is low (wake)
     - 0
     - 0
     - 0
     - 0
     - extracted core and bank
   * - Worst wake-up after 0.5, 2, 15 and 300 ns of power-down (restart)
     - 101.4 ns
     - 120.7 ns
     - 90.4 ns
     - 150 ns
     - extracted core and bank
   * - CLK_OUT edges while READY is low, four restarts (restart)
     - 0
     - 0
     - 0
     - 0
     - extracted core and bank
   * - Swing at each READY against the settled swing (restart)
     - 0.25 %
     - 0.02 %
     - 0.59 %
     - 5 %
     - extracted core and bank
   * - Supply current in power-down, IREF source off (pd)
     - 
     - 
     - 1.19 uA
     - 2 uA at ff_hot
     - extracted core and bank
   * - IREF pin current in power-down (pd)
     - 
     - 
     - 0.030 uA
     - 0.05 uA
     - extracted core and bank
   * - Active supply current, READY high (active)
     - 1.91 mA
     - 
     - 
     - 4 mA at tt
     - extracted core and bank
   * - Tank amplitude at the detector's first decision (det)
     - 0.176 V
     - 0.192 V
     - 0.169 V
     - 0.15 to 0.22 V
     - schematic
   * - Converter and detector load on TANK, 1/Re(Y) (clkpath)
     - 20.1 kohm
     - 22.3 kohm
     - 17.6 kohm
     - at least 10 kohm
     - schematic
   * - Converter capacitance on TANK (clkpath)
     - 12.5 fF
     - 12.9 fF
     - 12.2 fF
     - 20 fF
     - schematic
   * - ck4 duty cycle (clkpath)
     - 49.1 %
     - 48.7 %
     - 49.7 %
     - 45 to 55 %
     - schematic
   * - CLK_OUT duty cycle while READY is high (clkpath)
     - 47.4 %
     - 45.7 %
     - 48.3 %
     - 45 to 55 %
     - schematic
   * - VBG buffer phase margin, running / fast start (vbgbuf)
     - 79 / 83 deg
     - 78 / 94 deg
     - 84 / 80 deg
     - 45 deg
     - extracted core and bank
   * - Tank swing of the core model (model)
     - 0.433 V
     - 0.428 V
     - 0.441 V
     - 0.30 to 0.50 V
     - model
   * - Model swing against the extracted core's, same corner (model)
     - 2.8 %
     - 2.4 %
     - 3.1 %
     - 10 %
     - model and extracted core and bank
   * - Phase noise at 1 MHz offset, an estimate (noise)
     - -111.9 dBc/Hz
     - 
     - 
     - -110 dBc/Hz, a stretch target
     - .noise on the extracted core and the model
   * - Supply current of the core alone in power-down (core_pd)
     - 0.002 uA
     - 0.0001 uA
     - 0.148 uA
     - 0.3 uA
     - extracted core

Over ten fixed-seed mismatch samples at tt the swing lies between 0.413 and 0.431 V, the
tail units' lowest Vds while running between 0.154 and 0.174 V, and the tank
amplitude at the detector's first decision between 0.169 and 0.184 V; over six samples
the wake-up lies between 101.1 and 109.3 ns. The swing spreads 2.2 % over
the three corners, against the stretch target of 20 %.

Supply and temperature
----------------------

.. figure:: freq_swing_pvt.png

   Tank frequency and swing at the four crossings of supply and temperature for each process
   corner, from the fstab bench of the same run (extracted core and bank, code 0).

At tt the tank moves by 57 MHz/V with the supply at -40 C and by 59 MHz/V at 105 C (from
1.08 to 1.32 V), and by -18 ppm/C at 1.08 V and -16 ppm/C at 1.32 V with temperature (from
-40 to 105 C), from the fstab bench's five points. The swing stays between 0.409 and 0.430 V
over the same points at every process corner. Before the frequency readings were settled
(design notes, Frequency readings) these read 68 to 76 MHz/V and -20 to -25 ppm/C: the step
error differed from point to point.

.. figure:: model_sweeps.png

   The core model over 1.08 to 1.32 V at -40, 47 and 105 C for each process corner, from
   ``make sweeps`` on the cards that the model bench fitted in the run named above.

The model carries the supply and temperature sweeps through its fitted C(V, T) and its other
parameters' quadratics: about 61 MHz/V of pushing and -14 ppm/C at tt, against 57 to 59 MHz/V
and -16 to -18 ppm/C on the extracted core and bank. Take pushing and the temperature
coefficient from the fstab figures above; use the model's curves for the swing, which stays
within 0.421 to 0.441 V over every point of every corner, and for the shape of the drift.

Each block's shortest bench also ran once at the crossings that the ranges allow (ff at
1.08 V and 105 C, ss with bcs passives, ff with wcs passives), outside the sign-off; every
row that those benches feed was met there, and ``doc/design_notes.rst`` lists the figures.

.. figure:: wake_tt.png

   The wake bench at tt: release at 10 ns, the fast start, the tank's growth, DET and READY,
   and CLK_OUT ungated (the wake run at tt of the run named above, ``make plots``).

Core model
----------

``model/grebe_core.va`` is a Verilog-A model of the running core as TANK sees it, for runs too
long for the transistors (long spectra, sweeps, system simulations). Build it with ``make
model`` (OpenVAF), load ``build/model/grebe_core.osdi`` into ngspice with its ``osdi``
command, and place it as ``N1 VDD VSS TANK core`` with the external tank between TANK and VDD,
as on the macro. The model bench writes each corner's fitted card, ``grebe_core.mod``, into
its run folder (``build/signoff/grebe_tank/spec/model/CORNER/``). The model sits at its
operating point until something kicks the tank: give it a short current pulse or an initial
condition. It holds the running core only: power-down, the fast start, the detector and the
clock path are not in it.

Its tank current follows "Describing Function Analysis of an LC Oscillator Structure"
(Mocanu, Puscasu, Bonteanu, Goras), section 2. M2's drain current, normalised to the tail
current I_B, is eq. 10,

   I_d2 / I_B = 1/2 - (v_in / sqrt(2)) sqrt(1 - v_in^2 / 2) for -1 <= v_in <= 1, 1 below, 0 above,

with v_in = v_i / v_max and v_max = sqrt(2 I_B / (k' W/L)). M1's gate sees v_i = k_div v,
v the tank voltage about VDD. The model takes the amplitude V_out from v and its quadrature,
V_out^2 = v^2 + (dv/dt / w_0)^2 with w_0 = 1 / sqrt(L C_tank), and a = k_div V_out / v_max.
Over half a cycle the current is 0 up to the conduction angle theta_off = acos(1/a), eq. 10
up to theta_on = pi - theta_off, and 1 beyond; its DC and fundamental terms (eqs. 13 and 14)
are integrated by Simpson's rule over the middle part. Eq. 10's form is used throughout: eqs.
11 and 12 print a cos(theta)/2 where eq. 10 gives v_in/sqrt(2), which would step the current
by 0.146 I_B at the conduction edges. The model drives I_B (I_dc + I_1 v / V_out) from TANK to
VSS (I_1 is negative: the core gives energy to the tank), I_B (1 - I_dc) from VDD to VSS for
M1, and between TANK and VDD the conductance g_ds2 + G_RB1 + G_loads and the capacitance
C_tank. With the tank's 1/Rp beside them the swing settles where

   I_B \|I_1(a)\| = (1/Rp + g_ds2 + G_loads + G_RB1) V_out.

The paper leaves out the output resistance. Here g_ds2 in large signal is about 0.3 mS
(3.3 kohm), and leaving it out read the swing 28 % high at tt (0.571 V instead of 0.448 V,
from the same fitted parameters, on the sign-off run of 86112d3; not rerun since).

Every parameter comes from block simulations of the same corner that the model bench runs
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, never from the free-running run that it is
compared with (``grebe/model.py``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - I_B, v_max (so k'W/L), M1's offset
     - DC sweep of the extracted pair: TANK held at VDD, M1's gate at VBG + v_i from -0.6 to
       0.6 V, the bias block running; eq. 10 fitted by least squares (the fit fails above
       5 % rms misfit)
   * - G_RB1 = k_div^2 / RB1
     - the same sweep's current into M1's gate
   * - k_div, g_ds2 in large signal, the core's share of C_tank
     - the extracted core (loop closed, its own divider on M1's gate) driven at TANK by a
       2.5 GHz sine of 0.4 and 0.5 V: the fundamental of the current into TANK gives the
       core's conductance and capacitance; g_ds2 is the conductance that the pair's
       describing function and G_RB1 leave, taken at the amplitude that the model then gives
   * - G_loads and the loads' share of C_tank
     - AC admittance at 2.5 GHz of the detector, the converter with its load and the 20 fF
       TANK route, on their own bias block
   * - supply and temperature terms
     - the same runs at 1.2 V 27 C, 1.08 and 1.32 V at 27 C, -40 and 105 C at 1.2 V and the
       corner's own point; each parameter a quadratic in (V - 1.2, T - 27)

.. list-table:: Model against the extracted core and bank (model bench; fitted values at the corner's point)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Swing, model
     - 0.433 V
     - 0.428 V
     - 0.441 V
   * - Swing, extracted core with its blocks (osc deck)
     - 0.421 V
     - 0.418 V
     - 0.427 V
   * - Model's error (row model_amp, at most 10 %)
     - 2.8 %
     - 2.4 %
     - 3.1 %
   * - Frequency, model / extracted core
     - 2.495 / 2.500 GHz
     - 2.455 / 2.461 GHz
     - 2.535 / 2.540 GHz
   * - I_B
     - 1.021 mA
     - 1.022 mA
     - 1.031 mA
   * - v_max (k'W/L)
     - 0.148 V (94 mA/V2)
     - 0.126 V (128 mA/V2)
     - 0.174 V (68 mA/V2)
   * - k_div
     - 0.903
     - 0.909
     - 0.896
   * - g_ds2 in large signal
     - 0.299 mS
     - 0.326 mS
     - 0.268 mS
   * - G_loads / G_RB1
     - 0.100 / 0.014 mS
     - 0.103 / 0.010 mS
     - 0.104 / 0.023 mS
   * - C_tank
     - 0.814 pF
     - 0.841 pF
     - 0.789 pF
   * - Loaded R_eff and Q
     - 677 ohm, 8.6
     - 666 ohm, 8.6
     - 685 ohm, 8.6

The model's own limits: its DC term stays I_B/2 at every amplitude, as eq. 13 gives, while
the driven core at tt took 0.48 mA into TANK at 0.15 V of drive and 0.23 mA at 0.6 V on the
sign-off run of 86112d3 (M1 lifts the tail node at its crests and the tail's capacitance
holds it); its frequency lies 0.20 to 0.25 % below the extracted core's (the table above),
and its pushing about 5 % above and its temperature coefficient about 15 % below the
extracted core's (above). A planted fault checks that the model follows the circuit: with
the tail's 20 units doubled in the schematic and the layout, the fitted I_B rises to 1.68 to
1.72 mA and the model's swing to 0.58 to 0.63 V, outside its 0.5 V bound (row model_swing, the
fault's runs in the run named above).

Phase noise
-----------

The noise bench (``grebe/noise.py``) estimates the phase noise at 1 MHz offset in the 1/f^2
region. It first checks that the kit's rhigh and rppd resistors make their 4kT/R in
``.noise`` (both give 1.00 of it). Then it holds the macro's core, bias, detector and
converter at their operating point with the tank and runs ``.noise`` (sparse solver, not KLU)
from a current source across the tank to the tank voltage: the input-referred noise i_n is
the noise current density at TANK that all the circuit's sources add up to. With the model's
amplitude A, loaded resistance R_eff and loaded Q at the same point,

   L(df) = 10 log10( i_n^2 (R_eff f_0 / (2 Q df))^2 / A^2 ),

half of the noise voltage near the carrier taken as phase noise against the carrier's A^2/2.
With the tank's own 4kT/Rp alone this is Leeson's 10 log10((2kT/P) (f_0/(2 Q df))^2).

At tt: i_n = 11.2 pA/sqrt(Hz), flat over 2.3 to 2.7 GHz; A = 0.433 V, R_eff = 677 ohm, Q = 8.6,
f_0 = 2.495 GHz (model); L(1 MHz) = -111.9 dBc/Hz, against the -110 dBc/Hz stretch target. Of
the noise power, M2 gives 37 %, M1 20 %, the tail 20 %, the tank's own loss 14 %, the bias 3 %,
the footer 2 % and the trim bank 0.9 %. This is an estimate: ngspice has no periodic noise
analysis, so the noise is taken at the DC operating point, with both pair devices at I_B/2 and
their full transconductance. In the running core they switch, which lowers their share, and the
tail's flicker noise, which this white-noise view leaves out, rises near 1 MHz.

Sequencer
---------

``rtl/wake_seq.sv`` holds a two-flop synchroniser of the power-down release, a two-flop
synchroniser of DET, and a 4-bit count. READY rises on the 17th rising ck4 edge after the
first edge that samples DET high (16 samples high, then the synchroniser), 27.2 ns at
625 MHz; any edge that samples DET low restarts the count, and PD clears everything at once.

- Self-checking bench (``rtl/tb/wake_seq_tb.sv`` around ``rtl/tb/analog_model.sv``, Icarus):
  ck4 starting late and irregular, DET rising late, a DET drop during the count, a dip
  between edges, runt DETs, exactly 15 and 16 samples high, power-down during the count and
  after READY, power-down glitches with the clock running and stopped, and 40 random
  releases; a reference model predicts READY at every edge. 0 failures on the RTL and on
  the netlist of kit cells that Yosys makes of it (row logic_bench).
- Reset test (``rtl/tb/wake_seq_reset_tb.sv``): every flop and input starts unknown, PD rises
  with ck4 and DET still unknown; READY is checked every 10 ps through the hold, the release,
  READY and a second power-down. 0 unknowns on the RTL and the netlist (row logic_reset).
- Flow (``flow/run.sh``, the kit's stock OpenROAD flow): 40 cells (9 flops) in 714.9 um2, a
  core of 46.1 by 41.6 um in a die of 50.7 by 50.7 um, routed with 0 violations. Timed on the
  routed layout with OpenRCX parasitics, one corner at a time, at 625 MHz with a 5 % derate:
  worst setup slack 0.148 ns at the slow corner (1.08 V, 125 C; READY to its output budget),
  worst hold slack 0.074 ns at the fast corner (1.32 V, -40 C; between the two reset
  synchroniser flops). ``flow/constraint.sdc`` gives READY 0.7 ns to the clock gate and bounds
  DET and PD, both asynchronous, by one ck4 cycle.

Layout
------

.. figure:: osc_loop_layout.png

   The drawn core: C1 (left) and CB (right) above one device row with C2, the fast-start
   switches, the common-centroid pair between the two MIMs, the tail units and the footer.

The core measures 115.7 by 78.2 um (9046 um2). Its extracted wiring adds 332 fF of capacitance
in all (C2 at 7.43 um, the extraction of the run named above); TANK carries 44 fF, FB 61 fF,
M1's gate 21 fF, g2 63 fF and the tail 85 fF. Substrate
ties lie within 11.2 um of every N+ area, and lines beside wide lines keep the wide-line
spacing, both by construction of the layout script. The extraction holds capacitance only,
so the gate resistance of the pair's 10 um fingers is not simulated.

.. figure:: trim_bank_layout.png

   The drawn trim bank: 17 columns of up to four 1.15 um MIM units between two columns of
   dummies, each column one bit's, grouped bit 4, 5, 3, 2, 1, 0 from the left; each bit's switch
   as pairs of fingers under its own columns above the tie strip, the PMOS pull-ups on an NWell
   band between the switches and the array, and one TANK sheet over the array.

The trim bank measures 65.7 by 32.2 um (2115 um2). Every bottom plate sits in a window of one
TANK Metal5 sheet, 0.4 um from it, so that all units see the same surroundings and the bits do
not couple; each bit's track runs under its own plates only. Each bit's switch is one pair of
fingers (two fingers on one drain strip) for every eight units, or one pair for bits 0 to 3,
and the wiring reaches its plates through one Metal3 foot and a Metal4 track a column: 26 MOS
with the pull-ups and 71 MIMs with the eight dummies. In its extraction (signoff extract
signoff/trim_bank.toml) the bit nodes carry 2.22 to 2.45 fF of wiring a unit (2.63 fF on the
LSB's single unit), of it 1.52 to 1.54 fF a unit to TANK, and 0.1 to 0.3 fF between two bits;
TANK carries 16 fF of fixed wiring. Substrate ties lie within 12.3 um of every N+ area, and the
wide-line spacings hold by construction. The extraction holds capacitance only, so the
resistance of the switches' 12 um gate fingers, fed from one end, is not simulated.

On its extraction the bank moves the frequency by -4.04 to -3.79 % at code +31 and by 4.46 to
4.79 % at code -32, in steps of at most 0.162 %, and holds 172.6 to 188.1 fF at the centre code
(trimac at the three corners, the table under Frequency trim).

Device stress
-------------

TANK peaks at VDD plus the swing, so M2's drain, the drains of the trim bank's off switches and
the detector follower's gate see more than the supply. M2's and the switches' figures are the
peaks over the settled window of the osc bench (extracted core and bank, code 0, where five of
the six bits are off); an off switch's drain sits at VDD through its pull-up and carries the
part of TANK's swing that its units pass; its gate is at 0 V and its source and bulk are on
VSS, so its drain-source, drain-gate and drain-bulk peaks are one figure. The follower's come
from the det bench, which drives TANK to 0.5 V of swing (schematic).

.. list-table::
   :header-rows: 1

   * - Peak voltage
     - tt
     - ss_cold
     - ff_hot
     - What the kit's documents give
   * - M2 drain-source (osc)
     - 1.17 V
     - 1.02 V
     - 1.32 V
     - 1.5 V maximum drain-source voltage (the kit's lv MOS model files)
   * - M2 drain-gate (osc)
     - 1.04 V
     - 0.80 V
     - 1.31 V
     - no drain-gate limit stated
   * - M2 drain-bulk (osc)
     - 1.63 V
     - 1.51 V
     - 1.76 V
     - BVDSS at least 2.0 V (10 x 0.13 um NMOS), a breakdown figure
   * - Trim switch drain-source, drain-gate and drain-bulk, worst off bit (osc)
     - 1.44 V
     - 1.31 V
     - 1.56 V
     - 1.5 V maximum drain-source voltage (the kit's lv MOS model files); BVDSS at least
       2.0 V
   * - Follower gate-bulk (det)
     - 1.70 V
     - 1.58 V
     - 1.82 V
     - lv NMOS parameters given at VGS up to 1.65 V
   * - Follower gate-source (det)
     - 1.25 V
     - 1.13 V
     - 1.37 V
     - lv NMOS parameters given at VGS up to 1.65 V

The kit's lv MOS model files give a maximum drain-source voltage of 1.5 V. The off trim
switches exceed it at ff_hot, at 1.32 V of supply, for the crest of each cycle; M2 stays under
it, and at tt and ss_cold both do. The BVDSS and the gate figures come from the kit's "SG13G2
Process Specification" (Rev. 1.2), section 2.1, which heads the lv NMOS parameters with VGS up
to 1.65 V and states no drain voltage limit: M2's and the trim switches' drain-bulk peaks stay
under the 2.0 V BVDSS, the follower's gate-source peak under the 1.65 V of the parameter
tables, and the swing is held under 0.47 V at ff_hot to bound every figure. The model cards
also carry 1.6 V thresholds on every terminal pair for the simulator's safe-operating-area
check, which the benches do not switch on (the kit's SWSOA is 0, and no bench sets it); M2's
drain-bulk and the follower's gate-bulk peaks pass 1.6 V at tt and ff_hot. Where your
reliability rules set limits of their own, check the follower's gate-bulk peak at ff_hot first:
it is the largest in the table.

Benches
-------

Every bench below runs at tt, ss_cold and ff_hot, at the corner's supply and temperature,
except noise (tt only, as its row) and seq and flow (no analog corner). Where the core is in,
the external tank (5 nH in parallel with 940 ohm, TANK to VDD) is on TANK, and where the bias
block is in, 50 uA flows into IREF from a source with 1 Mohm across it; det and clkpath drive
TANK from a sine source instead. Control inputs come through kit inverters or buffers with real
edges; TRIM[5:0] comes from six kit inverters driven to the run's code (0 unless a row sets
another), and the trim latch and bank sit on TANK wherever the core is in. The core (osc_loop)
and the trim bank are the netlists extracted from their layouts wherever they are in a bench;
every other block, the latch among them, is a transistor schematic with estimated wire loads,
and the sequencer runs either as the kit-cell netlist that Yosys makes of ``rtl/wake_seq.sv``
or as that RTL in Icarus through d_cosim. Levels and edges are taken at VDD/2 unless the row
says otherwise; a swing is half the peak-to-peak of TANK about VDD over one period between
rising crossings of TANK - VDD.

.. list-table::
   :header-rows: 1
   :widths: 8 22 35 35

   * - Bench
     - Circuit
     - Conditions and stimulus
     - Measures
   * - osc
     - Bias, core (extracted), peak_det and sine2cmos on TANK, the converter's output into
       a kit inverter, 20 fF of TANK route; the trim latch (held open, LE high and PD low
       from kit inverters) and the trim bank (extracted) with 5 fF more of route.
     - PD_N held high; the run starts from the running operating point, and 1 mA for
       0.2 ns into TANK at 0.5 ns starts the oscillation, which settles within 0.1 % by
       15 ns (start-up from power-down is the wake and restart benches'). 28.75 ns, steps of
       up to 10 ps, and of 1.1 to 2.1 ps over the last 2.75 ns, where two isolated 20 GHz
       sines in quadrature, each on its own 1 pF, pace gear (T1).
     - ``grebe.osc`` reads ``osc.raw``: swing_v, the mean swing over the last quarter (21.56
       to 28.75 ns), and f_ghz, from the mean period of the rising crossings of TANK - VDD
       over the last 1.75 ns, with no figure where a step there exceeds 2.2 ps or fewer than
       three periods fit. Over the last quarter: M2's peak Vds (TANK - tail), Vgd (TANK -
       g2) and Vdb (TANK), tail_vds_min_v, the tail units' lowest Vds (tail - foot), and
       the trim switches' largest drain-gate and drain-bulk peaks over the six bits.
       The tail row also runs over ten mismatch samples at tt.
   * - fstab
     - As osc.
     - PD_N held high; each run starts from the operating point, so the gate bias is
       settled, and 1 mA for 0.2 ns into TANK at 0.5 ns (about 0.25 V of swing) starts
       the oscillation. Six runs of 18.75 ns, each paced over its last 2.75 ns as in osc, at the
       corner's process and passives: the corner's own supply and temperature, then 1.2 V
       27 C (the reference), 1.08 V at -40 and 105 C, and 1.32 V at -40 and 105 C, which
       the deck sets itself. The corner's own point is the reference at tt, the 1.08 V
       -40 C crossing at ss_cold and the 1.32 V 105 C one at ff_hot; its run is written
       as both, and five runs are made at every corner. At ff_hot also at codes -32 and +31
       (row trim_f_stab).
     - ``grebe.fstab`` takes each frequency from the rising crossings of TANK - VDD over
       the last 1.75 ns of its run (17 to 18.75 ns), as osc, and prints dev_pct, the worst
       \|f - f(1.2 V, 27 C)\| / f(1.2 V, 27 C) of the other five runs, in percent, and
       each frequency.
   * - loop
     - As osc, with the core's loop opened between the divider node (fb) and M1's gate
       (g1); M1's gate load stays on g1.
     - PD_N held high; operating point, then two .ac runs from 1 to 4 GHz (1201 points)
       with a Tian probe: a 0 V source vx in series from fb to g1 and a current source ix
       into fb.
     - Loop gain by the general return ratio, with the positive-feedback sign (L = 1 at
       the oscillation threshold): Lv = v(fb)/v(g1) with vx = 1, ix = 0; Li = 1 - 1/i(vx)
       with vx = 0, ix = 1; L = (Lv Li - 1)/(Lv + Li - 2). margin is L where its phase
       crosses zero (Im L changes sign with Re L > 0, interpolated), f0_ghz that
       frequency. Also at codes -32 and +31 (row trim_startup_margin).
   * - vbgbuf
     - The bias block's reference, VBG buffer and detector mirror (bias_ref) driving the
       core (extracted) on the tank; peak_det as the load on IDET; 20 fF of TANK route.
     - PD low; FS held low (running), then high (fast start: boosted buffer, gate
       switches on), set at DC through a kit inverter. The loop is opened between the
       buffer's output (VBG) and its feedback input (vfb): a 0 V source vx from VBG to
       vfb and a current source ix into VBG, two .ac runs each from 10 kHz to 10 GHz.
     - Return ratio as in loop, T = -L for the negative feedback; pm_run_deg and
       pm_fs_deg are 180 degrees plus the phase of T where \|T\| falls through 1. Also
       prints the DC loop gain and the unity-gain frequency.
   * - wake
     - The whole macro, grebe_tank; core extracted, sequencer in d_cosim. CLK_OUT and
       READY each drive a kit inverter and 20 fF.
     - VDD rises from 0 over 2 ns with PD_N held low; release at 10 ns. The run stops
       12 ns after READY (250 ns at most); steps of up to 50 ps, at the analog benches'
       truncation-error tolerance (trtol 7, which ngspice would lower to 1 for the deck's
       XSPICE devices; design notes, CI time). Power-down while running,
       and with ck4 high, is the restart bench's.
     - ``grebe.wake`` reads ``wake.raw``: t_ready_ns, PD_N rise to READY rise;
       period_err_pct, the first whole CLK_OUT period after READY against the mean over
       the last 10 ns; ratio, CLK_OUT over tank period over the last 10 ns; early_edges,
       CLK_OUT rising edges while READY is low over the whole run; det_swing_v and
       ready_swing_v, the tank swing at the first DET rise and at READY (the last whole
       period before each); gate_settle_ns, from release until g2, averaged over a tank
       period, stays within 5 mV of its value at READY; pulse_ns, the mean whole CLK_OUT
       pulse over the last 10 ns. It fails where DET rose at a swing below 0.12 V, where
       PD_N falls again, or where READY leaves less than the last 10 ns. At ss_cold also at
       code +31, the slowest start (row trim_wake).
   * - restart
     - As wake.
     - Two runs side by side (the deck's pair parameter, which the rows set to 1 and 2).
       VDD rises over 2 ns with PD_N held low; release at 10 ns. PD_N falls for 0.5 ns
       (pair 1) or 15 ns (pair 2) at the first rising ck4 edge from 20 ns after the first
       READY, once the swing has settled, so ck4 is high when it comes; then for 2 ns (pair
       1) or 300 ns (pair 2), 3 ns after the READY that follows the first pulse. The run
       stops 2 ns after the third READY (1.2 us at most); steps of up to 0.1 ns, trtol 7 as
       in wake.
     - ``grebe.restart`` reads ``restart.raw`` and checks its pulses against the count that
       the deck saves: t_ready_ns, the worst PD_N rise to READY after the run's pulses;
       early_edges, CLK_OUT rising edges while READY is low; swing_dev_pct, the worst swing at
       any of the three READYs against the settled swing (the mean over the 5 ns before the
       first pulse); det_swing_v, ready_swing_v and gate_settle_ns as in wake, the worst of the
       three releases; pd_pulse_ns, the CLK_OUT pulse that the first power-down cuts, against
       pulse_ns, the mean whole pulse over the settled window. Also prints the wake-up after
       each pulse, the settled swing and the shortest and longest pulse seen on PD_N. Each row
       takes the worst of both runs. It fails where DET rose at a swing below 0.12 V or only
       after READY, or where the first power-down came while ck4 was low.
   * - det
     - peak_det and comparator alone (schematics), each on its own supply; DET drives a
       kit inverter.
     - TANK: a 2.5 GHz sine about VDD through 100 ohm, its amplitude A 0 to 15 ns, then
       rising 4.5 mV/ns (0.45 V at 115 ns, 0.5 V at 126 ns, the stress peak at ff_hot),
       held to 140 ns and falling to 0.05 V by 160 ns. PD high 0 to 10 ns and from 205 ns;
       FS high 10 to 30 ns, over before the swing nears the detection level (the macro's
       fast start runs 41 to 54 ns while the core is held); IDET 10 uA with 1 Mohm across,
       off in power-down; CK4 625 MHz through a kit NOR that holds it low in power-down.
       vpk starts at 0.9 V. 225 ns, steps of up to 10 ps.
     - det_amp_v: A at the first rise of DET after release (also over ten mismatch samples
       at tt). det_low_after_drop: 1 if DET rose and stays below VDD/2 over 190 to 200 ns
       (vpk falls only as fast as the bleed, 8 mV/ns). vth_v, vrep_v, vpk_v: means over
       110 to 115 ns (A = 0.43 to 0.45 V); vpk_pd_v at 9.9 ns. det_pd_max_v: the highest
       DET over 0 to 10 ns and 207 to 225 ns. idd_ua: both blocks over 5 to 9.5 ns;
       iact_pk_ua, iact_cmp_ua: each block over 100 to 115 ns. The follower's peak Vgs
       (TANK - vpk), Vgd (TANK less its drain) and Vgb (TANK, bulk at VSS) over the run.
   * - clkpath
     - sine2cmos, div4 and clk_gate (schematics), each on its own supply; 30 fF on CK4
       for the comparator and the sequencer; CLK_OUT drives a kit inverter and 20 fF. For
       the TANK load, a second converter (into a kit inverter) and a peak_det, running,
       share one AC-driven node.
     - TANK: a 2.5 GHz sine about VDD through 20 ohm: none to 15 ns, 0.15 V peak to 45 ns,
       0.40 V from 48 to 81 ns, none from 82 to 95 ns, 0.40 V again from 95 ns. PD (from
       a kit inverter, 50 ps edges) high to 15 ns, and again from the first CK4 high after
       80 ns, as the divider's phase differs by corner, to 95 ns. EN (a kit buffer) rises
       at 60 ns, falls with the second power-down and stays low. .ac at 2.5 GHz, then
       110 ns, steps of up to 8 ps.
     - tank_load_ff: Im(Y)/(2 pi f) of the converter alone, and tank_load_kohm: 1/Re(Y) of
       the converter and detector together, Y the current into TANK per volt. ck_ok_at_150mv: 1
       if over 25 to 44 ns CK crosses 90 % rising and 10 % falling once per TANK cycle (within
       one, at least 40 cycles). ck4_ratio: mean CK4 period over mean TANK period, first to
       last rising edge in 50 to 78 ns; ck4_duty_pct: summed high time over the whole CK4
       cycles there; clk_out_duty_pct, the same for CLK_OUT over its whole cycles in 62 to 78
       ns, EN high. early_edges: CLK_OUT rising while EN is low, both releases (an edge up to
       0.4 ns after EN's fall was launched while EN was high and does not count).
       ck4_low_in_pd: CK4 below 10 % of VDD over 1 to 15 ns and 83 to 95 ns. idd_ua: the three
       blocks over 87 to 95 ns; also the first power-down's current and the converter's and
       divider's currents over 50 to 60 ns.
   * - pd
     - As wake, with the sequencer as kit cells.
     - PD_N held low; the reference source off with its 1 Mohm kept. 400 ns.
     - idd_ua from the macro's supply and iref_ua into the IREF pin, both averaged over
       200 to 400 ns. At ff_hot also at codes -32 and +31 (row trim_pd_current).
   * - active
     - As pd.
     - Release at 5 ns; the run stops 20 ns after READY (250 ns at most); trtol 7 as in
       wake.
     - idd_ma: the macro's supply current averaged over 10 ns from 5 ns after READY, with
       the tank, the detector and the clock path running.
   * - model
     - A command bench (``grebe/model.py``) with the core (extracted), bias, peak_det,
       sine2cmos and a kit inverter; then the Verilog-A model alone on the tank.
     - At six supply and temperature points of the corner (see Core model): the pair's DC
       sweep and the loads' admittance at 2.5 GHz (one deck), and the core driven at TANK
       by a 2.5 GHz sine of 0.4 and 0.5 V from its operating point, 6 ns each, paced as in
       osc over the last 1.8 ns (another). Then the model, kicked by 1 mA for 0.1 ns, 40 ns on
       the tank at steps of up to 2 ps (trapezoidal, as the deck has no header); and the osc
       deck at the corner's point.
     - swing_v and f_ghz of the model (``grebe.osc``'s measurement on its record: the
       swing over the last quarter, the frequency over the last 1.75 ns), amp_err_pct,
       \|swing_v - the osc deck's swing\| over the latter, and the fitted parameters at the
       corner's point. Writes ``grebe_core.mod`` and the points' parameters.
   * - noise
     - A command bench (``grebe/noise.py``): a rhigh and a rppd alone; then bias, core
       (extracted), peak_det and sine2cmos on the tank as in osc, PD_N held high.
     - .noise at 1 MHz on each resistor against 4kT/R; operating point, .ac and .noise from
       a 1 A AC current source across the tank to v(TANK, VDD), 2.3 to 2.7 GHz, 201 points,
       sparse solver; the model fitted at the corner's point alone.
     - rhigh_noise_ratio, rppd_noise_ratio; in_tank_pa_rthz, the input-referred noise at
       the peak of \|Z\|, and each device group's share; pn_1mhz_dbc from the formula under
       Phase noise.
   * - trimac
     - A command bench (``grebe/trim.py ac``): the trim latch and bank (extracted) with kit
       inverters on the pins, PD and LE; and the blocks as in osc on the 5 nH tank for the
       tank's capacitance.
     - The latch held open (LE high, PD low) and TANK driven at its DC level: at each of
       the 64 codes in turn, an operating point and .ac at 2.5 GHz. The blocks on the tank at
       the centre code with the core's loop opened as in loop: the zero-phase frequency of
       the loop gain gives the tank's capacitance. A 300 ns transient of latch and bank at
       codes 0, -32 and +31: power-down at the code, release, a new code on the pins while
       running, power-down and release again.
     - c_bank and g_bank at each code (``codes.csv``), and from them f/f(centre) on the
       tank's capacitance: down_pct (code +31), up_pct (code -32), step_pct, the largest
       adjacent step, and monotonic; load_kohm, 1/g_bank with every bit on; centre_ff,
       lsb_ff; pd_bank_ua, the latch's and bank's supply current in power-down, the worst
       of the three codes; latch_errors, switch gates or PDBT at the wrong level at any of
       the five checks; hold_drop_mv, the off bits' drains below PDBT while held.
   * - trim
     - A command bench (``grebe/trim.py search``): the core model of the model bench's fit,
       and the macro's blocks as in osc with the latch held open.
     - The model fitted at 1.2 V and 27 C of the corner's process, its tank capacitance
       calibrated on one transistor run at the centre code; the search over the 64 codes
       on the model with the bank's capacitances from the AC runs, for 4.9, 5.0 and 5.1
       nH; transistor runs at the chosen codes (1.2 V, 27 C); transistor runs at codes
       -32 and +31 at the corner's own supply and temperature. Each transistor run starts
       from the running operating point with a kick, 18.75 ns, paced over its last 2.75 ns
       and read over its last 2.25 ns.
     - error_pct, the worst \|f - 2.5 GHz\| / 2.5 GHz of the three confirmed codes; the
       codes and their frequencies on the model and on transistors; extreme_swing_min_v
       and extreme_swing_max_v over the two extreme codes (rows trim_swing_min and
       trim_swing_max).
   * - bank_lsb
     - The trim bank alone (extracted, ``signoff/trim_bank.toml``).
     - Gates and PDB from kit inverters, TANK driven through 50 ohm: .ac at 2.5 GHz at the
       centre code (100000 inside) and with the LSB on as well.
     - lsb_ff, the LSB's capacitance step at the centre code (row bank_lsb_step).
   * - seq
     - A command bench (``grebe/seq.py``): the sequencer's RTL, and the netlist of kit
       cells that ``rtl/synth.tcl`` makes of it with the kit's cell models, in Icarus.
     - The self-checking bench and the reset test, each on both (see Sequencer).
     - failures and unknowns, each summed over RTL and netlist; any compile or run error,
       or output that does not end in its count, gives no figure.
   * - flow
     - ``flow/run.sh``: the kit's stock OpenROAD flow on ``rtl/wake_seq.sv`` with
       ``flow/config.mk`` and ``flow/constraint.sdc``, two threads.
     - Synthesis to detailed route; then OpenRCX and OpenSTA at the slow (1.08 V, 125 C)
       and fast (1.32 V, -40 C) Liberty, one corner a session, RC scaled by 1.11 and 0.89,
       derate 0.95 / 1.05.
     - setup_slack_ns and hold_slack_ns, the worst of both corners; violations, the last
       count of the detailed router.
   * - core_pd
     - The core alone (extracted, ``signoff/osc_loop.toml``), its loop closed by the bench.
     - PD high and FS low; VBG and VTG left to the core's own pull-downs. 200 ns.
     - idd_ua: the core's supply current, tank included, averaged over 100 to 200 ns.

What these figures leave out
----------------------------

Only the core and the trim bank are drawn. The bias, detector, comparator, converter, divider,
clock gate and trim latch are schematics with estimated wire loads, so every whole-circuit
figure carries their routing as an estimate; ``signoff/pending`` keeps the drawing of these
blocks open. The extraction holds capacitance only. The phase noise is an estimate from a
stationary ``.noise`` run, and the model reads the frequency drift low, as said above.
