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

Clock path
----------

sine2cmos does not toggle at 0.15 V peak at ss_cold
   At ss_cold Vthn + |Vthp| is about the supply, so the self-biased inverter sits in weak
   inversion with a gain of about 0.5 a stage at 2.5 GHz, and CK toggles only above about
   0.40 V of swing. Three NMOS stages with rhigh loads had gain but too little and lopsided
   output swing; separately biased NMOS and PMOS gates drifted with rectification.

CK4 duty 46.4 %
   In the TSPC stage the output rises two gates after its input but falls after one. The
   pull-up and the discharge device were widened against the pull-down stack, for 49.2 % at
   tt.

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
