Design review
=============

The plan was read before any circuit was designed, and each fault was worked through a
concrete case. The table keeps the finding, its severity, the fix now in the design and the
run or test that covers it. High means that a row of the specification would be missed or
passed falsely; medium means that a row would be missed at one corner or that the sign-off
would run badly.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C2/C1 = 0.5 the pair needs gm/ID of about 18/V at ff_hot on less than 940 ohm, so
       the start-up margin of two is lost there.
     - high
     - The divider works at C2/C1 of about 0.15 with M1's gate, which feeds back more than
       the planned 0.25. M2's ro is about 3.5 kohm: ro above 20 Rp is out of reach with lv
       devices, whose halo holds ro near 4 kohm even at L 0.3 um, so R_eff is about 700 ohm
       (940 ohm, ro2 and the converter's 17.6 kohm or more, in parallel).
       CB is about 14 (Cgs2 + Cgd2), RB1 is sized with bcs resistors, the tail is long.
     - loop bench, ``margin`` (row startup_margin) at every corner
   * - R2
     - RB1 charges C1 + C2 from VSS at release with a time constant of 50 to 95 ns, so the
       frequency still moves when READY rises.
     - high
     - A fast-start switch shorts RB1 and RB2 for 10 to 20 ns after release, fed by a VBG
       buffer that sources 0.4 mA meanwhile.
     - wake bench, ``gate_settle_ns``; restart bench, the same figure over its five releases
   * - R3
     - The detector's hold cap keeps vpk through power-down, so the comparator fires at the
       first ck4 edge of the next release.
     - high
     - A PMOS header turns the detector off in power-down and vpk is reset to VSS.
     - restart bench, ``det_swing_v`` over the releases after four power-downs while running;
       grebe.restart fails where DET rises below 0.12 V or only after READY
   * - R4
     - Power-down asserted while ck4 is high leaves the clock gate's latch enabled, and the
       first ck4 pulse after release reaches CLK_OUT.
     - high
     - The power-down reset of div4 forces ck4 low, so the latch is transparent in
       power-down and takes READY = 0.
     - restart bench, first power-down taken at a rising ck4 edge, ``early_edges`` over the
       four restarts (row restart_clock_held); wake bench, ``early_edges`` over its release
       (row clock_held)
   * - R5
     - The 1 Mohm across the off reference source draws 1.3 uA through a pin pulled to VSS.
     - high
     - A series switch opens IREF in power-down.
     - pd bench, ``iref_ua`` (own row iref_pd)
   * - R6
     - Junction, gate and load capacitance move with supply and temperature by more than the
       frequency budget allows.
     - medium
     - Movement is budgeted at each node, and C1's bottom plate faces M1's gate.
     - loop bench ``f0_ghz``; fstab bench ``dev_pct`` (row f_stab)
   * - R7
     - Whole-circuit runs at every corner with mismatch and faults take 120 to 330
       CPU-minutes.
     - medium
     - Every bench has a run-time budget, fstab starts from its operating point, the active
       bench stops 20 ns after READY, the wake bench releases once and stops 12 ns after
       READY (power-down while running is the restart bench's), det and clkpath step at up
       to 10 and 8 ps as their step studies allow, and the circuit fault aims at the loop
       bench.
     - CI prints the wall time of every ngspice run, which is its CPU time where the run had
       a core, and the wall time of the whole run
   * - R8
     - TANK peaks at VDD + A, above the lv devices' nominal 1.2 V, on M2, the off trim switches
       and the follower.
     - medium
     - A is kept at or below 0.47 V at ff_hot, and the peak stress is stated.
     - osc bench stress figures; datasheet
   * - R9
     - Runt clocks at a small swing leave the StrongARM latch undecided, and a sticky DET
       sets READY while the swing still grows.
     - high
     - DET is decided afresh every ck4 cycle and the sequencer counts only consecutive cycles
       with DET high.
     - wake bench ``det_swing_v`` and ``ready_swing_v``, and the restart bench's over its five
       releases; grebe.wake and grebe.restart fail when DET rises below 0.12 V
   * - R10
     - A READY that never rises lets a stale ngspice measure pass the wake row.
     - high
     - The wake figures are measured in ``grebe/`` from the raw file, which fails when an
       edge is missing.
     - tests/test_measure.py, ``test_ready_that_never_rises_fails``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The VBG buffer drives C1 + C2 directly while the fast start runs and through RB1 and
       RB2 afterwards, so a buffer compensated for one load can ring with the other.
     - high
     - The buffer is a feedback amplifier whose loop is measured with each load.
     - vbgbuf bench, own rows vbg_buffer_pm and vbg_buffer_pm_fs
   * - S2
     - PD_N tied high or rising with the supply leaves the sequencer without a reset, so
       READY can start high.
     - high
     - PD_N is the macro's only reset and must be held low until VDD has reached 1.08 V; the
       README's port table says so.
     - A supply ramp of the sequencer's kit-cell netlist at tt with PD_N high came up with
       READY low, which says nothing of silicon, where the flops' power-up state is
       undefined; the bench with PD_N tied high is pending (power_up)

Review of the first circuit, and of the corners, layout and model plans
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The converter's self-bias resistors, seen through its first stage's gain, load TANK
       with 2.6 to 5.7 kohm at 2.5 GHz, up to a third of the tank's loss.
     - medium
     - A narrow first stage on 150 kohm gate resistors with its own fast start; converter and
       detector load TANK with 17.6 kohm or more, and the core is re-centred on the drawn
       layout.
     - clkpath bench ``tank_load_kohm`` (own row tank_load_r) at every corner and at the
       crossings
   * - V2
     - A short power-down leaves the fast-start timer short, so g2 ends low and the swing at
       READY is 9 % under its value; a sub-ns glitch can leave FS unfired.
     - high
     - Internal power-down lasts at least 7 to 13.5 ns (a stretcher of kit devices), during
       which the gate switches empty g2 and FB into VBG; FS lasts at least 1.2 times the
       ss_cold need at every corner.
     - restart bench, own rows restart_wake, restart_clock_held and restart_swing at every
       corner
   * - V3
     - Power-down taken while ck4 is high cuts CLK_OUT's last high pulse short.
     - low
     - The datasheet states the shortest pulse at power-down; a stop on the next falling
       edge is left for a later mode.
     - restart bench ``pd_pulse_ns`` against ``pulse_ns``, at its first power-down, taken at a
       rising ck4 edge; tests/test_restart.py
   * - V4
     - This table no longer said what the design does (R1, R7).
     - low
     - R1 and R7 say what the design does, and this table holds V1 to V11.
     - this document
   * - V5
     - ``make plots`` needs matplotlib, which nothing named.
     - low
     - The README names it.
     - README
   * - V6
     - The 1.6 V stress rating quoted for the lv devices had no source.
     - low
     - The datasheet cites the kit's process specification, section 2.1, for BVDSS and the
       1.65 V gate condition, and the kit's lv MOS model files for the 1.5 V maximum
       drain-source voltage.
     - datasheet, device stress
   * - V7
     - The paper's model neglects ro2 and prints a cos(theta)/2 that steps the current at the
       conduction edges; fitting the loads to the compared run would pass by construction.
     - high
     - The model's tank conductance is 1/Rp + g_ds2 + G_loads + G_RB1 in eq. 10's form;
       I_B and v_max come from a DC sweep of the extracted pair, G_loads from the loads' AC
       admittance, g_ds2 in large signal from a driven run of the extracted core, none from
       the free-running run that it is compared with.
     - model bench: model_amp 2.9, 2.2 and 3.1 % at tt, ss_cold and ff_hot (run of commit
       86112d3); leaving g_ds2 out reads the swing 28 % high; tests/test_model.py
   * - V8
     - The loop bench read gm and gds by device name, which the extracted netlist renumbers,
       and its sweep started above the faulted f0.
     - high
     - The loop bench probes labelled nets only and sweeps 1 to 4 GHz.
     - loop bench on the extracted core; under the C2 fault it prints margins of 1.40 to
       1.83, f0 1.40 to 1.53 GHz (run of commit bb634dc)
   * - V9
     - With the leaf's wire loads gone, the TANK route to the converter, follower and pin
       had no capacitance.
     - medium
     - A 20 fF estimate of the TANK route sits at the top level and in every bench that
       joins the blocks itself.
     - cells/grebe_tank.spice and the osc, fstab, loop and vbgbuf benches
   * - V10
     - Ties of one side left out would not break LU.b, so such a layout fault is no catch.
     - medium
     - The planted layout fault places the pair by the narrow Metal1 rule beside the wide
       tie strip.
     - [[fault]] in signoff/osc_loop.toml, caught by M1.e
   * - V11
     - With fixed capacitances the model's frequency would not move with supply or
       temperature.
     - medium
     - The model's tank capacitance and every other parameter are quadratics in supply and
       temperature, fitted at six points of each corner; the datasheet takes pushing and the
       temperature coefficient from the fstab bench, and the model's sweeps for the swing.
     - make sweeps: about 57 MHz/V and -15 ppm/C at tt from the model, against 68 to
       76 MHz/V and -20 to -25 ppm/C on the extracted core (fstab)

Review of the signed-off macro, and of the trim bank, the differential variant and the drawing
----------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Gear at steps of up to 10 ps read every tank frequency 0.65 to 0.77 % slow (2.4999 GHz
       at tt against 2.5173 GHz converged), the six fstab points each by a different amount,
       and f_typ was centred on the error.
     - high
     - Every absolute frequency is read in a window at the end of its run, where two isolated
       quadrature sines hold gear to steps of 1.1 to 2.1 ps; the reading lies 0.02 % under
       converged at every corner. C2 is re-centred on that reading.
     - the step study in ``doc/design_notes.rst`` (Frequency readings); ``grebe.osc`` and
       ``grebe.fstab`` print no figure where the window holds a step over 2.2 ps or too few
       periods (tests/test_measure.py); rows f_typ and f_stab: 2.5002 GHz at tt and at most
       0.53 % (ff_hot) in the sign-off run of a928a99 (extracted core and bank)
   * - T2
     - A five-bit bank reaching -3.5 % in 15 unit steps steps 0.27 to 0.30 %, over the step
       budget, and misses 0.15 % after the search.
     - high
     - Six binary bits of one drawn unit, about 0.13 to 0.16 % a step; the centre code's
       capacitance and the switches' parasitics re-derived on the extracted bank.
     - trimac bench, rows trim_down, trim_up, trim_step, trim_monotonic and trim_load_r at
       every corner; trim bench, row trim_error; signoff/trim_bank.toml, row bank_lsb_step;
       the planted fault of a bit with the wrong unit count. In the sign-off run of a928a99:
       steps of at most 0.162 % (ss_cold), -4.04 to -3.79 % and +4.46 to +4.79 % at the
       extreme codes, every step the same way (extracted bank); 0.065 % after the search (tt,
       the model, confirmed on the extracted core and bank); the fault's steps 0.35 to
       0.37 %
   * - T3
     - Off switches leak about 6 nA per um at ff_hot with their drains at VDD, and a pull-up to
       VDD draws through every bit that is on, so the power-down current could pass 2 uA at a
       code other than the one that the locked row runs.
     - high
     - In power-down every switch gate and every pull-up (PDBT, the bank's local PDB) is low,
       so no node of the bank has a voltage across it; pull-ups are on only while their bit is
       off.
     - trimac bench, row trim_pd_bank (bank and latch at TRIM 0, -32 and +31, ff_hot); pd
       bench at both extreme codes, row trim_pd_current; loop bench at both extreme codes, row
       trim_startup_margin. In the sign-off run of a928a99 at ff_hot: 0.035 uA for the bank and
       latch, 1.19 uA for the macro at either extreme code; loop margin at least 2.56
   * - T4
     - A transistor search over 64 codes, its fault rerun at every corner, and the variant's and
       step 6's benches add 90 to 120 bench minutes to about 110, against 150.
     - medium
     - Range, steps and monotonicity from AC runs of the extracted bank (seconds), the search on
       the core model calibrated on one transistor run, transistor runs only at the chosen and
       extreme codes; the fault aimed at the AC bench; wake runs one release and det and clkpath
       run at settled coarser steps.
     - CI prints every bench run's time, the sum and the CPU time of all; ``doc/design_notes.rst``
       (Sequencer and benches, Frequency trim, CI time) holds the savings' studies. ``.ci/run``
       on a928a99 and a468c58 (the same values): 1837 and 1753 s of wall time against 1800,
       181.1 and 172.4 CPU-minutes with eight runs at once on 8 cores against 150
       (``signoff/pending``, items ci_wall_seconds and ci_cpu_minutes)
   * - T5
     - A probe at one gate of the differential core returns M/(2 - M), not the differential
       loop gain M, so a core with M = 1.33 passes a margin of two.
     - high
     - The variant's margin is measured in differential mode.
     - the differential variant's margin bench (step 5, not built yet)
   * - T6
     - With both drains swinging, the differential core's conducting device has about 0.04 V
       of Vds at the trough at ss_cold if VBG is kept.
     - medium
     - The variant's gate bias is derived afresh.
     - the differential variant's design (step 5, not built yet)
   * - T7
     - Drawing bias as one leaf removes bias_ref, which the VBG buffer's stability bench opens.
     - medium
     - Leaves follow the benches that open them: bias_ref with VFB as a port, the stretcher and
       timer as a second leaf, bias the level above.
     - the drawing of the other blocks (step 6, not built yet; item extracted_loads)
   * - T8
     - The datasheet said the kit gives lv devices no drain-voltage limit; its model files give
       1.5 V drain-source, which the off trim switches pass at ff_hot (1.56 V).
     - low
     - Stated, with the excess.
     - datasheet, Device stress

Also raised and folded in: a code changed while running would move the frequency with READY
high, so the code passes a latch that is transparent in power-down and holds while running
(trimac's latch check; wake at ss_cold at code +31, row trim_wake); loop margin, swing and
f_stab at the extreme codes have rows of their own.
