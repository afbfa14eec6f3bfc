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
     - the pair's other gate sits on VREF held on 68 Cu, the summing node's own capacitance,
       so both gates droop alike, and autozero is a T-switch: 0.08 pA net at tt, 0.26 pA at
       ff_hot
   * - settle16 of 660 to 890 ns
     - the settle bench drove the input through 20 kOhm and the 2 pF line, so it timed the
       line's charging and not the amplifier
     - the settle bench drives the line through 50 Ohm with a 1 ns edge (219 ns at tt)
   * - VOREF 2.9 to 17.4 mV off 200 ns after a 0.3 V step on a 1 pF holder
     - the 5 uA follower recovers with a time constant of about 72 ns at tt
     - a 10 uA tail and a 16 um pair: 0.05 to 0.82 mV (VCM was already within 0.013 mV, with
       its 40 uA follower)
   * - gain64 of 4.60 % at ss_hot and 3.29 % at ff_hot once the drift was gone
     - the fold sinks, the top mirror and the nMOS booster's input device Q2 left saturation
       at 125 C; 63.6 dB open loop at ss_hot
     - cascodes MC1/MC2 at 30 um and MPC1/MPC2 at 45 um for a low VGS, a 12 um top mirror,
       wider level shifts and booster pair: 71.3 dB and 2.13 % at ss_hot (three recorded
       steps: 2.51, 2.55, 2.13 %)
   * - the open-loop copy of the gain bench found no operating point beside the two
       closed-loop amplifiers, and the output-floor search failed for mismatch sample 3
     - the floating summing and held nodes of three amplifiers in one operating point, and a
       floor search that started every level from scratch
     - the open-loop copy runs in an ngspice of its own, and the floor search steps down from
       0.53 V, each level from the one before; a search that finds no floor fails the run
   * - both gain boosters had 27 to 58 deg of phase margin
     - their non-dominant poles (fold node, 1 uA level shifts, 4 um-long mirror loads) sat near
       100 MHz against crossovers of 61 to 149 MHz
     - CBN and CBP on the booster outputs, level shifts at 4 uA, 1 um and 2 um mirror loads:
       61 to 69 deg on the schematic, the boosters 1.07 to 1.33 times as fast as the main
       loop
   * - the main loop in autozero with the heavy load had 57 deg at ss_cold
     - the two halves of the autozero T-switch in series, weak near 0.35 V at 1.08 V
     - SAZ and SH at 3 um, SAZO at 6 um: 64.5 deg
   * - the output sat 38 mV higher after the autozero release with the column source's gate
       held
     - the hold switch's channel charge on the 1 pF hold capacitor
     - a half-size dummy in antiphase: 5.6 mV
   * - the column line stayed uncharged and the amplifier sat at its floor for a whole line
     - the column source's gate was held from power-up, so it started at VDDH
     - the gate tracks while the sequencer is idle and through autozero, and is held only from
       the autozero release to the end of the line (BUSY port)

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
     - the T-switch leaves the summing-node switch with no voltage across it, and the held
       reference gets a path of its own whose source moves with each resistance step:
       46.1 uV at ff_hot
   * - noise of 233 uV at tt against 60 uV
     - VREF comes from a current-fed divider through a small pMOS, filtered near 500 kHz,
       and reaches the output with the full noise gain of 65
     - VREF is sampled onto a hold capacitor with autozero, so its noise and kT/C are one
       constant over the line: 66.9 uV at tt
   * - noise of 66.9 uV at tt with VREF held
     - the reference current's noise, copied into the column current by the bias legs
       (54 uV)
     - the column source's gate is held from the autozero release too: 39.0 uV at tt
   * - the amplifier output drifted by 16 mV/us in the noise bench's transient, and its level
       differed by 43 mV between runs
     - the bench-only DC paths to 0 V sources drained the held gate during the transient
     - the transient runs without the bench-only paths
   * - the hold-level search of the noise bench diverged at 1e11 Ohm
     - the held reference's source kept its offset when the path grew tenfold
     - its offset is scaled with each resistance step
   * - with the output clamp in the noise bench's column, the bench failed at tt with no
       sum_current_pa printed
     - ngspice's notes, merged into one pipe with its buffered output, landed inside a
       printed line
     - the bench reads ngspice's output and its messages as two streams
   * - with the output clamp in the column, the operating point missed the transient output
       level by 132 mV at ff_hot (15 mV once each step kept its best op)
     - at 1 TOhm ops for hold levels 2 mV apart landed up to 60 mV apart, and some fell back
       to a transient op with OUT at a rail; without the clamp the last of ten ops had come
       within 5 mV
     - the paths stop at 100 GOhm, where the spread is a few mV, each step keeps its op
       closest to the transient level, and an op off by more than 0.1 V moves no held
       source: 0.02 mV at tt, ss_hot and ff_hot

