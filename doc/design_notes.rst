Design notes
============

Each entry is a failure met while designing, with its cause and its fix, newest last. Figures
are from schematic simulations at the corner named.

Oscillator core and bias
------------------------

VBG stuck at 0 V at the first operating point
   The two-stage VBG buffer had its feedback on the wrong input. The PMOS output stage
   inverts, so the loop was positive. VBG now goes to the diode side of the input stage and
   the replica voltage vbgr to the output side.

IREF switch dropped 0.28 V
   A 4u/1u PMOS switch in series with a reference pin near 1 V was too small for 50 uA. The
   reference became a wide-swing cascode with the pin at VTG (0.3 to 0.45 V), where an NMOS
   switch on PDB has ample drive.

VBG 1.01 V at ss_cold on a 1.08 V supply
   Two stacked diodes left no room for the buffer's output device. vbgr is now the Vgs of a
   pair replica plus 0.22 V across an rhigh, and the reference diode is cascoded by a pair
   replica with its gate on vbgr, so the reference's Vds equals the core's tail node. VBG is
   0.78 V at ss_cold and 0.68 V at tt.

No oscillation at tt in the first release
   The Miller-compensated buffer slewed at 25 mV/ns, so the gates were still near VSS when the
   fast start ended and then crawled up through RB1 for over 200 ns. A Miller amplifier cannot
   be both stable with 9 pF on its output while the fast start runs and fast with 0.1 pF after
   it. The buffer is now a current-mirror OTA with one high-impedance node at VBG, where CB and
   a 1 pF MIM make the dominant pole in both states, and its tail is boosted by six units
   while FS is high.

Gates lagged VBG during the fast start
   PMOS-only switches lost their Vgs near VBG. The fast-start switches are transmission gates.

No oscillation at ff_hot
   The fast start is only 9.5 ns there. The narrow input pair pulled its sources into the
   triode region of the boost devices, so VBG did not reach its value in time, and RB2 of
   4 kohm then loaded the weak standing buffer until the tail left saturation. The input pair
   is 32u/0.5u and RB2 20 kohm.

Loop margin 1.92 at ff_hot
   A pair of 225 um on 15 tail units lacked gm there, and 0.75 mA gave only 0.36 V of swing on
   the real R_eff of about 820 ohm. The pair is 300u/0.13u on 17 tail units (I_B = 0.85 mA),
   with CB 3.6 pF, for a margin of 2.17 at ff_hot.

Tank frequency 2.386 GHz at tt
   The larger pair added gate capacitance to C2. C2 was cut from 20 um to 17.6 um square.

The core leaked 2 uA in power-down at ff_hot
   The 600 um of pair leaked into the floating tail node, and the tail units took it to VSS.
   Longer L does not help, because the lv NMOS leaks more at long L (5.6 nA/um at L 0.13 um
   against 35 at 0.5 um, at ff_hot), and the kit has no high-Vt lv device. A footer under the
   tail units opens in power-down, so the tail units' sources rise and their Vgs goes
   negative. The core now leaks 0.1 uA.

The footer moved the tail current by 7 %
   The tail units run in moderate inversion, so a few millivolts of footer drop cost I_B. Every
   mirror of VTG, the reference diode included, now has a footer at the same current density.

The bias leaked 0.44 uA
   Most of it was the detector mirror's NMOS, whose drain is pulled to VDD in power-down. It
   got a footer too, and the PMOS devices that are off in power-down have L 0.2 um.

The reference starved at ss_cold behind a short IREF switch
   A short lv NMOS has a higher threshold, and the switch's source sits above VTG at -40 C, so
   the pin rose to 5 V in the bench. The switch is three 10u/0.25u devices in series: the pin
   sits at 0.56 V at ss_cold and leaks 0.03 uA at ff_hot.

The fast-start pulse spread 2.9:1 over corners
   The rhigh and MIM one-shot gave 16 ns at tt, 27 ns at ss_cold and 9.5 ns at ff_hot. A timer
   discharges a precharged MIM with a current mirrored from VTG, so the width follows C/I:
   15 ns at tt, 19 ns at ss_cold and 13 ns at ff_hot.

Loop margin 1.79 at ff_hot with the new converter
   The new sine2cmos loads TANK with 2.6 kohm at ff_hot, 24 % of the tank's loss. A longer pair
   L bought little, because the halo keeps the lv NMOS's ro near 3.5 kohm even at 0.3 um, so
   the plan's ro2 above 20 Rp is out of reach in this kit. The pair is 400u/0.18u on 20 tail
   units (I_B = 1.0 mA), C1 is 4.1 pF with C2 trimmed for the frequency (C2/C1 of about 0.15
   at 2.5 GHz, measured), and CB is 5 pF. The margin is 2.23 at ff_hot.

A larger CB stopped the start at ss_cold
   With CB of 7.3 pF the gates were still 0.2 V short of VBG when the fast start ended, crept up
   on RB1 and RB2 for 150 ns, and held the tail in triode. CB is 5 pF, and the fast-start
   switches are 40u/80u.

The pair replicas in the bias no longer matched the pair
   With the pair at L 0.18 um and the replicas at 0.13 um, the tail sat 50 mV above the
   reference node and VBG rose 40 mV. The replicas are 40u/0.18u at the pair's density.

A short power-down cut the fast start short
   A 2 ns power-down at ss_cold left ct short of its precharge, FS ended early, g2 stayed
   0.12 V low and the swing at READY was 0.377 V against 0.412 V. The internal power-down
   lasted only as long as PD_N. PD is now NAND(PD_N, sth), where sth comes from an rppd and
   MIM stretch squared by a Schmitt trigger: 13.5, 9.4 and 7.0 ns at ss_cold, tt and ff_hot,
   however short the pulse. During the stretch FS joins g2 and FB to VBG, whose pull-down
   empties them, and every restart now starts like the first.

The fast start ended short of VBG
   At ss_cold the gates were 70 mV low when FS ended, and the swing crept from 0.40 to
   0.43 V over 300 ns. FS was 15, 19 and 13 ns at tt, ss_cold and ff_hot against a need of
   31, 32 and 22 ns (VBG and both gates within 5 mV), because the bias takes about 12 ns to
   start at ss_cold and VBG overshoots at tt. The timer cap is 0.76 pF, for 46, 54 and 41 ns,
   at least 1.2 times the ss_cold need at every corner. The wake-up grows with it, to about
   105 ns at ss_cold.

The first stretcher gave 30 ns at ss_cold
   It used rhigh (25 % spread and -2300 ppm/K), and the Schmitt trigger trips near 0.76 VDD.
   It uses rppd, 15.6 kohm on 0.4 pF.

FS held through the whole power-down leaked 82 nA at ff_hot
   Gate tunnelling through the switches' 80 um of NMOS, the core's FS inverter and a short
   PMOS in the FS driver caused it. FS is high only during the stretch, and the PMOS that
   are off in power-down have L 0.2 um: the stretcher costs 22 nA.

VBG steps by 14 to 21 mV at the end of the fast start
   The VBG buffer's offset moves with its boost current, and its loop gain is only 17 to 21,
   so g2 sits 18 mV above the running VBG at READY at tt and drifts over about 300 ns; the
   swing falls by 1.5 % at tt and 1.3 % at ff_hot after READY. This stays as it is: the
   restart rows allow 5 %, and a higher-gain buffer would cost phase margin.

The extracted core ran 11 % slow
   The first drawn core oscillated at 2.26 GHz at tt against 2.54 GHz for its schematic.
   Magic extracts every finger as a device of its own, and 80 single-finger devices of
   5 um carry about 50 % more gate capacitance in the kit's model than one 80-finger
   device of the same width (4 % of frequency); the wiring took another 7 %, mostly on G1
   and between TANK and the pair's tail and g2. C2 alone could not win it back, as it was
   only 0.2 pF. The converter's smaller load (V1) let the pair shrink from 400 to 250 um
   on the same 20 tail units, which gave back both the frequency and a swing of 0.42 V, with
   a margin of 2.5 at ff_hot; C2 was then re-centred on the extracted core.

The extracted core made the whole-circuit benches 2.5 times slower
   With about 220 extracted devices in the core, the osc bench took 113 s at tt against
   45 s for the same netlist with its fingers merged. The pair, the tail units, the footer
   and the fast-start switches now use fingers of 10 to 16 um.

Layout: capacitor top plates open in LVS
   The MIM PCell draws its TopMetal1 0.02 to 0.17 um inside the plate edge, depending on
   size, and the straps stopped at the edge. They run 1 um into the plate.

Layout: M1.b and M1.e at the tie strip between the rows
   A horizontal ptap draws its Metal1 only 0.03 um inside its diffusion, not 0.16 um as a
   vertical one does, which left gaps of 0.13 and 0.16 um. Parts are placed from the actual
   Metal1 edge.

Layout: G1 carried 35 fF to VSS
   G1's Metal2 strap lay over the tie's Metal1. The pair moved up by 0.5 um (24 fF).

Detector
--------

DET rose at release and stayed high
   The master latch after the StrongARM was cleared with a NOR of its output and PD, which
   reads as "detected" in power-down, so the stale 1 reached DET at release. The master is
   cleared through a NAND with a local pd_n, and an undecided cycle reads as "not detected".

12 mV of systematic offset toward "not detected"
   The master's pass gate loaded one StrongARM output and nothing loaded the other. Both
   outputs now drive equal inverters, and the master samples an inverter.

VTH moved 0.7 V every ck4 cycle
   The threshold node had only 10 fF, and the pair's gate coupled the tail node's step into it.
   VTH now carries about the hold cap's 0.29 pF, so the kickback is nearly common mode.

