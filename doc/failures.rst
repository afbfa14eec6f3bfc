===============
Design failures
===============

Each failure met while building the first chain is listed with its cause and the fix, or
marked open where no fix has landed. Figures are from schematic simulations at the corner named.

1. Column amplifier
===================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - pMOS-side gain booster gave 1 to 3 dB
     - its nMOS input pair's output sat below its tail
     - nMOS source followers shift the booster inputs down
   * - nMOS-side booster pMOS pair near triode (VSD 0.13 V)
     - body effect too small to raise VSG
     - the pair's well is tied to VDD
   * - -186 deg loop phase at crossover
     - long-L booster and cascode devices put a pole on the fold node
     - short cascodes and small booster inputs
   * - slow 0.3 mV tail on VREF at gain 64
     - the parked feedback units were parked on VREF and kicked it
     - the parked units sit on VSS
   * - 41 deg phase margin in autozero with the bus-only load
     - unity feedback with the lightest load
     - a 28 Cu compensation capacitor on OUT during autozero, grounded while amplifying
   * - 36 deg phase margin at gain 16, ss_cold
     - weak transmission gates near 0.5 V in the feedback path
     - wider feedback and gain-select gates
   * - operating point failed to converge
     - the compensation capacitor's node floated while amplifying
     - it is grounded through a switch on the inverted autozero phase
   * - summing-node drift of -229 uV/us at tt and -745 uV/us at ff_hot
     - gate tunnelling of the thin-oxide input pair, 10 to 30 times the 0.5 pA budget
     - open
   * - settle16 of 660 to 890 ns
     - the settle bench drove the input through 20 kOhm and the 2 pF line, so it timed the
       line's charging and not the amplifier
     - the settle bench drives the line through 50 Ohm with a 1 ns edge (219 ns at tt)
   * - VOREF and VCM 1.5 to 5.6 mV off 200 ns after a 1 pF kick
     - the 5 uA reference followers can sink or source only 5 uA
     - open

2. CMS network and output buffer
================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - about 3.9 mV injected at each opening of a bus switch, and the floating bus swung by
       150 to 300 mV
     - 1 um bus switches
     - 0.6 um bus switches
   * - OUT moved by about +1.2 mV when the subtraction switch closed
     - the subtraction switch's channel charge had no twin
     - a dummy on n1 driven with the output reset
   * - dark offset of -2.8 to -3.6 mV
     - the half-size dummy on OUT closed before the output reset opened, because the level
       shifter rises in 0.2 ns and falls in 0.9 ns
     - four kit delay cells in the dummy's path (two were not enough at ff_hot)
   * - the half-size dummy over-compensated by +1.35 mV
     - OUT floats on a few fF, and the slow edge of the reset switch sends most of its charge
       to VCM
     - the n1 dummy widened to 0.5 um, which returns the excess onto C1
   * - about 1 mV less injection on C5 than on C1
     - C5's bottom plate returns through the output reset switch
     - a 3.1 kOhm rppd return under C1 matching the switch's on-resistance
   * - CMS gain attenuated by 0.5 to 0.8 %
     - parasitics on n5 and OUT
     - a smaller follower, the n5 wire over the shield, a minimum transparent switch and a
       6 fF bootstrapped trim capacitor
   * - the cms bench took 10 to 12 minutes at tt
     - the trapezoid clock's breakpoints
     - a sine clock with a 5 ns time step, as in the line bench
   * - dark offset of 4.5 mV at tt in one run, 0.2 mV in the next
     - the network output was read 2 ns before the strobe on a 5 ns time grid, so the kick of
       the ADC switch opening, coupled through the shield, leaked into the reading
     - the output is read 10 ns before the strobe in the cms and line benches
   * - the cms bench still took 7.5 minutes at ss_cold in a whole sign-off run
     - both cases, with 20 level shifters, in one ngspice run on a loaded machine
     - the staircase and the dark case run as two ngspice runs side by side
   * - the first cms deck stopped at once
     - brace expressions in the tran command of a control section
     - numbers in the control section