5. Output clamp
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - enabling the clamp lowered the amplifier output by 2.5 mV, and every reset sample of
       the order-8 line sat 2 mV lower
     - the clamp's tail and followers hung on VBP, VBPC and VBN, and its switched tail kicked
       VREF
     - the clamp biases itself from one static copy of VBN, its tail is always on, and CLAMP
       only releases the hold on the sink's gate
   * - the clamp loop rang by 76 to 124 mV with 0.1 pF on the output
     - too little compensation of the two-stage loop under a light load
     - a 25 fF Miller capacitor: 0.05 mV or less at every corner
   * - a normal output 90 mV under the clamp level sat 0.44 mV lower at ff_hot
     - the 6 um sink leaked about 28 nA at 125 C
     - a 4 um sink and the clamp level 35 mV under VCM: 0.16 mV
   * - a 0.7 pA overflow did not clip the line bench's amplifier
     - the follower's gate adds to the 1.5 fF sense node
     - 1 nA at gain 64 and 4 nA at gain 16, which read -0.4 mV and 67 mV at tt without the
       clamp
   * - the clamp loop had 10.9 to 22.0 deg of phase margin (14.9 deg at tt with 1.3 pF),
       crossing over at 16 to 71 MHz, once the stability bench measured it
     - the sink carries about 3 uA while it holds OUT (75 uS at tt), which puts the output
       pole near 9 MHz with 1.3 pF, under the crossover. The follower output sa (30 uS on
       about 9 fF) and the mirror node da (26 uS on about 19 fF) sit at 0.2 to 0.5 GHz
     - a 150 fF Miller capacitor (10 um square) in series with a 60 kOhm rppd nulling
       resistor (0.5 um by 120 um): 60.3 deg at tt, 57.3 at ss_hot, 69.3 at ss_cold, 50.6
       at ff_hot and 61.6 at ff_cold, all at 1.3 pF, crossing over at 7 to 39 MHz
   * - a larger Miller capacitor alone (56, 100 and 150 fF) still left the clamp loop short
       of 45 deg with 1.3 pF: 32.1 deg at tt, 30.0 at ff_cold and 36.0 at ss_cold with 150 fF
     - the crossover fell to 11 to 16 MHz, still near the output pole, and the Miller zero
       moved down into the right half plane (about 77 MHz with 150 fF)
     - the nulling resistor below
   * - a nulling resistor with the smaller capacitors was short too: 15 or 30 kOhm with
       25 fF gave at most 18.9 deg at tt, and 56 fF gave 36.3 deg at tt with 60 kOhm and 44.3
       at ff_cold with 120 kOhm, where the light load fell to 36.4 deg at 74 MHz
     - with 56 fF the heavy-load crossover stayed near 17 MHz, and 120 kOhm's zero lifted
       the light-load crossover toward the sa and da poles
     - 150 fF with 60 kOhm, as in the phase-margin row above (100 fF with 60 kOhm gave
       49.0 deg at tt and was not run at the other corners)
   * - settle16 read 402.9 ns at ss_hot against 400 ns once the settle bench loaded the
       amplifier as the chain does in its first reset sample (210 to 299 ns at the other
       corners, settle64 1300 ns at ss_hot; commit 89f9b8a, col_amp extracted)
     - the Miller capacitor and its nulling resistor stayed on the amplifier output with
       CLAMP low, their far side at VSS through MGD, and added about 150 fF to every amplify
       phase. The bench's 1 pF and 0.3 pF had left the clamp and the network's switches out
     - a transmission gate (nMOS 1/0.13 um on CLAMP, pMOS 2/0.13 um on its inverse) between
       OUT and the capacitor: settle16 371 ns and settle64 1176 ns at ss_hot, clamp loop
       49.8 deg at worst (ff_hot)