Detection at 0.32 V at ss_cold
   Four minimum stages before the StrongARM's clock took 350 ps of the 800 ps phase, and the
   0.5 um input pair was slow at a 0.7 V common mode. The latch clock now takes two stages on
   the rising edge, and the pair is 3/0.3 um.

Detection late at ss_cold after release
   VTH started at VDD after power-down and slewed down through the replica's sinks for 25 to
   30 ns, behind an 18 ns divider RC. The divider is 0.2 Mohm and compensated: the threshold
   cap is split 1:5 like the resistors, so VTH follows vrep from the release and still starts
   above vpk.

Detection level spread 0.140 to 0.212 V over mismatch at tt
   Ten fixed-seed samples of the det bench put the detection amplitude at 25 mV sigma, and
   two of them under 0.15 V. With only the comparator's devices mismatched the spread was
   20 mV, with only the detector's 3.5 mV. A slow ramp through the threshold gave the
   StrongARM 13 mV of input offset, mostly from its 0.13 um latch devices, and the peak
   detector passes only about 0.65 of a change in amplitude to vpk, which scales the offset
   up. Larger pair and latch devices alone brought it to 9 mV at the cost of a later
   decision. A resistively loaded preamplifier with a gain of about 6 now stands before the
   latch, on two units of the detector's bias, so the latch's offset is divided by its gain.
   The spread is 5.9 mV sigma (0.169 to 0.184 V over the ten samples).

