grebe-tank datasheet
====================

grebe-tank is a 2.5 GHz LC clock oscillator on IHP SG13G2 with a 625 MHz CMOS output. You
connect a 5 nH inductor with a Q of 12 between TANK and VDD; the macro's modified Colpitts
core, its MIM divider and a current-limited tail set the frequency and the amplitude. After
you release PD_N the core starts from the release edge alone, an amplitude detector watches
the tank, and the sequencer raises READY after 16 consecutive ck4 cycles in which the
detector saw the swing. CLK_OUT stays low until then.

Every figure below comes from a schematic simulation of the blocks as transistors, with
estimated wire loads and no extracted layout. The figures are those of the run of
``signoff run signoff/grebe_tank.toml`` inside ``.ci/run`` on commit a1a415f (the run named
in the README's table); the plots come from the run on commit 8288cdc, which gave the same
figures.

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

Power-up and power-down
-----------------------

PD_N is the macro's only reset. Hold PD_N low while VDD rises and until it has reached
1.08 V. In power-down the IREF pin is opened, every bias node is pulled to a rail, the
detector's hold capacitor is discharged and the divider holds ck4 low, so the clock gate
takes READY = 0 before the next release. You can assert power-down at any time, and a new
release wakes the macro as the first one did.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Tank swing, peak (osc bench)
     - 0.415 V
     - 0.389 V
     - 0.395 V
     - 0.30 to 0.50 V
   * - Tank frequency (osc bench)
     - 2.502 GHz
     - 2.455 GHz
     - 2.561 GHz
     - 2.425 to 2.575 GHz at tt
   * - Frequency drift over 1.08 to 1.32 V and -40 to 105 C (fstab bench)
     - 0.53 %
     - 0.45 %
     - 0.73 %
     - 1 %
   * - Wake-up, PD_N release to READY (wake bench)
     - 51.5 ns
     - 53.9 ns
     - 50.1 ns
     - 150 ns
   * - Output period at READY against its final value
     - 0.034 %
     - 0.004 %
     - 0.016 %
     - 1 %
   * - Tank over CLK_OUT frequency
     - 4.0001
     - 4.0000
     - 4.0000
     - 3.98 to 4.02
   * - CLK_OUT edges while READY is low
     - 0
     - 0
     - 0
     - 0
   * - Start-up loop gain (loop bench)
     - 2.83
     - 3.40
     - 2.23
     - at least 2
   * - Supply current in power-down, IREF source off (pd bench)
     -
     -
     - 1.09 uA
     - 2 uA at ff_hot
   * - IREF pin current in power-down
     -
     -
     - 0.030 uA
     - 0.05 uA
   * - Active supply current, READY high (active bench)
     - 1.97 mA
     -
     -
     - 4 mA at tt
   * - Tank amplitude at the detector's first decision (det bench)
     - 0.176 V
     - 0.192 V
     - 0.190 V
     - 0.15 to 0.22 V
   * - ck4 duty cycle (clkpath bench)
     - 49.1 %
     - 48.8 %
     - 49.7 %
     - 45 to 55 %
   * - Converter load on TANK
     - 15.3 fF
     - 15.2 fF
     - 16.8 fF
     - 20 fF
   * - VBG buffer phase margin, running / fast start (vbgbuf bench)
     - 76 / 85 deg
     - 75 / 106 deg
     - 81 / 80 deg
     - 45 deg

Over ten fixed-seed mismatch samples at tt the swing lies between 0.401 and 0.426 V, and
over six samples the wake-up lies between 50.4 and 54.4 ns. The swing spreads 6.4 % over the
three corners, against the stretch target of 20 %.

.. figure:: freq_swing_pvt.png

   Tank frequency and swing at the four crossings of supply and temperature for each process
   corner, from the fstab bench of the same run.

.. figure:: wake_tt.png

   The wake bench at tt: release at 10 ns, READY, power-down taken while ck4 is high, and a
   second release.

Device stress
-------------

TANK peaks at VDD plus the swing, so M2's drain and the detector follower's gate see more
than the supply. The osc bench gives M2's peak drain-source voltage as 1.06, 1.06 and 1.22 V,
its peak drain-gate voltage as 0.93, 0.82 and 1.20 V, and its peak drain-bulk voltage as
1.62, 1.48 and 1.73 V at tt, ss_cold and ff_hot. The drain-bulk figure at tt and ff_hot lies
above the 1.6 V rating of the sg13_lv devices; it is a junction voltage, set by the topology,
and the swing is held under 0.47 V to bound it. The det bench, which drives TANK to 0.5 V of
swing, gives the follower's peak gate-bulk voltage as 1.70, 1.58 and 1.82 V.

Not yet characterised
---------------------

The drawn and extracted core, the Verilog-A model and the phase-noise estimate, the
sequencer's own bench and flow, and the crossings of the ranges (ff at 1.08 V and 105 C,
passives against transistors) are not built or run yet. ``signoff/pending`` lists them.