6. col_amp layout
=================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS widths short (MT 60 um against 72)
     - integer division in the finger width
     - the finger width is computed in floating point
   * - pMOS drain strips open
     - the Metal2 extension stopped 15 nm short of the generator's strip
     - the extension reaches 0.3 um into the finger
   * - 123 pSD.i and pSD.j errors
     - the guard ring came 0.4 um from the diffusion
     - the guard ring kept 0.6 um off
   * - M1.b and M2.b on fingers under 0.6 um, and on 0.2 um-long multi-finger devices
     - the generator's gate contacts too close to the strips and to each other
     - the generator's wider gate contact options and joined gates for those devices
   * - M3.c1 and V3.c1
     - Via2 and Via3 at the ends of the bars had no end cap
     - the bars run 0.25 um past their end vias
   * - the stability bench stopped on the extracted col_amp
     - the extraction gives each finger of M2 a card of its own, drain and source in either
       order, so six cards had their gate on X
     - every finger of one device is cut, and cards that are no fingers of one device fail
   * - on the extracted col_amp the pMOS booster crosses over at 0.88 to 0.99 times the
       autozero main loop, with 56.6 deg at ff_cold
     - the booster's nets run along the trunks of the whole device row
     - CC at 32 Cu slows the autozero loop (0.95 to 0.99); open, listed in signoff/pending

7. Measurement
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - a sequencer holding slot 3 twice passed the cms and line benches (0.12 and 0.09 mV)
     - the expected result came from the input at the instants where the holders opened
     - the expected result comes from the deck's levels (cms) or the amplifier output (line)
       at the holds the plan names, and the network's holds are only counted
   * - a one-entry slip of the sequencer's table moved the result by only 2.1 mV
     - neighbouring slots 17 mV apart
     - a staircase whose signal levels mirror the reset shape with other steps: every
       one-sample slip moves the result by at least 4.375 mV
   * - a good cms error of 0.049 mV was refused
     - signoff's check for a missing unit prefix
     - as_printed on both benches
   * - order-8 samples fell 10 to 17 % short of the staircase steps at the holds
     - the amplifier output was still settling after each step and after the holder kick
     - steps three cycles after the previous hold, 1.1 times the cms steps
   * - a dead amplifier read as a perfect dark line (0.42 mV at tt)
     - with the expected result taken at the amplifier output, a line with the output at its
       floor agrees with itself
     - a sample below 0.20 V or within 0.15 V of VDD fails the line; a first bound at the 0.30 V
       floor stopped the ss_hot line at a 0.296 V reset sample which the CMS error judges
   * - with the chain's load on each amplifier the settle bench found no operating point and
       fell over to a transient one, at ss_hot with the holders left floating and at tt,
       ss_cold and ff_cold with the ADC capacitor left floating
     - the open holders C2 to C5 and the ADC's sampling capacitor float behind off switches
     - the deck states their starting levels with .ic, 0.45 V for the holders and 1.75 V,
       the buffer's output level, for the ADC capacitor
   * - in the CI run of commit fb96a1b the cms bench's decks at tt, ss_cold, ff_cold and in
       every mismatch sample, the line decks at tt and the model bench's transistor decks at
       tt start from a transient operating point after failed gmin and source stepping
     - not traced; the other benches' logs show no such fall-back
     - open; the figures of those decks meet their rows, and the tt dark line above is the one
       known to move with it