DET rose at release with the preamplifier in place
   Its tail is a mirror of the IDET diode, whose node charges for several nanoseconds after
   release. Until then both preamplifier outputs sit at VDD and the latch's own offset
   decides, so some samples gave a single early DET cycle at zero swing. The latch also
   kicked its gates by 0.3 V through the 20 kohm loads. A decision enable followed the
   release by about 10 ns (an rhigh and MIM on the comparator's pdb), the master latch read
   "not detected" until then, and a 20 fF MIM on each preamplifier output absorbs the kick.

DET rose during the fast start in two of six wake samples at tt
   The whole-circuit sign-off run failed wake_mc: grebe.wake stopped on a DET at zero
   swing, 20 ns after release. The converter's bias still settles then and passed two stray
   ck4 edges while the fast start held the core, and the 10 ns enable had already opened.
   The enable is now NOR(PD, FS), so no decision counts while the core cannot oscillate;
   the six samples wake in 100.4 to 104.8 ns. A footer under the preamplifier's long tail devices, which leaked
   0.3 uA at ff_hot, holds the comparator's added power-down current to 0.07 uA.

Clock path
----------

sine2cmos does not toggle at 0.15 V peak at ss_cold
   At ss_cold Vthn + \|Vthp\| is about the supply, so the self-biased inverter sits in weak
   inversion with a gain of about 0.5 a stage at 2.5 GHz, and CK toggles only above about
   0.40 V of swing. Three NMOS stages with rhigh loads had gain but too little and lopsided
   output swing; separately biased NMOS and PMOS gates drifted with rectification.

CK4 duty 46.4 %
   In the TSPC stage the output rises two gates after its input but falls after one. The
   pull-up and the discharge device were widened against the pull-down stack, for 49.2 % at
   tt.

The push-pull converter
   Three attempts at the ss_cold start failed before the one that stands. A DC-coupled second
   stage railed under rectification, so every stage is AC-coupled with its own feedback. A
   constant-gm reference was slow to start and gave its least current at ss_cold, so the
   converter takes its current from an rhigh and an NMOS diode, which has one operating point.
   A self-biased inverter straight after two stages had a gain of 0.56 at ss_cold, so a third
   push-pull stage comes first. The PMOS gates rested at VDD in power-down and kicked the
   stages below VSS at release; they now rest low behind a PMOS header, and the converter is
   biased 5 to 7 ns after release at ss_cold. CK toggled from 118 mV peak there.

The converter loaded TANK with 2.6 kohm at ff_hot
   Measured as 1/Re(Y) at 2.5 GHz, the converter took 4.2, 5.7 and 2.6 kohm at tt, ss_cold
   and ff_hot, up to a third of the tank's loss. Raising each resistor tenfold in turn showed
   the shares at ff_hot: rfb1 seen through the first stage's gain about 190 uS, rb1p about
   63 uS, and the first stage's gate-drain capacitance times its gain most of the remaining
   130 uS. Tenfold resistors alone reached only 8 kohm and added their own capacitance to
   the gates. The first stage is half as wide, its coupling caps are 30 fF, and its two gate
   resistors are 150 kohm each, shorted by transmission gates for 1 to 4 ns after release so
   that the stage biases in time. Converter and detector now load TANK with 20.1, 22.3 and
   17.6 kohm (own row tank_load_r).

The narrow first stage needed 145 mV at ss_cold
   The rhigh reference gave 7.7 uA at ss_cold and 25 uA at ff_hot. The reference resistor is
   rppd (10.8, 15.3 and 20.3 uA at ss_cold, tt and ff_hot).

The fast-start switch pulled the PMOS bias low
   Joined straight to the mirror diode, the switch let the swing through the PMOS coupling
   cap, which rectified in the diode and pulled pb 60 mV low for 10 ns, so CK came 8.6 ns
   after release at ss_cold. The PMOS gate resistors and the switch return to a filtered
   node, pbf (6 kohm and 96 fF), and CK comes after 4.3 ns.

Narrow later stages did not toggle at 0.15 V at ss_cold
   With all stages narrow, o3 swung only 0.30 to 0.97 V. The third stage is wide again.

The later stages' gate resistors loaded the stage before them
   The 10 to 15 kohm feedback resistors of stages 2 and 3, seen through the next stage's gain,
   failed the start at ss with bcs passives in the first converter (159 mV needed). They are
   30 and 15 kohm now, and the converter toggles from 93 mV at ss_cold and 105 mV at ss with
   bcs passives. 150 kohm there gave 74 mV but left runt CK pulses for 5 ns after a step in
   the swing.

Sequencer and benches
---------------------

The sequencer counted two cycles for one
   The adc_bridge into d_cosim gives an unknown state while its input lies between in_low and
   in_high, and Verilog takes both 0 to x and x to 1 as rising edges. The bridges into the
   sequencer switch at a single threshold, vdd/2.

Power-down came a nanosecond after ck4 had fallen
   The XSPICE flip-flop of the wake bench's power-down request had the default 1 ns output
   delay. Every XSPICE element of the benches now carries explicit delays of 10 to 50 ps.

READY never rose with the sequencer as kit cells
   The top level named the sequencer's output ready and the port READY, which SPICE takes for
   one node. The kit buffer meant to drive READY had its input tied to its output and held the
   node near its trip point against the sequencer's flop; the d_cosim bridge, an ideal
   source, had overpowered it. The sequencer's output is ready_q.

The wake bench's operating point failed at ss_cold
   With the sequencer in d_cosim, gmin and source stepping both failed at ss_cold, while the
   same circuit with the sequencer as kit cells converged. The wake bench now ramps the
   supply from 0 V over 2 ns with PD_N held low, which is also how the macro must be powered.

The active bench takes 4.4 CPU-minutes against its budget of 1.5
   The sequencer as 30 kit cells adds 408 MOS devices to the 227 of the other blocks, and
   30 ns of the run take 50 s against 15 s with the sequencer in d_cosim. The bench
   stops 20 ns after READY, and a looser reltol gained only a third, so the budget stays
   missed; it is the only bench over its share, and CI as a whole takes 42 CPU-minutes.

The sign-off would take about 175 bench minutes against its budget of 150
   On main after the frequency readings, the sign-off's 68 bench runs take about 137 minutes
   of single-thread bench time, and the trim bank, its latch and their rows add 35 to 40.
   The benches now reach the same figures in less simulated or less finely stepped time,
   with no row dropped; the entries below give each change and its study. Each old and new
   deck ran side by side at tt, and the ratio of their times, applied to the earlier
   measurement of each bench (runs counted as there), gives the saving: wake 287 to 131 s
   (ratio 0.455) over 9 runs, 23.5 minutes; det 58 to 33 s (0.566) over 13, 5.4; clkpath
   111 to 34 s (0.306) over 3, 3.9; fstab one of six runs at tt, 0.35; restart unchanged
   (0.4 % more Newton iterations): about 33 minutes in all.

The wake bench spent half its run on a second release
   The second release (power-down asked 5 ns after READY, taken at the next rising ck4
   edge, 15 ns long) existed for the clock gate's reset (R4), for the cut CLK_OUT pulse (V3)
   and for a detector released after running (R3), and took 13 600 of the run's 27 000
   steps. The restart bench already powers the
   running macro down four times; its first pulse is now taken at the first rising ck4 edge
   once 20 ns have passed from READY (ck4 at 1.199 V when PD_N falls, 132 ps after the
   edge, at tt), and grebe.restart measures the cut pulse there (pd_pulse_ns, against
   pulse_ns over its settled window), and det_swing_v, ready_swing_v and gate_settle_ns over
   all five releases. The wake bench releases once and stops 12 ns after READY (its last
   10 ns intact); grebe.wake fails on a second release or where READY leaves less than that
   window. At tt (``signoff sim``, build/d/wake_base and restart_base on 15b3705 against
   wake_new and restart_new): wake 253 s to 115 s; restart 512 s before and 505 s after,
   run side by side, at 290 700 and 291 900 Newton iterations.

   .. list-table::
      :header-rows: 1

      * - Figure
        - before
        - after
        - difference
      * - wake t_ready_ns (release 1; release 2 read 101.547)
        - 102.281
        - 102.280
        - -0.001
      * - wake period_err_pct (release 2; release 1 read 0.0115)
        - 0.0118
        - 0.0116
        - -0.0002
      * - wake ratio
        - 4.00004
        - 4.00003
        - -0.00001
      * - wake early_edges
        - 0
        - 0
        - 0
      * - wake det_swing_v (release 1; release 2 read 0.4536)
        - 0.4491
        - 0.4490
        - -0.0001
      * - wake ready_swing_v (release 2; release 1 read 0.4425)
        - 0.4424
        - 0.4425
        - +0.0001
      * - wake gate_settle_ns (release 1; release 2 read 40.99)
        - 42.29
        - 42.29
        - 0
      * - pd_pulse_ns (wake before, restart after)
        - 0.546
        - 0.557
        - +0.011
      * - pulse_ns (wake before, restart after)
        - 0.7526
        - 0.7526
        - 0
      * - restart t_ready_ns
        - 101.688
        - 101.684
        - -0.004
      * - restart swing_dev_pct
        - 0.337
        - 0.360
        - +0.023
      * - restart early_edges
        - 0
        - 0
        - 0

   The cut pulse is 11 ps longer because the restart bench's pulse passes one more 10 ps bench
   gate between the ck4 edge and PD_N. The settled window before the first pulse moved by
   up to one ck4 cycle, which moves the settled swing by 0.1 mV and swing_dev_pct with it.
   After the 15 ns pulse the restart bench reads what the wake bench's second release read:
   DET's swing 0.4535 V (0.4536), READY's 0.4424 V (0.4424), the wake-up 101.51 ns
   (101.55) and the gate's settling 40.94 ns (40.99).
   The first release is the slower one under mismatch too: the old deck at tt woke in
   100.43 and 99.30 ns at its two releases in mismatch sample 1 and in 103.05 and 101.89 ns
   in sample 2 (build/d/wake_old_mc), so wake_mc's figure, the worst of the samples, was
   the first release's, and the gate settled last and DET fired at the lower swing there
   as well.

The restart bench's whole pulse read 0.67 ns on a known 0.8 ns
   In the first version of grebe.restart the window for the whole CLK_OUT pulse ended at
   the first power-down, and on the synthetic record, where CLK_OUT falls with PD_N, the cut
   pulse's fall lay inside it and was averaged in. The window now ends at the cut pulse's
   rise.

The det bench stepped 5 ps where nothing asked for it
   Its ``.tran 5p 225n`` gave no maximum step, so ngspice took the print step, and 94 % of
   the 46 727 steps sat at 5 ps, the power-downs included. The maximum step is 10 ps:
   24 361 steps and 82 400 Newton iterations against 142 900, 40.3 s against 71.1 s at tt,
   the two decks run side by side. The detection is decided at a ck4 edge, so
   det_amp_v moves only where vpk - vth changes sign at another edge: it rises by 4.6 mV a
   cycle there, and 10 ps moves it by 0.008 mV from 5 ps at tt (20 ps: 0.13 mV). idd_ua,
   2.8 ck4 cycles of supply current in power-down, is the one figure that moves by more
   than its last digit: it reads 1.8 nA more at 10 ps, against the 2 uA budget of the pd
   row that holds the whole macro.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 2.5 ps
        - tt, 5 ps (before)
        - tt, 10 ps (after)
        - ff_hot, 5 ps
        - ff_hot, 10 ps
      * - det_amp_v (V)
        - 0.176331
        - 0.176331
        - 0.176333
        - 0.168835
        - 0.168837
      * - det_low_after_drop
        - 1
        - 1
        - 1
        - 1
        - 1
      * - vth_v, vrep_v (V)
        - 0.87879, 0.81394
        - 0.87879, 0.81394
        - 0.87879, 0.81394
        - 1.06482, 1.01347
        - 1.06482, 1.01347
      * - vpk_v (V)
        - 1.07251
        - 1.07252
        - 1.07252
        - 1.23335
        - 1.23350
      * - idd_ua
        - 0.0173
        - 0.0170
        - 0.0188
        - 0.2051
        - 0.2057
      * - iact_pk_ua, iact_cmp_ua
        - 9.849, 66.24
        - 9.848, 66.25
        - 9.843, 66.23
        - 9.985, 77.37
        - 9.979, 77.43
      * - fol_vgs_max_v, fol_vgd_max_v (V)
        - 1.2464, 1.2462
        - 1.2464, 1.2462
        - 1.2464, 1.2461
        - 1.3659, 1.3656
        - 1.3659, 1.3655
      * - fol_vgb_max_v (V)
        - 1.6990
        - 1.6990
        - 1.6988
        - 1.8189
        - 1.8187

   vpk_pd_v (1.5 uV at tt, 26 uV at ff_hot) and det_pd_max_v (0.2 mV) stay where they were.

The clkpath bench stepped 2 ps throughout
   ``tran 2p 110n`` held 99.8 % of its 55 062 steps at 2 ps, the 29 ns of power-down
   included. The duty cycles are the figures that move with the step, and clk_out_duty
   lies 0.72 % above its 45 % limit at ss_cold; at 8 ps it moves by 0.023 % of a cycle
   from 4 ps there, and 4 ps by 0.006 % from 2 ps. The maximum step is 8 ps: 14 016 steps
   and 50 700 Newton iterations against 55 062 and 152 400, 39.2 s against 128.0 s at tt,
   side by side. The AC figures (tank_load_ff, tank_load_kohm) do not depend on it.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt 2 / 4 / 8 ps
        - ss_cold 2 / 4 / 8 ps
      * - ck_ok_at_150mv
        - 1 / 1 / 1
        - 1 / 1 / 1
      * - ck4_ratio
        - 4.00046 / 4.00046 / 4.00045
        - 4.00101 / 4.00101 / 4.00101
      * - ck4_duty_pct
        - 49.1455 / 49.1388 / 49.1212
        - 48.7135 / 48.7068 / 48.6803
      * - clk_out_duty_pct
        - 47.4296 / 47.4239 / 47.4133
        - 45.7246 / 45.7183 / 45.6951
      * - early_edges, ck4_low_in_pd
        - 0, 1 at each
        - 0, 1 at each
      * - idd_ua
        - 0.02805 / 0.02804 / 0.02806
        - 0.02711 / 0.02712 / 0.02713
      * - s2c_ma, div4_ma
        - 0.32598 / 0.32610 / 0.32655, 0.11314 / 0.11313 / 0.11313
        - 0.25545 / 0.25549 / 0.25568, 0.10490 / 0.10495 / 0.10510

A coarse fast start made the osc bench slower
   With a 50 ps maximum step and two isolated sines in quadrature from 40 ns (before any
   corner's tank grows) pacing the oscillating part, the osc deck at tt took 14 714 steps
   against 17 175, but 6095 rejected ones against 2940 and 68 100 Newton iterations against
   64 400: 94.8 s against 84.6 s at 3.0 GHz, 87 s at 3.3 GHz, and 91.2 s at 3.0 GHz with
   a 20 ps maximum. The pacing and the tank's own truncation error together step the
   oscillation finer than the 10 ps bound alone (8.5 ps rms against 9.0 ps at 3.0 GHz), so
   swing_v rose by 1.1 mV (1.5 mV at 3.3 GHz), while tail_vds_min_v, the stress figures and
   f_ghz moved by under 0.03 mV and 0.001 %. The osc deck keeps its 10 ps bound.

fstab's own point repeated the reference at tt
   At tt the corner's own point is 1.2 V and 27 C, the reference's. The deck now reads the
   run's supply and temperature (``temper`` on a node of its own) after the first run and,
   where they are the reference's, writes that run as the reference too: five runs at tt,
   128 s against 167 s (beside one other run each), and the same figures (dev_pct 0.471882,
   f_own_ghz = f_ref_ghz = 2.51689); ss_cold still runs six (dev_pct 0.45049).

A copy of the restart deck ran on without its sequencer
   The timing copies of the restart deck (build/d/study) were made without the run folder's
   link to the compiled sequencer, and ngspice did not stop on it: they were still running
   after 14 minutes, past the 9 in which the bench reaches its fifth READY, and were ended
   there. Without the sequencer READY
   never rises, so the bench's post fails such a run (READY never rose after the first
   release), and signoff always places the link; the copies now keep it.

Crossings
---------

Each block's shortest bench ran once at the crossings that the ranges allow, from
``make crossings`` (crossings/crossings.toml, outside the sign-off), on the drawn core: ss_cold
(slow and cold), ff_lowv (ff, 1.08 V, 105 C, bcs passives), ss_bcs (ss, 1.08 V, -40 C, bcs
passives) and ff_wcs (ff, 1.32 V, 105 C, wcs passives). Every row that those benches feed was
met at all four: loop, osc, vbgbuf, det, clkpath and wake, 24 runs and 32.6 minutes of single
runs. No failure was met, so no crossing row was added. The tightest figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_lowv
     - ss_bcs
     - ff_wcs
   * - Start-up loop gain
     - 3.34
     - 2.29
     - 3.23
     - 2.62
   * - Tank swing (V)
     - 0.436
     - 0.429
     - 0.452
     - 0.454
   * - Wake-up (ns)
     - 119.1
     - 86.1
     - 74.2
     - 107.2
   * - Detection amplitude (V)
     - 0.192
     - 0.162
     - 0.192
     - 0.162
   * - Converter and detector load on TANK (kohm)
     - 22.3
     - 20.5
     - 22.5
     - 18.5
   * - Lowest tail Vds while running (V)
     - 0.182
     - 0.109
     - 0.108
     - 0.210

At ff_lowv and ss_bcs the tail units leave saturation for part of each cycle (their Vdsat is
0.12 V in the slow process at -40 C and 0.18 V in the fast one at 105 C, from the schematic's
operating point); the swing still lands at 0.43 and 0.45 V there.

Model, noise, sequencer bench and flow
--------------------------------------

The core read a third of its conductance in the first driven run
   The driven run started TANK's sine at its crest, so the operating point held TANK at VDD
   plus the drive and the divider node at VBG. Once TANK's mean fell back to VDD, the divider
   node sat low by the divider's share of the drive and crept back through RB1 (about
   260 ns), far longer than the 8 ns run: at tt the extracted core gave -0.73 mS at 0.3 V
   where the settled core gives -1.76 mS. The drive now starts at zero phase, from the
   operating point at VDD.

