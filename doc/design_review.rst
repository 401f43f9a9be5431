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
     - C2/C1 of about 0.25, M2's ro above 20 Rp, CB above 20 (Cgs2 + Cgd2), RB1 sized with
       bcs resistors, a long tail.
     - loop bench, ``margin`` (row startup_margin) at every corner
   * - R2
     - RB1 charges C1 + C2 from VSS at release with a time constant of 50 to 95 ns, so the
       frequency still moves when READY rises.
     - high
     - A fast-start switch shorts RB1 and RB2 for 10 to 20 ns after release, fed by a VBG
       buffer that sources 0.4 mA meanwhile.
     - wake bench, ``gate_settle_ns``
   * - R3
     - The detector's hold cap keeps vpk through power-down, so the comparator fires at the
       first ck4 edge of the next release.
     - high
     - A PMOS header turns the detector off in power-down and vpk is reset to VSS.
     - wake bench, second release and ``det_swing_v``
   * - R4
     - Power-down asserted while ck4 is high leaves the clock gate's latch enabled, and the
       first ck4 pulse after release reaches CLK_OUT.
     - high
     - The power-down reset of div4 forces ck4 low, so the latch is transparent in
       power-down and takes READY = 0.
     - wake bench, ``early_edges`` over both releases (row clock_held)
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
     - Every bench has a run-time budget, and faults aim at the loop bench.
     - CI prints the CPU time of every run and its wall time
   * - R8
     - TANK peaks at VDD + A, above the lv devices' 1.6 V rating on M2 and on the follower.
     - medium
     - A is kept at or below 0.47 V at ff_hot, and the peak stress is stated.
     - osc bench stress figures; datasheet
   * - R9
     - Runt clocks at a small swing leave the StrongARM latch undecided, and a sticky DET
       sets READY while the swing still grows.
     - high
     - DET is decided afresh every ck4 cycle and the sequencer counts only consecutive cycles
       with DET high.
     - wake bench ``det_swing_v`` and ``ready_swing_v``; grebe.wake fails when DET rises
       below 0.12 V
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