8. Stability bench
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the main loop read a loop gain of -8.7e3 at 100 Hz at ss_cold in autozero
     - the bench source in series with VREF moved the OTA's common mode too
     - the main loop is cut at M2's gate on the summing node
   * - gain-64 heavy margin read 13 deg low
     - the servo's 0.1 uS outweighed the 41 fF feedback unit up to 400 kHz
     - the servo drive passes a 1 GOhm, 1 F low-pass
   * - the main loop read +62 deg of phase at 10 Hz at the fast corners
     - the 1e9 H break inductor passed 16 pS into the floating summing node
     - a 1e12 H inductor and sweeps from 1 kHz
   * - the boosters read 3 to 6 deg low
     - a replica with its drain on its source doubled the gate capacitance on the fold node
     - the replica's terminals sit on voltage copies of the cut device's nets
   * - the pMOS booster read 8 deg while a kick rang with a damping of 0.36
     - cut at the cascode gate, the loop kept a passive round trip of -0.8 through that
       gate's capacitance
     - each booster is cut at its own input gate on the fold node
   * - no operating point for the booster loops once col_amp was re-sized, and none in the
       bias tree's heavy case with the amplifier in autozero
     - six amplifiers with floating nodes in one operating point, and an autozero amplifier
       next to the cut bias tree
     - one ngspice a case, and the heavy case holds the amplifier at gain 16 with the 4 Cu
       that autozero hangs on VOREF as a bench capacitor

9. CI time
==========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - line bench runs of 5.5 to 6.9 minutes a corner in a whole CI run
     - four ngspice a line bench, two of them overflow decks with a normal line each, on a
       machine that signoff already loads with four jobs
     - one overflow deck with one overflowing line at each gain; the normal reading with the
       clamp in place is shown by the other lines of the bench
   * - CI took 1780 s of its 30-minute aim on eight cores (commit 3b97dc5), with line bench runs
       of up to 463 s (ss_cold)
     - the dark lines added two ngspice to every line bench, and the column fixed-pattern rows
       ran both dark decks in each of their eight mismatch samples
     - the mismatch samples run the order-8 gain-64 dark line alone; the gain-16 dark line
       stays in the line bench at every corner
   * - CI took 1866 s of its 30-minute aim on eight cores (commit fb96a1b), against 1618 s for
       commit c40a748, with line bench runs of 363 to 437 s
     - the settle bench now carries the chain's load on each amplifier, so its run at ss_hot
       takes about 51 s alone against 30 s, at five corners and again in the tail_half_width
       fault. A line bench alone at tt took 262 s with the switched clamp and 270 s without
       it, so the rest is the spread between whole runs
     - open

10. Real-number model
=====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the model's result read 0.09 mV against -171.8 mV of the transistors at tt
     - the sense-node table handed to the testbench had its header on two lines, so the
       testbench stopped reading at the second and the sense node stayed at 0 V
     - one header line; the table reader is now fed what ngspice writes
   * - the pixel follower's gain was fitted at 0.86 to 0.94 V, while the line's sense node
       sits near 0.68 V after the reset switch releases it
     - the sweep range was taken from the sense-node reset level of the bench
     - a DC sweep from 0.5 to 1.0 V, fitted over 20 mV about the mean sense-node level of the
       transistor line; the model then read 1.15 mV from the transistors at tt
   * - the model bench's open-loop deck failed on an operating-point probe of an extracted
       device
     - the test for a schematic col_amp matched any subcircuit after col_amp, because a Tcl
       regular expression takes the greediness of its first quantifier for the whole
       expression, and pixel_sf's XM2 followed
     - the subcircuit is cut out line by line (bench::subckt), with tests for a later
       subcircuit that has an XM2
   * - the model's held levels sat 84.0 mV below the transistors' at tt (87.1 mV at worst)
     - COL was still settling by 1.32 mV when autozero released, and the static pixel model
       did not carry it
     - the pixel model carries the column's settling after the release (1.32 mV and 348 ns at
       tt), measured from the transistor line by the model bench: the held levels then lie
       within 3.76 mV with nothing subtracted (signoff sim at tt of commit 2226683, no
       samples). The 4.3 mV spread left follows COL's unfinished recovery after each track
       switch closes, which the model does not carry

11. Sequencer bench
===================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - the cms bench's staircase has reset levels 5 and 6 mV apart, too close for a slot held
       twice to move the bench's result by twice its 0.5 mV tolerance
     - the staircase was made for the 2 mV row of the cms bench
     - the sequencer bench keeps the pattern with every two levels at least 17 mV apart

12. Noise toward the stretch row
================================