The paper's DC term does not hold at 2.5 GHz
   Eq. 13 gives I_B/2 into TANK at every amplitude, but the driven core at tt takes 0.48 mA at
   0.15 V of drive and 0.23 mA at 0.6 V: M1 pulls the tail node up at its crests (0.22 to
   0.33 V) and the tail's capacitance holds it there, so M1 carries more of I_B on average.
   The amplitude depends on the fundamental alone, so the model keeps eq. 13; the datasheet
   names the difference among the model's limits.

Hand-run decks found no PSP model
   Decks run by hand stopped on the kit's MOS models. signoff loads the OSDI models through
   SPICE_USERINIT_DIR, which command benches inherit; a deck run outside signoff needs it set,
   as an absolute path, since the decks run in their own folders.

The noise bench took blocks that signoff did not supply
   With only the core listed in the bench's cells, $SIGNOFF_NETLIST held the extracted core
   alone, and the bias, detector, converter and kit inverter had to come from elsewhere. The
   model and noise benches now list every block they use, so signoff supplies and labels them,
   and the noise bench fails when one is missing.

An unreset count passed the RTL reset test
   With the count's reset removed, the RTL reset test still read no unknown, because an
   unknown condition in an if takes the else branch. The netlist of kit cells showed 11 807
   unknowns and READY never rose. The reset test runs on the synthesised netlist too.

Icarus 13 in the sequencer bench
   vvp crashed when a queue was passed as a task argument, foreach over another module's
   queue did not compile, and functions take no inout arguments. The bench assigns queues
   across the hierarchy and keeps its random seed as a module variable.

The stock power grid does not fit the sequencer
   The flow's grid stopped with PDN-0185: a 46 um core is narrower than its 75.6 um TopMetal1
   straps and ring. flow/pdn.tcl draws Metal1 rails and 2.2 um TopMetal1 straps at 15 um
   pitch with no ring, for the macro's grid to meet.

Fill cells placed after the router's check
   This version of the flow places fill cells after detailed route, so its DRC never sees
   them. flow/fill.tcl places fill_1 and fill_2 before detailed routing and FILL_CELLS is
   empty.

Asynchronous inputs bound by the wrong budget
   With -reference_pin, -ignore_clock_latency kept the reference register's 0.31 ns of tree
   latency in det's and pd's arrival, and their first bounds (0.8 and 1.0 ns) set the worst
   setup slack (0.081 ns). Both are bounded by one ck4 cycle; seven pd recovery endpoints at
   -0.075 ns were repaired after the tree by repair_timing (two buffers, two upsized cells).

Trim bank: drawing, its builds and the AC bench
-----------------------------------------------

Two fault builds deleted each other's PCell files
   The first CI run with the tail fault failed its build: the c2 and tail faults each rebuild
   the layout, signoff ran both at once, and the kit's PCell library writes its preprocessed
   modules into the temporary folder under fixed names and deletes them after loading, so one
   build found its file already gone. The Makefile now gives each layout build a temporary
   folder of its own (build/layout/tmp).

Fault patches stopped applying once the layout helpers moved
   After osc_loop.py's helpers moved into layout/common.py, git apply refused
   pair_narrow_spacing.patch and tail_doubled.patch: their context lines held the kit's import
   lines and the TAP_M1 line, which now live in the module. The patches are generated, so
   scripts/make_fault_patch.sh was rerun on the new script; every patch applies again and the
   osc_loop configuration's fault still fails DRC as meant.

A 64-code scan needs its codes unrolled
   The scratch AC scan of every code first looped in an ngspice control block: alter took no
   vector as a value, {vdd} is not seen there, and each analysis makes a new current plot in
   which the loop's vectors are gone. The scan deck is now written code by code (alterparam,
   reset, ac), and benches/bank_lsb.sp measures its two codes the same way.

The first bank floorplan stepped backwards
   The first drawing spread each bit's units through a 9 x 7 array in point symmetry (every
   bit's centroid on the centre), with six Metal4 tracks under every column, six Metal3 bit
   buses beside each other and one switch row. Its extraction coupled the bit nodes to one
   another (d4 to d5 73 fF, d2 to d3 14 fF, d0 to d1 3.9 fF, through the parallel tracks, the
   buses and 0.3 um plate gaps), so that a bit's off-state parasitic depended on the other bits:
   the AC scan of all 64 codes (build/c, the scratch schematic of that time) gave steps from
   -0.39 to 4.8 LSB, with two steps of the wrong sign. The bank is now drawn in columns of one
   bit each, every unit's switch fingers under its own column, every bottom plate in a window
   of one TANK Metal5 sheet 0.25 um away, and the bits in adjacent groups; bit-to-bit coupling
   fell to 0.2 to 0.4 fF.

Common centroid given up for wiring that scales with the bit
   A spread bit needs a route between its parts whose capacitance does not scale with the bit;
   at the major carry, every fF that does not scale moves the step by about 0.1 LSB a bit. The
   kit's MIM mismatch (1 % um over the root of the area, 0.7 % a unit) gives about 0.05 LSB at
   that carry, and a gradient of 1 % a mm across the 100 um array well under 0.1 LSB. The groups
   are placed 4, 5, 3, 2, 1, 0 from the left, so that the MSB's centroid lies on the array's
   centre and the other five bits' together 1.7 um from it.

VSS and PDB shorted in an intermediate drawing
   While the pull-ups were still drawn as rhigh resistors under the tie strip (the scratch
   schematic of that time), LVS reported VSS and PDB shorted: the switches' source strips ran
   down to a fixed height that assumed the tie strip at y = 0, through the resistor rows below
   it. Every strip now ends on the tie strip's own Metal1, wherever that lies.

LVS found three routing omissions
   The first column-per-bit drawing left every column its own island (no joint between a
   group's feet); then each group's foot joint started at its first track, leaving the first
   column's outer drain and the last column's outer drain unconnected; then the LSB's pull-up
   drain fell outside its group's foot joint. Each showed as extra nets in signoff extract; the
   joint now runs from the first drain to the last drain or pull-up drain of the group.

First DRC of the bank
   pSD.j (the tie strip's pSD 0.27 um from the widest switch gates, 0.30 asked), V2.b (the
   pull-up's drain Via2 0.21 um from a switch drain's) and TV1.a (the TopVia1 rows on the ring's
   sides overlapping the top row at the corners). The switches now start 0.32 um above the tie
   strip's pSD, each pull-up's drain sits over its group's last drain strip, and the side rows
   stop below the top row.

The drawn unit is larger than the schematic's
   Every bottom plate faces the TANK sheet on four sides, 2.6 fF a unit beside the MIM's 3.6 fF,
   so the extracted bank steps about 4.4 fF a unit where the schematic steps 2.3 fF (64-code
   AC scan at tt, build/c/scan and scan_sch), and its load with every bit on falls from 24 to
   8 kohm. A wider gap cuts the fringe slowly (0.5 um: 1.6 fF a unit, 1.2 um: 1.2 fF) and costs
   width; the unit's MIM side (and the switch width a unit) has to be re-chosen on the drawn
   unit. Open: the bank_lsb_step row fails until then (4.28 to 4.89 fF over the three corners).
   A scratch copy with side 1.15 um in both the schematic and the script (1.14 um squares fall
   short of MIM.f's 1.30 um2) steps 2.44 fF a code on average at tt, loads TANK with 19.0 kohm
   at all-on (14.5 at ss_cold) and passes signoff/trim_bank.toml.

LVS refused the bank's estimated wire loads
   The first signoff run of signoff/trim_bank.toml failed LVS: cells/trim_bank.spice as written
   in helper B's branch (trim-bank 1869b9d) holds seven cparasitic wire loads (d0 to d5 and
   TANK), which LVS counts as ideal elements. The drawn leaf's copy drops that group, as
   osc_loop's did once drawn; the extracted netlist carries the wiring instead.

The switch gates are not an AC ground
   A 64-code AC scan of the bank (build/c, drawn bank, tt) with its gates and PDB from kit
   inverters gave a step of 1.86 mean steps at the major carry (31 to 32), 1.12 at 15 to 16;
   with each gate also held by 1 pF the same bank gave 0.98 and 0.87, and every step lay within
   0.87 to 1.05. B's schematic steps 2.24 and 1.20 at the major carry in the same two runs.
   Each switch's gate-drain capacitance (64 fingers on S5) meets the inverter's output
   resistance, so the off-state parasitic of the big bits depends on their driver. Open for the
   bank's drivers (the latch's) and the benches that judge the steps.

An ideal switch ignored its state in AC
   The first known-answer test of benches/bank_lsb.sp stood in for the bank with an ngspice
   voltage-controlled switch, and read 0 fF: in AC the switch kept its off resistance with its
   control at 1.2 V in the operating point. The stand-in bank is now a behavioural current
   source whose conductance follows S0 in the operating point.

