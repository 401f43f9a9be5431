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

Benches
-------

Every bench below runs at tt, ss_cold and ff_hot, at the corner's supply and temperature.
Where the core is in, the external tank (5 nH in parallel with 940 ohm, TANK to VDD) is on
TANK, and where the bias block is in, 50 uA flows into IREF from a source with 1 Mohm across
it; det and clkpath drive TANK from a sine source instead. Control inputs come
through kit inverters or buffers with real edges. The core (osc_loop) is the netlist
extracted from its layout wherever it is in a bench; every other block is a transistor
schematic with estimated wire loads, and the sequencer runs either as the kit-cell netlist
that Yosys makes of ``rtl/wake_seq.sv`` or as that RTL in Icarus through d_cosim. Levels
and edges are taken at VDD/2 unless the row says otherwise; a swing is half the
peak-to-peak of TANK about VDD over one period between rising crossings of TANK - VDD.

.. list-table::
   :header-rows: 1
   :widths: 8 22 35 35

   * - Bench
     - Circuit
     - Conditions and stimulus
     - Measures
   * - osc
     - Bias, core (extracted), peak_det and sine2cmos on TANK, the converter's output into
       a kit inverter, 20 fF of TANK route.
     - PD_N rises at 2 ns (its inverter driven with 100 ps edges); no kick and no
       initial condition, so the oscillation starts from the release edge alone. 140 ns,
       steps of up to 10 ps.
     - ``grebe.osc`` reads ``osc.raw``: swing_v, the mean swing, and f_ghz, from the mean
       period of the rising crossings of TANK - VDD, both over the last quarter (105 to
       140 ns). Over the same window: M2's peak Vds (TANK - tail), Vgd (TANK - g2) and Vdb
       (TANK), and tail_vds_min_v, the tail units' lowest Vds (tail - foot). The tail row
       also runs over ten mismatch samples at tt.
   * - fstab
     - As osc.
     - PD_N held high; each run starts from the operating point, so the gate bias is
       settled, and 1 mA for 0.2 ns into TANK at 0.5 ns (about 0.25 V of swing) starts
       the oscillation. Six runs of 30 ns at the corner's process and passives: the
       corner's own supply and temperature, then 1.2 V 27 C (the reference), 1.08 V at
       -40 and 105 C, and 1.32 V at -40 and 105 C, which the deck sets itself.
     - ``grebe.fstab`` takes each frequency from the rising crossings of TANK - VDD over
       the last quarter of its run (22.5 to 30 ns) and prints dev_pct, the worst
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
       frequency.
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
     - VDD rises from 0 over 2 ns with PD_N held low; release at 10 ns. Power-down is
       asked for 5 ns after READY and taken at the next rising ck4 edge, so ck4 is high
       when it comes; release again 15 ns later. The run stops 12 ns after the second
       READY (450 ns at most); steps of up to 50 ps.
     - ``grebe.wake`` reads ``wake.raw``: t_ready_ns, the worst PD_N rise to READY rise;
       period_err_pct, the first whole CLK_OUT period after READY against the mean over
       the last 10 ns; ratio, CLK_OUT over tank period over the last 10 ns; early_edges,
       CLK_OUT rising edges while READY is low over the whole run; the tank swing at the
       first DET rise and at READY (the last whole period before each); gate_settle_ns,
       from release until g2, averaged over a tank period, stays within 5 mV of its value
       at READY; and the
       shortest CLK_OUT pulse that power-down cuts, against a whole one. It fails where
       DET rose at a swing below 0.12 V or power-down came while ck4 was low.
   * - restart
     - As wake.
     - VDD rises over 2 ns with PD_N held low; release at 10 ns. PD_N falls for 0.5 ns
       20 ns after the first READY, once the swing has settled, then for 2, 15 and 300 ns,
       each 3 ns after the READY that follows the pulse before. The run stops 2 ns after
       the fifth READY (1.2 us at most); steps of up to 0.1 ns.
     - ``grebe.restart`` reads ``restart.raw``: t_ready_ns, the worst PD_N rise to READY
       after the four pulses; early_edges, CLK_OUT rising edges while READY is low;
       swing_dev_pct, the worst swing at any of the five READYs against the settled swing
       (the mean over the 5 ns before the first pulse). Also prints the settled swing and
       the shortest and longest pulse seen on PD_N.
   * - det
     - peak_det and comparator alone (schematics), each on its own supply; DET drives a
       kit inverter.
     - TANK: a 2.5 GHz sine about VDD through 100 ohm, its amplitude A 0 to 15 ns, then
       rising 4.5 mV/ns (0.45 V at 115 ns, 0.5 V at 126 ns, the stress peak at ff_hot),
       held to 140 ns and falling to 0.05 V by 160 ns. PD high 0 to 10 ns and from 205 ns;
       FS high 10 to 30 ns, over before the swing nears the detection level (the macro's
       fast start runs 41 to 54 ns while the core is held); IDET 10 uA with 1 Mohm across,
       off in power-down; CK4 625 MHz through a kit NOR that holds it low in power-down.
       vpk starts at 0.9 V. 225 ns.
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
       110 ns.
     - tank_load_ff: Im(Y)/(2 pi f) of the converter alone, and tank_load_kohm: 1/Re(Y) of
       the converter and detector together, Y the current into TANK per volt.
       ck_ok_at_150mv: 1 if over 25 to 44 ns CK crosses 90 % rising and 10 % falling once
       per TANK cycle (within one, at least 40 cycles). ck4_ratio: mean CK4 period over
       mean TANK period, first to last rising edge in 50 to 78 ns; ck4_duty_pct: summed
       high time over the whole CK4 cycles there.
       early_edges: CLK_OUT rising while EN is low, both releases (an edge up to 0.4 ns
       after EN's fall was launched while EN was high and does not count). ck4_low_in_pd: CK4 below 10 % of VDD over 1 to
       15 ns and 83 to 95 ns. idd_ua: the three blocks over 87 to 95 ns; also the first
       power-down's current and the converter's and divider's currents over 50 to 60 ns.
   * - pd
     - As wake, with the sequencer as kit cells.
     - PD_N held low; the reference source off with its 1 Mohm kept. 400 ns.
     - idd_ua from the macro's supply and iref_ua into the IREF pin, both averaged over
       200 to 400 ns.
   * - active
     - As pd.
     - Release at 5 ns; the run stops 20 ns after READY (250 ns at most).
     - idd_ma: the macro's supply current averaged over 10 ns from 5 ns after READY, with
       the tank, the detector and the clock path running.
   * - core_pd
     - The core alone (extracted, ``signoff/osc_loop.toml``), its loop closed by the bench.
     - PD high and FS low; VBG and VTG left to the core's own pull-downs. 200 ns.
     - idd_ua: the core's supply current, tank included, averaged over 100 to 200 ns.

Not yet characterised
---------------------

The Verilog-A model and the phase-noise estimate, the sequencer's own bench and flow, and a
drawn layout of the blocks other than the core are not built yet. ``signoff/pending`` lists
them.