The stretch row asks for 30 uV rms at every corner, and stood at 38.8 uV at tt and 46.8 uV at
ss_hot. Each attempt below was run with the noise bench at the corners named (signoff sim, no
mismatch samples), with col_amp extracted where the text says so and from its schematic
otherwise. The figures are estimates from .noise weighted by the CMS transfer function.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt and figures
     - What it showed
     - Kept or not
   * - 1: input pair 66/0.44 um (W/L kept, 4.8 times the area), pixel follower 4/1 um, row
       select 2.5/0.45 um, column source and its replica 4/4 um, sense-node reset 0.85 V:
       24.9 uV at tt and 29.6 uV at ss_hot (col_amp extracted)
     - met at ss_hot by 1.3 %; the top mirror (8.3 uV a device at ss_hot) and the fold sinks
       (7.7 uV a device) now stood beside the pair
     - kept
   * - 2: fold sinks 72/1.5 um and top mirror 18/0.75 um together: 29.0 uV at ss_hot
       (schematic)
     - gain64 3.85 % at ss_hot, open-loop gain 65 dB, a fold device 57 mV into triode; the
       sinks at 1.5 um no longer match the 1 um leg in bias_tree that sets VBN, and that leg
       also biases every other nMOS source of col_amp
     - sinks back to 48/1 um
   * - 3: top mirror 18/0.75 um alone, row select 4/0.45 um: 27.4 uV at ss_hot (schematic)
     - gain64 1.87 % at ss_hot, the mirror's Vds - Vdsat margin better than at 12/0.5 um
     - kept
   * - 4: input pair 78/0.52 um: 26.5 uV at ss_hot and 27.7 uV at ff_hot against 27.4 and
       28.2 uV at 66/0.44 um (schematic)
     - at ff_hot the pair's white part rises to 7.6 uV a device, the shot noise of its gate
       current, so more area buys little there while settle64 and the gate current grow
     - not kept
   * - 5: pixel follower at the same 4 um^2 but shorter, 6.3/0.63 um then 8/0.5 um: 27.1 uV at
       ff_hot and 26.5 uV at ss_hot (schematic)
     - a higher gm lowers the follower's white part and the column source's current noise
       at COL
     - 8/0.5 um kept
   * - result, with the held reference's added capacitor below: 20.0 to 26.7 uV, worst at ff_hot, 22.6 uV
       at tt (col_amp extracted, commit 145fa8b)
     - the stretch row is met at every corner
     - see the datasheet for the budget by device
   * - with the 66/0.44 um pair the net summing-node current reached 1.09 pA at ff_hot and
       0.67 pA at ff_cold against the 0.5 pA budget (gain bench, col_amp extracted)
     - the pair's gate current grew with its area to about 130 pA a gate, and the held
       reference's 68 units no longer matched the summing node closely enough
     - a fixed 5x5 um capacitor CHT added on vrh: 0.095 pA at ff_hot, 0.04 pA at ff_cold (a
       4x4 um one gave 0.39 pA)
   * - the stability bench's main loop at gain 64 with the heavy load found no operating point
       at ff_cold with the larger pair, and read a loop gain below one at 1 kHz
     - the servo's 1 TOhm path carries the pair's gate current, and the operating point from
       scratch failed over to a transient one
     - nodesets at the servo's targets for every amplifier state; the same case then reads
       104.7 deg, and tt is unchanged
   * - the order-8 dark line reads 1430 uV at the column input at tt, against 3.6 to 13.7 uV in
       the eight mismatch samples at tt and -8.6 to 74 uV at the other corners (CI run of
       commit fb96a1b; 1427 uV in that of commit c40a748), and the datasheet gave the tt
       figures as the chain's black level
     - the bench's floating sense node falls by 0.16 mV/us through the line, and no device of
       the chain draws that current (0.14 fA at the same levels). In the run of commit
       fb96a1b every line deck at tt logs failed gmin and source stepping and a transient
       operating point, and no deck at another corner or in a mismatch sample does. After
       such a fall-back ngspice keeps about gmin on floating nodes, which would draw such a
       current; no run here has tested that
     - open in the line bench. The datasheet marks the tt cells as the bench's and not the
       chain's; the chain gain takes the dark line off the lit one, so its figure is not moved