Frequency readings
------------------

Every frequency read 0.7 % slow, and f_typ was centred on it
   Every absolute frequency came from gear at steps of up to 10 ps, 40 points a cycle: the
   osc deck read 2.4999 GHz at tt where the same circuit gives 2.5173 GHz as the step goes
   to zero, 0.69 % slow (0.77 % at ss_cold, 0.65 % at ff_hot), and f_typ had been centred
   on that figure. Gear's second-order formula runs a sine slow by about (2 pi f h)^2 / 3 at
   step h, and ngspice keeps the tran line's maximum step for the whole run, so a finer
   step would have cost the whole run. Each frequency is now read in a window at the run's
   end: two isolated 20 GHz sines in quadrature, each on its own 1 pF, start 4 ns before the
   end, and their truncation error holds gear to steps of 1.1 to 2.05 ps (1.47 ps mean);
   grebe.osc and grebe.fstab read the last 3 ns and print no figure where that window
   holds fewer than five periods or any step over 2.2 ps (0.04 % slow even if every step
   were that long). The study, on the osc deck with the core extracted and the other blocks
   schematic, paced from 120 ns and read from 130 to 140 ns (the unpaced row from 105 to
   120 ns), fits f = f0 (1 - c h^2), h the rms step, to 0.2 ppm, with c = 0.0080, 0.0076
   and 0.0084 %/ps^2 at tt, ss_cold and ff_hot:

   .. list-table::
      :header-rows: 1

      * - Pacing
        - Mean / largest step
        - tt
        - ss_cold
        - ff_hot
      * - none
        - 8.0 to 9.8 / 10 ps
        - 2.49986 GHz, -0.691 %
        - 2.44081 GHz, -0.771 %
        - 2.56040 GHz, -0.649 %
      * - 12 GHz
        - 2.45 / 3.42 ps
        - 2.51586 GHz, -0.055 %
        - 2.45849 GHz, -0.053 %
        - 2.57565 GHz, -0.058 %
      * - 18 GHz
        - 1.63 / 2.28 ps
        - 2.51663 GHz, -0.025 %
        - 2.45921 GHz, -0.023 %
        - 2.57648 GHz, -0.026 %
      * - 20 GHz (the benches)
        - 1.47 / 2.05 ps
        - -0.020 % (fit)
        - -0.019 % (fit)
        - -0.021 % (fit)
      * - 24 GHz
        - 1.23 / 1.71 ps
        - 2.51690 GHz, -0.014 %
        - 2.45946 GHz, -0.013 %
        - 2.57677 GHz, -0.015 %
      * - 48 GHz
        - 0.61 / 0.86 ps
        - 2.51716 GHz, -0.0035 %
        - 2.45970 GHz, -0.0033 %
        - 2.57705 GHz, -0.0036 %
      * - converged
        -
        - 2.51725 GHz
        - 2.45978 GHz
        - 2.57714 GHz

   The window settles at once: against the settled value, a 3 ns reading that starts with the
   pacing lies 0.003 % low, and one that starts 1 ns later (the benches') 0.0014 %; successive
   3 ns readings agree to 2 ppm. The swing was read low too, by gear's numerical loss: it
   rises by 1.1, 1.2 and 0.8 % at tt, ss_cold and ff_hot once the steps are fine. The swing
   and stress figures keep the last quarter, of which the paced 4 ns are a ninth (swing
   0.4355 V before, 0.4360 V now at tt).

   fstab's runs from the operating point follow the same fit: at the reference point (1.2 V,
   27 C, read from 27 to 30 ns) they converge to 2.51752, 2.46431 and 2.57552 GHz at tt,
   ss_cold and ff_hot, and 20 GHz reads them 0.020, 0.019 and 0.021 % slow. After the kick
   the frequency creeps up by 0.004 % from 17 to 30 ns and 0.001 % more to its plateau, for
   any kick from 1 to 3.5 mA (the bias, not the swing, settles), so the runs end at 20 ns,
   each with its window. The osc deck, 140 ns from release, reads 0.011 % under fstab's
   plateau at tt. The relative figure moved too: at 10 ps the six points took different
   steps and read 0.52 to 0.77 % slow, and f_stab at tt falls from 0.567 to 0.472 % (worst
   at 1.08 V, 105 C).

   The model's deck has no header, so ngspice integrates it by trap, whose error is a quarter
   of gear's (0.0021 %/ps^2): within 0.02 % of converged from 3 ps; it runs at 2 ps (-0.008,
   -0.008 and -0.009 % at tt, ss_cold and ff_hot). The driven core, whose fundamental gives
   the model its tank capacitance, read C 0.13 % high at 4 ps, gear's derivative error, or
   0.063 % of the model's frequency; it is paced over its phasors' last four periods too
   (0.018 % high), and the phasors take the simulator's own steps, which a linearised grid
   would hide. The model's frequency at tt moves from 2.5098 to 2.5118 GHz, still 0.19 %
   under the transistors' 2.5167 GHz: that gap is the model's, not the step's.

   With the core extracted and the other blocks schematic, osc now reads 2.5167, 2.4593 and
   2.5766 GHz at tt, ss_cold and ff_hot, each 0.02 % under its converged value, and f_stab
   is 0.47, 0.45 and 0.51 %; f_typ is to be re-centred on the first of these. At tt, osc
   takes 76 s as before, fstab 127 s against 139 s, and the model bench 163 s against 135 s
   (the paced driven runs).

Frequency trim
--------------

Resistive pull-ups weighted the small bits low
   The first bank held each off bit's node at PDB through an rhigh. In an AC study of the bank
   alone at tt (schematic, gates from ideal sources), a 30 um rhigh (97 kohm) put 1.5 fF of
   substrate capacitance on each bit's node, and one of 10 um (32 kohm) shorted the LSB's node
   at 2.5 GHz, where a 3.6 fF unit and its 2 fF of junction present about 25 kohm. The per-unit
   weights ran from 1.92 fF (LSB) to 2.59 fF (MSB), and the carry into the MSB stepped 0.37 %.
   No rhigh is both above 100 kohm and below a few tenths of a femtofarad. The pull-ups are
   PMOS of 0.15u/1u, gated by their bit's own switch gate (on only while the bit is off, about
   50 kohm and 0.7 fF, no current while it is on), and every bit's switch is 2 um narrower than
   its units' share, so the junction it loses stands in for the pull-up: the per-unit weights
   agree within 1 % at all three corners with ideal gate drive, and within 1.7 to 2.1 % with
   the latch's drivers and the estimated wire loads (trimac, schematic bank).

The switch gates' drive set the bank's weights
   With kit inverters on the switch gates (trimac at tt, first version), an off switch's gate
   was neither at AC ground nor floating: the MSB's 30 fF of gate-drain overlap on 4 kohm cost
   32 uS at TANK, the per-unit weights rose from 2.24 to 2.40 fF with the bit's size, and the
   carry into the MSB stepped 0.31 %. The latch's drivers have 1 um of NMOS pull-down for each
   unit of their bit (32 um for the MSB, 700 ohm a unit), so every off gate stays at AC ground;
   the largest step is 0.155 % at tt. The bank's AC runs drive it through the latch for this
   reason, not through kit inverters.

A holding latch has no operating point of its own
   Decks that start from a running operating point (loop, vbgbuf, fstab, the model's and the
   noise bench's decks, trim's) left the latch's state to the solver. A .nodeset at the code
   was lost in gmin stepping: the loop bench at code -32 read the centre code. The latch has
   its own LE (transparent while high), which the macro ties to pd; those decks hold LE high,
   so the pins set its state there.

The operating point failed at ss_cold with the latch on the bias block's pd
   The loop bench and trimac's tank run at ss_cold went through failed gmin and source
   stepping into a transient operating point that ran for over ten minutes. With the latch's
   PD from a kit inverter held low, as pd is while running, both converge; the decks that
   start running do so.

A floating node in the latch's feedback at -40 C
   The first latch closed its loop with a clocked inverter, whose stack nodes float while the
   latch is open. One of the 64 operating points of the bank's AC run at ss_cold fell back to a
   transient operating point, which voids the run. The loop is two inverters closed by a pass
   gate, so no node floats.

The tank's small-signal capacitance is not the running tank's
   Im(Y)/w of everything on TANK at 2.5 GHz read 857 fF at tt, against the 811 fF that the
   running tank's 2.500 GHz gives, since the core's susceptance moves with frequency. trimac
   takes 1/(w0^2 L) at the loop gain's zero-phase frequency (819 fF at tt, about 1 % above the
   running tank's), so its range figures lean low by about 1 % of themselves.

The drivers moved the centre code's frequency
   Holding the off gates at AC ground puts their gate-drain overlap fully on the bit nodes:
   the centre code read 2.4973 GHz at tt with C2 at 8.49 um (osc deck, window paced at
   20 GHz from 134 ns). C2 is 8.40 um: 2.4998 GHz.

The core model's absolute frequency
   Fitted at 1.2 V and 27 C, the model reads 0.31 to 0.33 % below the transistors at the
   centre code (trim at tt, ss_cold and ff_hot), far more than the few hundredths of a percent
   that a trim needs. The trim bench calibrates the model's tank capacitance on one transistor
   run at the centre code (about -5.2 fF at every corner), as a user trims from a measurement of
   CLK_OUT.

