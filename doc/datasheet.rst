grebe-tank datasheet
====================

grebe-tank is a 2.5 GHz LC clock oscillator on IHP SG13G2 with a 625 MHz CMOS output. You
connect a 5 nH inductor with a Q of 12 between TANK and VDD; the macro's modified Colpitts
core, its MIM divider and a current-limited tail set the frequency and the amplitude. After
you release PD_N the core starts from the release edge alone, an amplitude detector watches
the tank, and the sequencer raises READY after 16 consecutive ck4 cycles in which the
detector saw the swing. CLK_OUT stays low until then.

The oscillator core (osc_loop) is drawn, and every bench simulates its extracted netlist
(capacitance only). The bias, detector, comparator, converter, divider and clock gate are
transistor schematics with estimated wire loads, and the sequencer runs in d_cosim or as kit
cells. The sign-off therefore labels every figure of a whole-circuit bench "schematic" even
where, as for the swing, the frequency and the loop gain, the core in it is extracted; the
column "Core" below says which core a figure comes from. Every figure is from the run of
``signoff run`` inside ``.ci/run`` on commit bb634dc (the run named in the README's table).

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
     - 50 uA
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

PD_N is the macro's only reset. Hold PD_N low while VDD rises and until it has reached
1.08 V. In power-down the IREF pin is opened, every bias node is pulled to a rail, the
detector's hold capacitor is discharged and the divider holds ck4 low, so the clock gate
takes READY = 0 before the next release.

An internal power-down lasts at least 7 to 13.5 ns after PD_N rises (9.4 ns at tt),
however short the low pulse on PD_N was, so that every node reaches its reset state. After
release the fast start holds the core's gates at their bias for 41 to 54 ns, then the tank
grows and the detector and the sequencer follow; these two widths come from the bias
block's own runs in ``doc/design_notes.rst``. A power-down of any length can come at any
time: the restart bench releases the running macro after pulses of 0.5, 2, 15 and 300 ns,
and each release wakes as the first one did (table below).

Power-down cuts CLK_OUT's last high pulse short when it comes while ck4 is high. The wake
bench gives the shortest such pulse as 0.55, 0.71 and 0.40 ns at tt, ss_cold and ff_hot,
against 0.75 ns for a whole pulse.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Core
   * - Tank swing, peak (osc)
     - 0.435 V
     - 0.436 V
     - 0.441 V
     - 0.30 to 0.50 V
     - extracted
   * - Tank frequency (osc)
     - 2.4999 GHz
     - 2.441 GHz
     - 2.560 GHz
     - 2.425 to 2.575 GHz at tt
     - extracted
   * - Frequency drift over 1.08 to 1.32 V and -40 to 105 C (fstab)
     - 0.57 %
     - 0.50 %
     - 0.63 %
     - 1 %
     - extracted
   * - Start-up loop gain at its zero-phase frequency (loop)
     - 2.91 at 2.505 GHz
     - 3.34 at 2.441 GHz
     - 2.49 at 2.566 GHz
     - at least 2
     - extracted
   * - Lowest Vds of the tail units while running (osc)
     - 0.165 V
     - 0.182 V
     - 0.136 V
     - 0.145 V over the tt mismatch samples
     - extracted
   * - Wake-up, PD_N release to READY (wake)
     - 102.3 ns
     - 119.2 ns
     - 91.3 ns
     - 150 ns
     - extracted
   * - Output period at READY against its final value (wake)
     - 0.012 %
     - 0.017 %
     - 0.011 %
     - 1 %
     - extracted
   * - Tank over CLK_OUT frequency (wake)
     - 4.0000
     - 4.0000
     - 4.0000
     - 3.98 to 4.02
     - extracted
   * - CLK_OUT edges while READY is low (wake)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Worst wake-up after 0.5, 2, 15 and 300 ns of power-down (restart)
     - 101.7 ns
     - 118.0 ns
     - 89.8 ns
     - 150 ns
     - extracted
   * - CLK_OUT edges while READY is low, four restarts (restart)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Swing at each READY against the settled 0.44 V (restart)
     - 0.34 %
     - 0.19 %
     - 0.64 %
     - 5 %
     - extracted
   * - Supply current in power-down, IREF source off (pd)
     - 
     - 
     - 1.16 uA
     - 2 uA at ff_hot
     - extracted
   * - IREF pin current in power-down (pd)
     - 
     - 
     - 0.030 uA
     - 0.05 uA
     - extracted
   * - Active supply current, READY high (active)
     - 1.91 mA
     - 
     - 
     - 4 mA at tt
     - extracted
   * - Tank amplitude at the detector's first decision (det)
     - 0.176 V
     - 0.192 V
     - 0.169 V
     - 0.15 to 0.22 V
     - none
   * - Converter and detector load on TANK, 1/Re(Y) (clkpath)
     - 20.1 kohm
     - 22.3 kohm
     - 17.6 kohm
     - at least 10 kohm
     - none
   * - Converter capacitance on TANK (clkpath)
     - 12.5 fF
     - 12.9 fF
     - 12.2 fF
     - 20 fF
     - none
   * - ck4 duty cycle (clkpath)
     - 49.1 %
     - 48.7 %
     - 49.7 %
     - 45 to 55 %
     - none
   * - VBG buffer phase margin, running / fast start (vbgbuf)
     - 79 / 83 deg
     - 78 / 94 deg
     - 84 / 80 deg
     - 45 deg
     - extracted
   * - Supply current of the core alone in power-down (core_pd)
     - 0.002 uA
     - 0.0001 uA
     - 0.148 uA
     - 0.3 uA
     - extracted

Over ten fixed-seed mismatch samples at tt the swing lies between 0.428 and 0.443 V, the tail
units' lowest Vds while running between 0.161 and 0.183 V, and the tank amplitude at the
detector's first decision between 0.169 and 0.184 V; over six samples the wake-up lies between
100.4 and 104.8 ns. The swing spreads 1.2 % over the three corners, against the stretch target
of 20 %.

Supply and temperature
----------------------

.. figure:: freq_swing_pvt.png

   Tank frequency and swing at the four crossings of supply and temperature for each process
   corner, from the fstab bench of the same run (extracted core).

At tt the tank moves by 76 MHz/V with the supply at -40 C and by 68 MHz/V at 105 C (from
1.08 to 1.32 V), and by -20 ppm/C at 1.08 V and -25 ppm/C at 1.32 V with temperature (from
-40 to 105 C), from the fstab bench's five points. The swing stays between 0.42 and 0.45 V
over the same points at every process corner.

Each block's shortest bench also ran once at the crossings that the ranges allow (ff at
1.08 V and 105 C, ss with bcs passives, ff with wcs passives), outside the sign-off; every
row that those benches feed was met there, and ``doc/design_notes.rst`` lists the figures.