3. Sequencer and level shifter
==============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the co-simulation started twice and the second start found no ports
     - a .tran card and a run command in batch mode
     - one tran command in the control section and no .tran card
   * - 26 s of run time for each 500 ns of the sequencer
     - XSPICE cuts the transient tolerance to 1, and a 1 ns time step
     - option xtrtol=7, a 5 ns time step and no input buffers
   * - the level shifter stopped flipping at ss_cold with VDDH 3.6 V below VDD 0.95 V
     - 2 um pull-downs against the latch pull-ups
     - 6 um pull-downs against 1 um-long pull-ups, which flip down to VDD 0.85 V
   * - break-before-make lost on the output node at the start of a line
     - the output reset rose in the cycle in which the subtraction switch fell
     - the output reset rises two cycles into the line

4. Whole chain
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the line bench ran over 20 minutes at tt
     - a trapezoid clock sets four breakpoints a cycle, about 1,100 time points a microsecond
       over some 290 PSP devices
     - a sine clock with a 4 ns time step, and the order-8 line and the gain-16 lines in two
       ngspice runs side by side
   * - the line bench stopped at once
     - brace expressions in the tran command of a control section
     - numbers in the control section
   * - the amplifier output sat at 0.15 V after autozero in the first line from power-up
     - the 5 uA column source was still charging the line and Cin when autozero released
     - the first line starts 3.5 us after power-up
   * - linearity of 0.65 % FS with the first step 1.2 mV short
     - 0.4 us steps did not let the pixel follower settle the line, so every sample but the
       first lagged by the same amount
     - 1.2 us steps (0.016 % FS at tt)
   * - the amplifier saturated at its floor in every line at ss_hot (D read as -26 mV)
     - a 0.95 V sense-node reset put COL at 2.47 V at 3.0 V, so the column source lost its
       headroom and COL still crept up when autozero released
     - sense-node reset at 0.90 V, the bottom of its range
   * - line time withheld at every corner: ADC load 0.8 to 4 mV from its final value
     - the load was read after the strobe, with the injection of its own sampling switch
     - the load and the amplifier output are read 10 ns ahead of the gate edge that ends
       their window
   * - order-2 and order-4 lines at gain 16 missed by 2.5 to 10.6 mV
     - a track or share through C5 returns its charge through VCM; the 5 uA VCM follower
       had not recovered the dip by the end of a 13-cycle gain-16 track, so C5 kept it
       (21.6 pF on VCM made it worse: the follower then recovered more slowly still). Part of
       the miss was the reading of the output on the strobe, listed below.
     - a 40 uA VCM follower with 5.4 pF (order-4 gain-16 error 0.30 mV at tt)
   * - the output node floated up to 2.4 V at power-up and the first line's reset kicked VCM
     - the output reset was open from reset until the first line
     - the sequencer keeps the output reset closed while idle until the first subtraction
   * - the first gain-16 line after power-up read 4.2 mV off at tt, and the order-2 line
       4.8 mV at ss_cold
     - the measurement: the network output was read at the strobe, on the kick of the ADC
       switch opening
     - the output is read 10 ns before the strobe (0.32 mV and 0.14 mV)
   * - order-8 line at ss_hot read D as -26 to -40 mV, the amplifier at its floor
     - a 0.45 um reset device in the sense-node model leaked the node back up at 125 C, so COL
       crept up after autozero
     - a 2 um reset device in the sense-node model
   * - the noise bench found no operating point in the amplify phase
     - op from scratch falls into the bias tree's zero-current state, and the input pair's
       gate current through the 1 TOhm paths rails OUT
     - node voltages of the transient seed the op, which is solved with 1 GOhm paths and
       stepped up to 1 TOhm, the hold level found by secant steps
   * - no noise figure at ff_hot
     - the off autozero switch leaks about 16 pS, comparable to the 1 TOhm paths, and the
       amplify-phase DC solution has several branches
     - open
   * - noise of 233 uV at tt against 60 uV
     - VREF comes from a current-fed divider through a small pMOS, filtered near 500 kHz,
       and reaches the output with the full noise gain of 65
     - open