The extreme-code rows exceed their CPU budget
   Measured one run at a time on this machine: the osc bench's six extreme-code runs take
   11.5 single-thread minutes, the fstab bench's two at ff_hot 7.8 (six transients each), the
   wake bench's one at ss_cold 5.8, the loop bench's six 0.7 and the pd bench's two 0.4: 26
   minutes against about 19. Not mended here. The bank and its latch also slow every bench
   that holds them, by more devices at the same number of time points (wake: 26 784 against
   26 986): osc 95 to 106 s at tt (+11 %), wake 254 to 312 s (+23 %), active 330 to 484 s
   (+46 %). Each of the 63 units is its own MIM instance, and each adds a node.

The first floorplan of fewer fingers coupled the LSB to bit 1
   Redrawn for fewer devices (columns of four units, one pair of fingers for eight units), the
   bank first put bits 0 and 1 in one column, bit 1's Metal4 track passing under bit 0's plate:
   its extraction coupled d0 to d1 by 0.57 fF, a quarter of the LSB's node. A track turned in
   from the column's edge under the sheet line halved that (0.29 fF), but drew 0.17 fF a unit
   more from TANK for bit 1 than for any other bit. Every bit now has columns of its own, its
   units from the bottom up and its track under its own plates only, so that every track
   crosses one sheet line a unit: TANK's fringe is 1.52 to 1.54 fF a unit on all six bits, and
   d0 to d1 is 0.12 fF.

Two pull-ups closer than pSD.b
   In that first redrawing the pull-ups of bits 2, 1 and 0, each over its bit's first drain,
   stood 0.10 and 0.30 um apart in pSD (0.31 asked). The script now places each bit's first
   drain at least a pull-up pitch (2.45 um) from the one before and asserts it.

TopVia1 outside the TopMetal1 sheet
   With the dummy rows gone, the TopVia1 rows on the sheet's sides started below the TopMetal1
   sheet's lower edge, which MIM.e holds 0.6 um below the bottom row's MIMs (TV1.d). The sheet
   now takes its TopVia1 on its top rim only, one row, and its sides and bottom are 0.5 um rims.