.. figure:: wake_tt.png

   The wake bench at tt: release at 10 ns, the fast start, READY, power-down taken while
   ck4 is high, and a second release.

Layout
------

.. figure:: osc_loop_layout.png

   The drawn core: C1 (left) and CB (right) above one device row with C2, the fast-start
   switches, the common-centroid pair between the two MIMs, the tail units and the footer.

The core measures 115.7 by 78.2 um (9046 um2). Its extracted wiring adds 334 fF of capacitance
in all; TANK carries 43 fF, FB 62 fF, M1's gate 21 fF, g2 63 fF and the tail 85 fF. Substrate
ties lie within 11.2 um of every N+ area, and lines beside wide lines keep the wide-line
spacing, both by construction of the layout script. The extraction holds capacitance only,
so the gate resistance of the pair's 10 um fingers is not simulated.

Device stress
-------------

TANK peaks at VDD plus the swing, so M2's drain and the detector follower's gate see more than
the supply. Over the settled window of the osc bench, M2's peak drain-source voltage is 1.17,
1.02 and 1.33 V, its peak drain-gate voltage 1.04, 0.80 and 1.31 V, and its peak drain-bulk
voltage 1.64, 1.52 and 1.77 V at tt, ss_cold and ff_hot. The det bench, which drives TANK to
0.5 V of swing, gives the follower's peak gate-bulk voltage as 1.70, 1.58 and 1.82 V. The
kit's process specification ("SG13G2 Process Specification", section 2.1) gives the lv NMOS
parameters at VGS up to 1.65 V and a drain breakdown BVDSS of at least 2.0 V for a 10 x 0.13
um device; it states no operating limit for the drain voltage of the lv devices, so no rating
is claimed here. The swing is held under 0.47 V at ff_hot to bound these figures.

Not yet characterised
---------------------

The Verilog-A model and the phase-noise estimate, the sequencer's own bench and flow, and a
drawn layout of the blocks other than the core are not built yet. ``signoff/pending`` lists
them.