The schematic's wpull made the drawn small bits heavy
   With 2 um taken off every bit's switch (the schematic's figure, chosen there for the
   pull-up's junction), the drawn bits 0 to 3 weighed 2 to 5 % more a unit than the MSB at every
   corner (each bit alone on, trimac's AC runs), since each drawn bit carries wiring and a pair
   of fingers' ends whatever its size, and the carry into the MSB stepped 0.81 to 0.83 mean
   steps. With 1 um the LSB fell 7 % light and the carry stepped 1.30 to 1.33. At 1.65 um the
   carry steps 0.996 to 1.015 and every step lies within 0.95 to 1.09 mean steps at all three
   corners; bits 1 and 2 stay 2 to 3 % heavy, which no single width mends.

The drawn bank's sizes were chosen on its extraction
   The schematic's sizes (1.5 um units, 3.5 um of switch a unit, 2 um off each bit), drawn with
   every plate in the TANK sheet 0.25 um off, make a unit of 6.1 fF, the MIM's 3.6 fF and
   2.5 fF of plate fringe, and the extracted bank stepped about twice the schematic's. The bank's
   layout key is now in signoff/grebe_tank.toml, so every bench there simulates the extracted
   bank, and its sizes were chosen on trimac. A unit is its MIM and fringe, Cx, which an off
   switch leaves in series with its node's capacitance to AC ground, Cp (0.75 fF a um of
   switch: junction, overlap and the fingers' Metal1, and about 0.3 fF of wiring); a unit steps
   Cx^2 / (Cx + Cp), the load with every bit on falls as Cx^2 over the switch width, and the
   centre code holds 32 Cx, 31 off units and the 16 fF of TANK's fixed wiring. Two targets
   bind: the range down at ff_hot, where the MIM's -10 % takes 7 % off a unit's step but only
   3.4 % off the tank, and the load at ss_cold, where the switches' resistance is 12 % above
   tt's. A wider switch holds the load but adds Cp and takes range; more Cx gives range but
   costs load and centre. Trimac on the extracted bank at each try (build/c/TRY_CORNER):

   .. list-table::
      :header-rows: 1

      * - Try: side, gap, wunit, wpull (um)
        - Corner
        - down %
        - up %
        - step %
        - monotonic
        - load kohm
        - centre fF
      * - first-round drawing: 1.5, 0.25, 3.5, 2.0
        - tt
        - -6.26
        - 7.98
        - 0.284
        - 1
        - 7.96
        - 290.4
      * - n1, columns of four, pairs: 1.5, 0.25, 3.5, 2.0
        - tt / ss_cold / ff_hot
        - -6.31 / -6.45 / -6.12
        - 8.09 / 8.31 / 7.78
        - 0.283 / 0.290 / 0.272
        - 1 / 1 / 1
        - 9.50 / 7.61 / 9.78
        - 268.9 / 281.3 / 256.5
      * - t1, bits 0 and 1 in one column: 1.15, 0.5, 2.9, 2.0
        - tt
        - -3.69
        - 4.29
        - 0.150
        - 1
        - 22.84
        - 173.1
      * - t2, a column a bit: 1.15, 0.5, 2.9, 2.0
        - tt / ss_cold / ff_hot
        - -3.68 / -3.79 / -3.54
        - 4.29 / 4.43 / 4.10
        - 0.144 / 0.149 / 0.138
        - 1 / 1 / 1
        - 22.93 / 18.15 / 23.80
        - 173.7 / 181.4 / 166.0
      * - t3: 1.15, 0.5, 2.9, 1.0
        - tt / ss_cold / ff_hot
        - -3.61 / -3.72 / -3.47
        - 4.26 / 4.40 / 4.08
        - 0.165 / 0.167 / 0.157
        - 1 / 1 / 1
        - 24.55 / 19.55 / 25.39
        - 175.0 / 182.8 / 167.3
      * - t4: 1.15, 0.4, 3.3, 1.65
        - ss_cold / ff_hot
        - -3.83 / -3.60
        - 4.51 / 4.21
        - 0.151 / 0.143
        - 1 / 1
        - 19.67 / 25.13
        - 190.8 / 175.2
      * - t5: 1.15, 0.4, 3.0, 1.65
        - tt / ss_cold / ff_hot
        - -3.87 / -3.97 / -3.74
        - 4.57 / 4.70 / 4.39
        - 0.155 / 0.159 / 0.150
        - 1 / 1 / 1
        - 21.96 / 17.57 / 22.59
        - 180.6 / 188.3 / 172.9
      * - t6, no inner dummies, 0.5 um rims: 1.15, 0.4, 3.05, 1.65 (chosen)
        - tt / ss_cold / ff_hot
        - -3.85 / -3.95 / -3.72
        - 4.54 / 4.67 / 4.36
        - 0.154 / 0.158 / 0.149
        - 1 / 1 / 1
        - 22.38 / 17.92 / 23.01
        - 180.3 / 188.1 / 172.6
      * - t7: 1.15, 0.35, 3.15, 1.65
        - ss_cold / ff_hot
        - -4.08 / -3.86
        - 4.85 / 4.55
        - 0.163 / 0.155
        - 1 / 1
        - 17.30 / 21.98
        - 193.4 / 177.9

   Targets: down at most -3.7, up at least 3.7, step at most 0.17, monotonic, load at least
   17.5. A model of the unit fitted to t5 (build/c/plan.py) puts the least centre that meets
   them all at the least MIM side and a gap near 0.4 um: 181.7 fF at tt; t7 holds 5 fF more
   for range it does not need. The chosen t6 meets every target at every corner, with 0.5 % to
   spare on the range at ff_hot and 2.4 % on the load at ss_cold. The first round's open
   bank_lsb_step row passes on the new limits (2.07 to 2.40 fF).
   Open: the centre code holds 180.3 fF at tt, not the 170 aimed at. The range at ff_hot and
   the load at ss_cold leave no cheaper unit on this drawing; of the 180 fF, 16 are TANK's fixed
   wiring (the sheet's area and edges over the substrate, 0.6 fF less after the rims were
   thinned). With C2 at 8.40 um the tank at the centre code holds 837.7 fF at tt (809.4 with
   the first schematic bank), and the osc bench reads 2.4712 GHz there (build/c/osc_drawn;
   2.4998 GHz with the first schematic bank; f_typ's limits are 2.425 and 2.575 GHz), so C2 is
   to be re-centred for the drawn bank; the ranges widen by about 2 % of themselves once it is.

The gate fingers are fed from one end
   Each pair's gates are joined by a poly bar above its fingers only, so the 12 um fingers of
   bits 3 to 5 each carry about 90 squares of silicided poly, which the extraction (capacitance
   only) does not see. A scratch AC run at tt with a third of that resistance at 7 ohm a square
   in series with each gate (build/c/gater) leaves every capacitance and the load with every
   bit on as they are, and raises the loss with every bit off from 36.8 to 43.6 uS (50.4 to
   53.2 uS at the centre code). Not mended here.

The LSB row's limits re-derived for the new unit
   benches/bank_lsb.sp's row had taken 0.80 pF for the tank. Its limits now follow the step
   budget on the 0.81 pF that 5 nH resonates with at 2.5 GHz: a step s at code -32, where the
   tank holds 32 s less, moves f by s / (2 (0.81 pF - 32 s)), at most 0.2 % for s up to
   2.87 fF; and 31 steps reach 3.5 % (f falls to 1/1.035) for s of at least
   0.81 pF (1.035^2 - 1) / 31 = 1.93 fF.

A timing run took three cores
   The first osc timing run (signoff sim ... osc --corner tt) ran its three codes (0, -32 and
   +31, from the trim_swing rows' at) in three ngspice processes at once, one more than the two
   allowed. The timed runs were repeated with -j 1, one process at a time.

The first drawing's extraction cost every bench
   The first-round drawing extracted 132 MOS (126 switch fingers of 0.8 to 1.7 um and six
   pull-ups) and 136 MIMs (73 of them dummies, TANK to TANK), each MIM with an internal node and
   each PSP device with three (SI, NOI, GP): 538 nodes inside the bank in ngspice, against 105
   for the schematic bank of 12 MOS instances and 63 MIMs. The bank is now drawn with each
   bit's switch as pairs of fingers up to 12 um wide, one pair for eight units, and with
   dummies only in a column at either end of the rows (the top and bottom rows have none, since
   every full column has two units at those edges and two inside, and the cells above the short
   bits are plain TANK sheet, as above the top row): 26 MOS, 71 MIMs, 155 nodes and 60 wiring
   capacitors (build/c/count). The osc bench at tt, three codes one after another (-j 1, no
   other run of this folder beside it): 100.9, 204.0 and 105.2 s with the drawn bank against
   95.3, 188.7 and 95.3 s with the schematic bank at the same sizes (codes 0, -32 and +31;
   6.84 against 6.32 minutes in all).

The latch's 94 devices slowed every bench that holds it
   The first latch held 15 devices a bit and four shared: a pass gate, two inverters closed by
   a second pass gate, a NOR of the bit with PD, and a driver of three. The latch now holds nine
   a bit (58 in all): the pass gate writes a keeper whose feedback inverter is 0.15/1 um, about
   a tenth of the pass gate's current, so the open pass gate overrides it and the operating
   point is the pin's; the driver takes qb (q for the inverted MSB), its PMOS from PDBT and
   0.3 um of NMOS on PD, so that no NOR is needed: in power-down the PMOS has no supply and the
   small NMOS holds S_k low whatever the latch holds. trimac (schematic bank, build/b/r2,
   trimac_CORNER_new against trimac_CORNER_old) reads the same AC figures to the last digit
   with either latch, no latch error at tt, ss_cold or ff_hot, and a wake run at ss_cold at
   code +31 reads 121.33 ns (wake_ss_p31_newlatch; 121.44 ns with the first latch). In
   power-down the bank and latch draw 0.035 uA at ff_hot (worst of codes 0, -32 and +31;
   0.024 uA with the first latch), 0.0020 uA at tt and 0.00016 uA at ss_cold: the drivers'
   gates of the bits whose qb is high now sit at VDD in power-down, where the NOR held them
   low, and their gate and drain leakage is the difference (code +31, all such gates low,
   reads 0.020 uA). Run times at tt, trim 0, each bench alone (``signoff sim -j 1``, one
   after the other): osc 106 s before and 102 s after, wake 154 s and 160 s. The same two
   wake decks run by hand side by side with ``rusage`` took 63 773 and 63 877 Newton
   iterations on 1889 and 1763 equations, in 138.9 and 130.5 s of analysis (-6 %), so the
   single runs' order is the machine's spread; the 63 MIM units' nodes remain.

The extreme-code swing rows took 11.5 minutes on the osc bench
   Each of the six osc runs at codes -32 and +31 simulates 140 ns from release. The swing rows
   now read the trim bench's own transistor runs at both extreme codes on the 5 nH tank at the
   corner's supply and temperature, from the running operating point with a kick and a
   settled window, as its confirmation runs (16 to 22.5 ns, paced at 20 GHz): 39 and 38 s at
   tt (build/b/r2/trim_tt_new, schematic bank), where the code -32 reads 0.4192 V at
   2.6460 GHz and +31 0.4312 V at 2.4042 GHz; extreme_swing_min_v and extreme_swing_max_v are
   the rows' figures. loop, fstab, pd and wake keep their extreme-code runs.
   At the centre code at tt the two starts agree where the steps agree (build/b/r2/trimwin_tt,
   a study through grebe.trim's deck, and osc_tt_newlatch): the op-started window reads
   0.4219 V, and the last 3.5 ns of osc's record, paced alike, 0.4221 V. osc's swing_v, the
   mean of its last quarter, reads 0.4188 V, since 31 of those 35 ns lie at steps of up to
   10 ps, where gear loses 1.2 % of the swing (the op-started envelope rises from 0.4171 to
   0.4222 V once paced). Both then settle slowly downwards: run on to 140 ns, the op-started
   tank reads 0.4210 V in the same paced window, and at 10 ps steps it falls 0.16 % from 16 to
   136 ns, while osc's falls 0.9 % from 84 to 132 ns and still lies 0.34 % above it at 132 ns.
   A shorter window (16 to 20 ns) saved 11 % of a run and read 0.06 % lower; the window stays.

C2 below 7.44 um lost its top plate in LVS
   Re-centring C2 for the drawn bank, C2 sides of 7.39 to 7.43 um failed LVS (signoff extract:
   FB lacks C2's top plate, which forms a net of its own), and an osc run at 7.415 um failed
   its operating point on that floating plate. The cmim PCell centres its Vmim array and
   draws its TopMetal1 over the array only; below 7.44 um the array holds five columns, not
   six, and its TopMetal1 ends 0.57 um inside the plate, where the script's TopMetal1 tab
   began 0.5 um inside it. The tab now starts 1.2 um inside the plate: LVS matches at 7.39 to
   7.45 um and at 8.40 um, and ``signoff run signoff/osc_loop.toml --only lvs,drc`` passes at
   7.43 um.

The drawn bank's centre code ran the core 1.2 % slow
   With the drawn bank (180.3 fF at the centre code at tt, against 152 fF for the schematic
   bank as last sized) and C2 at 8.40 um, osc read 2.47119 GHz at tt. C2 at 7.45 um read
   2.49900 GHz (with the first tab), 7.415 um 2.50041, 7.425 um 2.50013 and 7.43 um 2.49999 GHz
   (build/b/r3/osc_tt_c2_SIDE, code 0, extracted core and bank): -1.85 MHz a um2 of C2. C2 is
   7.43 um in cells/osc_loop.spice and layout/osc_loop.py, and the fault patches are
   regenerated. Every trim row and every row that the bank moves, rerun at each corner on the
   extracted core and bank, the latch and the other blocks schematic (build/b/r3/BENCH_CORNER,
   one bench at one corner at a time, at most two runs at once), all met:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - osc f_ghz, swing_v (code 0)
        - 2.49999, 0.42176
        - 2.46054, 0.41925
        - 2.53953, 0.42809
      * - osc tail_vds_min_v, vgd_trim_sw_max_v
        - 0.16588, 1.4400
        - 0.18337, 1.3140
        - 0.13659, 1.5611
      * - loop margin at codes 0, -32, +31
        - 2.964, 2.985, 2.989
        - 3.391, 3.429, 3.410
        - 2.542, 2.557, 2.562
      * - fstab dev_pct at codes 0, -32, +31 (%)
        - 0.495, 0.546, 0.460
        - 0.479, 0.528, 0.446
        - 0.531, 0.592, 0.491
      * - model amp_err_pct, swing_v
        - 2.69, 0.4331
        - 2.12, 0.4281
        - 2.93, 0.4406
      * - trimac down_pct, up_pct, step_pct, monotonic
        - -3.936, 4.656, 0.158, 1
        - -4.043, 4.795, 0.162, 1
        - -3.792, 4.461, 0.153, 1
      * - trimac load_kohm, lsb_ff, centre_ff, tank_centre_ff
        - 22.38, 2.235, 180.3, 818.7
        - 17.92, 2.392, 188.1, 850.4
        - 23.01, 2.072, 172.6, 792.6
      * - trimac pd_bank_ua, latch_errors, hold_drop_mv
        - 0.0020, 0, 5.4
        - 0.00015, 0, 7.4
        - 0.0352, 0, 61.1
      * - trim error_pct; codes for 4.9, 5.0, 5.1 nH
        - 0.068; 7, 0, -7
        - 0.062; -3, -10, -16
        - 0.045; 20, 12, 4
      * - trim at the corner's supply and temperature, codes -32 and +31: swing (V), f (GHz)
        - 0.4228, 0.4309; 2.6174, 2.4015
        - 0.4210, 0.4270; 2.5803, 2.3605
        - 0.4299, 0.4364; 2.6536, 2.4429

   wake at ss_cold at code +31: 121.16 ns; pd at ff_hot at codes -32 and +31: 1.194 and
   1.178 uA. The fstab runs at tt and ss_cold at the extreme codes are outside the sign-off
   (``--corner`` replaces a row's corners); they show ff_hot's drift the largest at each code.
   Bench times, one run at a time: osc 99, 77 and 108 s; trim 230, 291 and 291 s (4.9 minutes
   at the two extreme corners, where the search needs three confirmation runs beside the
   centre's); trimac 13, 21 and 12 s; model 208, 217 and 245 s; fstab about 150, 180 and 200 s
   a run; loop 5 to 12 s; wake at ss_cold 132 s; pd 8 to 16 s.

The osc bench read a tank that was still settling from its release
   osc released PD_N at 2 ns with no kick and read the swing over 105 to 140 ns. The tank
   only grows from the solver's noise, so its first 60 ns ran idle at 10 ps steps, and once
   running, the swing kept drifting while the bias and gate nodes settled: at tt, with the
   latch as ideal sources (``ngspice`` by hand on the osc deck of ``signoff sim``, swing as
   half the peak-to-peak in 20 ns windows), 0.4360 V at 60 to 80 ns, 0.4209 V at 140 to 160
   ns and 0.4171 V at 320 to 380 ns, and the tail units' lowest Vds 0.1686, 0.1645 and
   0.1568 V, still falling at 400 ns. The same deck from the running operating point (PD_N
   held high, the latch held open, 1 mA for 0.2 ns into TANK) read 0.4207 V at 15 to 20 ns and
   0.4200 V at 125 to 135 ns, and 0.1556 and 0.1550 V of tail Vds: it moves 0.17 % in 120
   ns. The release deck's drift is its start's, so it read a point on the way, with 0.0103 V
   more tail headroom at tt than the running tank; by 320 to 380 ns its swing lies 0.7 %
   below the op-started one while its tail Vds still falls, so the two had not met by 400 ns,
   and which state a release ends in after microseconds is not run here.
   osc now starts from the running operating point with the kick, as fstab and the trim bench
   do, and runs 30 ns, paced from 26 ns; the swing, stress and headroom figures are read over
   22.5 to 30 ns. Start-up from power-down stays with the wake and restart benches. ``signoff
   sim`` on main 89e7859 (one bench at one corner, outside the repository), code 0, against the
   release deck of build/b/r3: tt 0.42185 V, 2.5002 GHz, tail 0.1557 V (0.42176 V, 2.49999 GHz,
   0.1659 V); ss_cold 0.4183 V, 2.4609 GHz, 0.1711 V (0.4193 V, 2.46054 GHz, 0.1834 V); ff_hot
   0.4274 V, 2.5395 GHz, 0.1294 V (0.4281 V, 2.53953 GHz, 0.1366 V) (the last two at 40 ns,
   read over 30 to 40 ns). The frequencies agree within 0.02 %, the swings within 0.3 %; the
   tail headroom over the ten mismatch samples at tt is now 0.1535 to 0.1744 V against its
   0.145 V (40 ns deck), and M2's drain-source peak rises by 1 % (1.166 V at tt). The model
   bench runs the same deck for its comparison: 2.78 % at tt on the 40 ns deck and 2.67 % on
   the 30 ns one in the sign-off run of f1d9181 (2.69 %). A run takes 51 s at tt against 94 to
   100 s (ngspice by hand, two at once): the osc bench's 13 runs and the model bench's six
   comparison runs (three of them the tail fault's) save about 14 single-thread minutes.

CI took 40 minutes, the restart bench its longest run
   ``.ci/run`` in a fresh clone of 4de72aa on this machine (8 cores, empty HOME): 2381 s of
   wall time, SIGNOFF PASS on all three configurations. The sign-off starts the runs in the
   order of the rows that need them, the locked rows first, so the three restart runs (five
   releases each) started 12 minutes in and ran 17 to 19 minutes beside the others: the spec
   check took 1847 s. The faults then took 493 s, since the tail fault reruns the model bench
   at three corners, two at a time (218 to 270 s a run). The sum of the runs' wall times was
   210.5 minutes, against about 130 minutes summed from single runs of each bench while working
   (an estimate): with eight runs on eight cores each run took 1.4 to 1.7 times its time alone
   (restart at tt 1040 s against 609 s).
   The rows of the longest runs (restart, trim, the extreme-code fstab and wake) now stand
   first among the project's rows, and the restart bench runs its four pulses as two runs
   side by side, each from the supply ramp with two pulses: pair 1 of 0.5 and 2 ns, pair 2 of
   15 and 300 ns, the deck's pair parameter set by the rows' ``at``, and each row the worst of
   both. The deck saves its pulse count as v(npulses), which grebe.restart checks the record
   against. ``signoff sim`` of the restart bench at tt on f1d9181 (two runs at once, nothing
   else running): 100.81 and 100.83 ns after 0.5 and 2 ns, 100.94 and 101.09 ns after 15 and
   300 ns, as the single run's 100.81, 100.83, 100.92 and 101.09 ns; swing at READY 0.354 and
   0.356 % (0.354 %); 8.1 and 8.5 minutes, 36 828 and 42 247 time points against the single
   run's 63 533, so the bench costs about a quarter more CPU time for a longest run of about
   half. CI now also prints the CPU time of every process that ``make test`` ran.
   ``.ci/run`` in a fresh clone of f1d9181 (empty HOME, this machine): 1742 s of wall time, the
   spec check 1283 s (the restart runs started 8 to 9 minutes in and ended by 19), the faults
   423 s, SIGNOFF PASS on all three configurations; the runs' wall times add up to 180.6
   minutes and ``make test`` took 181.7 CPU-minutes, so the runs' slowing under load is CPU
   time too, not waiting. The wall time meets its 30 minutes; the 150 bench minutes stay
   missed and stand in ``signoff/pending`` (ci_cpu_minutes). fstab then stopped repeating its
   own point: at ss_cold that point is the low-supply cold crossing and at ff_hot the
   high-supply hot one, so the deck writes the own run for both, as it already did for the
   reference at tt, and makes five runs at every corner and at both extreme codes (four of
   its 28 transients saved). ``signoff sim`` of fstab at each corner reads the same
   frequencies to the last digit. ``.ci/run`` in a fresh clone of 7f7d4ec (with that change
   and the shared deck text of grebe.spice) gave the same values table to the last digit, in
   1863 s and 192.8 CPU-minutes: the spec check 1362 s and the faults 460 s, the machine about
   6 % slower than on the run before. The wall time therefore sits at its 30 minutes, above it
   on this run, and stands in ``signoff/pending`` (ci_wall_seconds) beside the CPU time.

CI took 42 minutes on a slower day: ngspice's trtol in mixed decks
   ``.ci/run`` in a fresh clone of 1587050 (empty HOME, this machine, the code of f1d9181 but
   for documents and the shared deck text) took 2530 s of wall time and 265.2 CPU-minutes,
   where f1d9181 had taken 1742 s and 181.7 the day before; the values table was the same to
   the last digit, so the machine, not the code, was slower. By the points in the runs' raw
   files, the whole-circuit benches took 4.4 ps steps on the running tank where the osc deck
   takes 9 ps at the same tolerances. Taking blocks out of the wake deck (comparator, divider,
   converter, each alone, 100 ns at tt) left the step at 4.3 to 6.4 ps, and adding one XSPICE
   adc_bridge on a static node to the osc deck halved its step (2634 points in 24 ns became
   5547): ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE 'A' device (its
   log says "Reducing trtol to 1 for xspice 'A' devices"), a truncation-error bound seven
   times tighter. The wake, restart and active benches hold such devices (their bench logic
   and the sequencer's d_cosim bridges) and now ``set xtrtol=7``, the analog benches' value.
   ``signoff sim`` at tt: wake 102.23 -> 102.59 ns, period error 0.0130 -> 0.0139 %, the
   swing at READY 0.4274 -> 0.4229 V (gear's numerical loss at 9 ps, as in Frequency
   readings); restart pair 1, 100.83 -> 101.14 ns and swing at READY 0.354 -> 0.251 % of the
   settled swing, both read in the same run; active 1.893 -> 1.914 mA; wake's time points
   halved. Each wake-up moves later by 0.2 to 2.7 ns over the sign-off's runs, the
   conservative side: the numerical loss slows the tank's growth a little.
   Every absolute frequency is now read over the paced window's last 1.75 ns, at least three
   periods, in place of 3 ns and five: over the 72 osc, fstab and trim runs of the sign-off
   run of 1587050, the first 1.5 ns of each 3 ns window read within 0.0024 % of the whole
   (within 0.0017 % for 2 ns). The osc and fstab runs end 1.25 ns sooner (28.75 and 18.75 ns)
   and the trim bench's transistor runs 3.75 ns sooner (18.75 ns, read from 16.5 ns, at least
   four periods). At tt: f_typ 2.50022 -> 2.50020 GHz, f_stab 0.4950 -> 0.4960 %, swing
   0.4218 -> 0.4212 V, trim_error 0.068 -> 0.065 %.
   ``.ci/run`` in a fresh clone of a928a99 (empty HOME, this machine, the same day): 1837 s of
   wall time (spec check 1251 s, faults 541 s), 181.1 CPU-minutes, 179.5 minutes of bench
   runs against 263.7 (restart 78.8 -> 41.4, wake 48.7 -> 27.6, active 10.8 -> 6.1, fstab
   29.7 -> 22.1, trim 26.1 -> 16.2, osc 19.6 -> 16.0), SIGNOFF PASS on all three
   configurations; the README, datasheet and review table quote it. The spec check keeps the
   eight cores busy to its last minutes, so its wall time follows the CPU time; the faults
   take two model runs in turn, since the tail fault's three runs share two cores. The wall
   time stays 37 s over its 30 minutes and the CPU time over its 150 minutes
   (``signoff/pending``). ``.ci/run`` in a fresh clone of a468c58 (the model bench's fix
   below, a deck comment and documents) gave the same values table to the last digit in
   1753 s (spec check 1208 s, faults 500 s) and 172.4 CPU-minutes: the same code moves by
   about 5 % from run to run.

The model bench compared a fit at the run's IREF with transistors at 50 uA
   Rerunning the model bench with IREF off 50 uA (``signoff sim --at iref=55u``, for the
   datasheet's reference-current range) gave model_amp 12.8 % at tt: the fit followed the
   run's 55 uA (model swing 0.475 V), but the comparison run still read 0.421 V, the 50 uA
   swing. The comparison deck is the osc bench's body under the run's header, and the body's
   own ``.param iref=50u`` (and ``.param trim=0``) came after the header and overrode the
   run's value. The sign-off runs at 50 uA and code 0, so its figures were right. The model
   bench now leaves those two default lines out of the body, as the header already gives
   them (tests/test_model.py checks the deck's last iref).
