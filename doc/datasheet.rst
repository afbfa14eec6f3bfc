==================
divshare datasheet
==================

1. Description
==============

divshare reads one pixel column of a low-light CMOS image sensor on IHP SG13G2. The pixel's
sg13_hv pMOS follower drives the column line against a cascoded 5 uA source. A folded-cascode
switched-capacitor amplifier on sg13_lv, with its output cascodes gain-boosted, amplifies the
column step by 16 or 64 after an autozero. A passive network of five 1 pF MIM capacitors and
sg13_hv switches averages 2, 4 or 8 reset samples and as many signal samples by binary charge
sharing, and then subtracts the signal mean from the reset mean. An sg13_hv pMOS follower with
its well on its output drives the result into the 1 pF sampling capacitor of a later ADC. A
SystemVerilog sequencer at 50 MHz times every switch through kit standard-cell buffers and
level shifters. There is no trim, so every offset is untrimmed.

The amplifier's input pair takes VREF on its non-inverting gate through a switch that opens
with autozero, onto 68 unit capacitors and one fixed 5 x 5 um capacitor, which together match the
capacitance of the summing node. The reference's
noise and kT/C are then one constant over the line, which the subtraction removes, and the
gate current of the two thin-oxide gates droops both alike. The column source's gate is held
in the same way from the autozero release to the end of the line, so the bias tree's noise
does not reach the column either. In the reset phase a clamp limits the amplifier output
259.8 to 299.2 mV above VOREF over the five corners (clamp bench, the CI run of commit fb96a1b, schematic),
so that a pixel that overflows during the reset samples reads as a large signal and not
black. The clamp is a loop of its own, compensated by a Miller capacitor with a nulling
resistor. A transmission gate takes that network off the amplifier output while CLAMP is low,
so the amplify phase does not carry its 150 fF.

The block diagram below shows the chain and the sequencer that times it.

::

              VDDH                                 VDD                          VDDH
               |                                    |                            |
    sense   [col_source] gate held per line  [col_amp] Cin 64 Cu           [out_buffer]
    node -> [pixel_sf] --COL--(2 pF line)--> Cf Cu / 4 Cu  --AOUT--> [cms_net] --X--> OUT --> ADC load
    (bench)                                  VREF held per line  |    5 x 1 pF, hv switches
                  [bias_tree] <-- IREF 10 uA       ^ AZ, G64 [out_clamp]   ^ CMS0..CMS8 at VDDH
                   biases, VREF, VOREF, VCM        |          ^ CLAMP  [level_shifter] x 10
                                                   +------ [cms_sequencer] <-- CLK 50 MHz

The result at the network output is VCM + D, where D is the reset mean minus the signal mean of
the amplifier output. Light lowers the sense node, the column follows it down and the inverting
amplifier output rises from its reset level, so the result falls below VCM as light grows.

2. Ports
========

The top level divshare.sp has the ports below. pixel_sf belongs to the pixel array and is
placed by the benches.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - COL
     - inout
     - at most 2.4 V
     - column line, driven by the pixel follower
   * - OUT
     - out
     - about VCM + D + 1.05 V
     - buffer output into the ADC sampling load
   * - IREF
     - in
     - 10 uA into the pin
     - bias current
   * - VDD, VDDH, VSS
     - supply
     - 1.08 to 1.32 V, 3.0 to 3.6 V, 0 V
     - core, pixel and buffer supplies
   * - G64
     - in
     - 0 or VDD
     - static gain select, high for gain 64
   * - AZ
     - in
     - 0 or VDD
     - autozero of the amplifier, high to autozero
   * - CMS0 to CMS8
     - in
     - 0 or VDD
     - network switches, high to close, each through a level shifter
   * - CLAMP
     - in
     - 0 or VDD
     - output clamp enable, high through the reset samples
   * - BUSY
     - in
     - 0 or VDD
     - line in progress; the column source's gate is held while BUSY is high and AZ low

The network switch lines are assigned as follows.

.. list-table::
   :header-rows: 1

   * - Line
     - Switch
   * - CMS0
     - amplifier output to the share bus (track)
   * - CMS1 to CMS5
     - share bus to holders C1 to C5
   * - CMS6
     - C1 to C5 (subtraction)
   * - CMS7
     - output node to VCM (output reset); its inverse drives the half-size dummy
   * - CMS8
     - share bus to the output node (transparent state for DC sweeps)

3. Signal levels
================

The levels below are design values at 1.08 V and 3.0 V, the worst supplies.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
   * - sense-node reset (bench)
     - 0.85 V
   * - VREF, summing node
     - 0.35 V
   * - VOREF, amplifier output reset
     - 0.40 V
   * - amplifier full scale
     - 0.40 to 0.66 V
   * - VCM, network output reset
     - 0.70 V

4. Operating modes and line timing
==================================

The sequencer reads the CMS order and the gain at the start of each line, so every line can
take its own mode. The table gives the line time of each mode from start to the end of the
ADC sampling window. The specification limits order 8 at gain 64 to 30 us and order 2 at gain
16 to 8 us. A further state, set by the transparent input while the sequencer is idle,
connects the share bus straight to the output node for DC sweeps.

.. list-table::
   :header-rows: 1

   * - CMS order
     - Gain 64
     - Gain 16
   * - 2
     - 542 cycles, 10.84 us
     - 305 cycles, 6.10 us
   * - 4
     - 814 cycles, 16.28 us
     - 405 cycles, 8.10 us
   * - 8
     - 1358 cycles, 27.16 us
     - 605 cycles, 12.10 us

The sequencer counts 20 ns cycles from the cycle after start. The table gives the windows of
the two modes that the specification names. Order 4 uses the same windows with four slots.

.. list-table::
   :header-rows: 1

   * - Window
     - Order 8, gain 64
     - Order 2, gain 16
   * - pixel reset, column settling, autozero
     - 100 cycles (autozero), 130 to the first slot
     - 75 cycles (autozero), 90 to the first slot
   * - reset samples
     - 8 slots of 68 cycles
     - 2 slots of 25 cycles
   * - transfer and column settling
     - 80 cycles
     - 60 cycles
   * - signal samples
     - 8 slots of 68 cycles
     - 2 slots of 25 cycles
   * - subtraction
     - 20 cycles
     - 15 cycles
   * - buffer settling into the ADC load (sample high)
     - 40 cycles
     - 40 cycles
   * - line
     - 1358 cycles, 27.16 us
     - 305 cycles, 6.10 us

From reset until the first subtraction, the output reset stays closed while the sequencer is
idle, so the output node does not float at power-up. The output reset opens as the subtraction
window starts, and the subtraction switch closes two cycles later. After a line the subtraction
switch stays closed until the next line, and the output reset closes two cycles into that line.

The first line after power-up charges the holders from 0 V. The line bench prints its error
apart (error_first_o2g16_mv, 0.32 mV at tt in the CI run of commit 88f4516, with col_amp extracted and the other
blocks schematic).

In a slot the track switch and one holder switch close at cycle 0. The holder opens at cycle
56 (gain 64) or 13 (gain 16), which is the sampling instant, and the track switch one cycle
later. Up to three share pulses of two cycles follow. The first starts three cycles after the
holder opens, and each pulse ends one cycle before the next pulse or the next slot starts. The
reset mean ends on C1 and the signal mean on C5, which sits between its bus node
and the output node.

At gain 16 the track lasts 13 cycles, and it recovers only part of the kick, up to 100 mV,
that the holder connecting at the slot's start gives the amplifier output. The held levels
then differ from the settled output, and a sample taken one slot early or late moves the
line bench's result by only a few tenths of a mV. The gain-16 CMS result is judged by the
whole-chain row for order 2 at gain 16, and the sequencer's slot windows are judged at every
order and gain by the sequencer bench, whose levels are ideal.

5. Performance
==============

5.1 Specification
-----------------

The table below holds every row of the specification and the project's own rows, with the worst
figure over the corners and mismatch samples, where it was found, and the netlist or model it
comes from. It is generated by `tclsh tcl/results.tcl` from the sign-off run it names.

.. results: generated by tcl/results.tcl; do not edit by hand

Run: .ci/run on a clean clone of commit fb96a1b, 2026-12-23, empty HOME, eight cores, 31.1 minutes of wall time (403 passed, 0 failed; SIGNOFF PASS for signoff/col_amp.toml and signoff/divshare.toml).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin (%)
     - Unit
     - Where
     - Status
     - Netlist
   * - column gain at 16, deviation from nominal, extracted core
     - at most 2
     - 0.64816
     - 67.6
     - %
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 64, deviation from nominal, extracted core
     - at most 4
     - 2.5004
     - 37.5
     - %
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 16 under capacitor and device mismatch
     - at most 2
     - 0.54468
     - 72.8
     - %
     - tt sample 4
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 64 under capacitor and device mismatch
     - at most 4
     - 1.7052
     - 57.4
     - %
     - tt sample 7
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - settling to 0.1% of own final value after a 250 mV output step, gain 16
     - at most 400
     - 371.23
     - 7.2
     - ns
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - settling to 0.1% of own final value after a 250 mV output step, gain 64
     - at most 1500
     - 1175.7
     - 21.6
     - ns
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column amplifier loop phase margin, worst over reset, gain 16 and gain 64 with lightest and heaviest loads
     - at least 60
     - 61.966
     - 3.3
     - deg
     - ff_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - order-8 CMS output against reset mean minus signal mean, staircase input
     - at most 2
     - 0.85566
     - 57.2
     - mV
     - ff_cold
     - met on the schematic
     - schematic
   * - order-8 CMS staircase error under capacitor and switch mismatch
     - at most 2
     - 0.44029
     - 78.0
     - mV
     - tt sample 7
     - met on the schematic
     - schematic
   * - whole chain, order 8, gain 64: CMS result against reset mean minus signal mean
     - at most 2
     - 0.28456
     - 85.8
     - mV
     - tt
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - whole chain, order 8, gain 64: CMS result against reset mean minus signal mean
     - at most 2
     - 0.86504
     - 56.7
     - mV
     - ff_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - line time, order 8 at gain 64, whole chain
     - at most 30
     - 27.161
     - 9.5
     - us
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - line time, order 2 at gain 16, whole chain
     - at most 8
     - 6.101
     - 23.7
     - us
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - power from vdd and vddh over a line, pixel current included
     - at most 0.45
     - 0.43072
     - 4.3
     - mW
     - tt
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - chain nonlinearity over a 15 mV sense-node swing at gain 16, stepped DC sweep
     - at most 0.1
     - 0.011071
     - 88.9
     - % FS
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - noise referred to the column input, gain 64, order 8; estimate from .noise weighted by the CMS transfer function
     - at most 60
     - 26.926
     - 55.1
     - uV rms
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - stretch: the same noise at 30 uV rms
     - at most 30
     - 26.926
     - 10.2
     - uV rms
     - ff_hot
     - met on the schematic (stretch)
     - col_amp extracted, other blocks schematic
   * - real-number model against transistors on the order-8 CMS output
     - at most 2
     - 1.1531
     - 42.3
     - mV
     - tt
     - met on the schematic
     - model against col_amp extracted, other blocks schematic
   * - self-checking sequencer bench around the real-number model: failed checks
     - at most 0
     - 0
     - 
     - 
     - tt
     - met
     - RTL and the network model in Icarus
   * - Icarus reset test: outputs unknown after reset
     - at most 0
     - 0
     - 
     - 
     - tt
     - met
     - RTL and the network model in Icarus
   * - sequencer through the kit's OpenROAD flow: routing violations
     - at most 0
     - 0
     - 
     - 
     - tt
     - met
     - RTL through the OpenROAD flow
   * - worst setup slack over the slow and fast corners, 5% derate
     - at least 0
     - 11.996
     - 
     - ns
     - tt
     - met
     - RTL through the OpenROAD flow
   * - worst hold slack over the slow and fast corners, 5% derate
     - at least 0
     - 0.08
     - 
     - ns
     - tt
     - met
     - RTL through the OpenROAD flow
   * - pixel overflowing during the reset samples, order 2 at gain 64 and at gain 16: signal mean above reset mean at the network output
     - at least 100
     - 313.08
     - 213.1
     - mV
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - whole chain, order 2, gain 16: lit line less dark line at the network output over the column step, deviation from 16
     - at least -2, at most 2
     - -1.7289
     - 13.6
     - %
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column fixed-pattern noise, order 8 at gain 64: sigma of the dark line over mismatch samples, referred to the column input by the nominal gain
     - at most 20
     - 3.7997
     - 81.0
     - uV
     - tt, sigma of 8 samples
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - output clamp holding the amplifier output at gain 64, 0.05 pF and 1.3 pF of load: peak-to-peak ringing over its last 0.6 us
     - at most 1
     - 0.0508
     - 94.9
     - mV
     - ss_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - output clamp loop cut at its follower gate while it holds the amplifier output at gain 64, 0.05 pF and 1.3 pF of load
     - at least 45
     - 49.805
     - 10.7
     - deg
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - gain booster loop crossover over the main loop crossover, each booster in every switch state and load
     - at least 1
     - 1.172
     - 17.2
     - 
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic

The drawn column amplifier alone, signoff/col_amp.toml:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Margin (%)
     - Unit
     - Where
     - Status
     - Netlist
   * - column gain at 64, deviation from nominal, on the extracted col_amp with Cin and Cf in common centroid
     - at most 4
     - 2.5004
     - 37.5
     - %
     - ff_hot
     - met
     - col_amp extracted

.. end of results

signoff writes "met on the schematic" for every row whose bench holds any block simulated from
its schematic. The stretch row for noise (30 uV rms) is printed and gates nothing, and it is met
at every corner. The margin is the worst figure's distance to its limit in per cent of the
limit; the thinnest are the main and booster loops' phase margin (3.3 %), power (4.3 %),
settling at gain 16 (7.2 %) and the line time at order 8 (9.5 %).

5.2 Power
---------

The line bench measures the mean power of each supply over one order-8 gain-64 line from start
to strobe, with the pixel's column current and the 10 uA bias current included. The figures
below are from the CI run of commit fb96a1b at tt (col_amp extracted, other blocks schematic).
The figures leave out the sequencer, which is shared by every column of the array.

.. list-table::
   :header-rows: 1

   * - Supply
     - Power
   * - VDD (core, 1.2 V at tt)
     - 0.281 mW
   * - VDDH (pixel, bias and buffer, 3.3 V at tt)
     - 0.150 mW
   * - total
     - 0.431 mW (limit 0.45 mW)

5.3 Noise
---------

The noise figure is an estimate from .noise of the amplify phase weighted by the CMS transfer
function, plus the kT/C of sampling, sharing, the output reset and the ADC load, referred to
the column input. ngspice has no periodic noise analysis, so no figure here comes from a
transient with noise. In the estimate the held reference and the held column-source gate sit
on bench paths of at most 100 GOhm, made noiseless, at their transient levels, and the output
clamp sits on the amplifier output with CLAMP low, as in the amplify phase. The table gives
the figures of the CI run of commit fb96a1b at tt and at the two corners that bound the
stretch row's margin.

.. list-table::
   :header-rows: 1

   * - Source (uV rms)
     - tt
     - ss_hot
     - ff_hot
   * - pixel follower and row select
     - 12.1
     - 13.8
     - 14.1
   * - column amplifier
     - 18.6
     - 22.0
     - 22.0
   * - column source
     - 5.0
     - 5.6
     - 6.0
   * - bias tree
     - 0.9
     - 1.0
     - 1.1
   * - output clamp
     - 0.01
     - 0.02
     - 0.07
   * - kT/C of sampling, sharing, output reset and ADC load
     - 2.0
     - 2.4
     - 2.4
   * - total, order 8
     - 22.8
     - 26.7
     - 26.9
   * - plain CDS, same gap
     - 41.9
     - 47.1
     - 49.3
   * - order 2
     - 32.3
     - 36.9
     - 37.9
   * - order 4
     - 26.3
     - 30.5
     - 30.9

Over the five corners the order-8 figure lies between 20.2 uV (ff_cold) and 26.9 uV (ff_hot).
The bench also prints a budget by device after the order-8 weighting, with the fingers of an
extracted device added under the device's schematic name and each split into its 1/f part and
its white part (thermal and gate shot noise). The devices above 1.5 uV at tt and ss_hot are
below, from the same run.

.. list-table::
   :header-rows: 1

   * - Device
     - tt total
     - tt 1/f
     - tt white
     - ss_hot total
     - ss_hot 1/f
     - ss_hot white
   * - pixel follower M1, 8/0.5 um
     - 11.45
     - 9.67
     - 6.13
     - 12.97
     - 11.18
     - 6.57
   * - input pair M2 (summing node), 66/0.44 um
     - 9.95
     - 9.03
     - 4.18
     - 11.59
     - 10.81
     - 4.18
   * - input pair M1 (held reference), 66/0.44 um
     - 9.94
     - 9.03
     - 4.15
     - 11.57
     - 10.80
     - 4.15
   * - fold sink MN2, 48/1 um
     - 6.86
     - 6.13
     - 3.07
     - 7.85
     - 7.07
     - 3.40
   * - fold sink MN1, 48/1 um
     - 6.85
     - 6.12
     - 3.07
     - 7.81
     - 7.03
     - 3.39
   * - column source XM1, 4/4 um
     - 4.98
     - 2.44
     - 4.34
     - 5.60
     - 3.00
     - 4.73
   * - top mirror MP2, 18/0.75 um
     - 4.56
     - 4.10
     - 2.00
     - 5.99
     - 5.50
     - 2.39
   * - top mirror MP1, 18/0.75 um
     - 4.55
     - 4.10
     - 1.98
     - 5.98
     - 5.50
     - 2.36
   * - row select M2, 4/0.45 um
     - 3.89
     - 1.15
     - 3.72
     - 4.59
     - 1.70
     - 4.26
   * - nMOS booster input Q1, Q2
     - 1.91 each
     - 1.48
     - 1.20
     - 2.61 each
     - 2.09
     - 1.56

The plan set targets at tt that sum to 24 uV (input pair 12, pixel follower 15, column source
10, row select 5, fold sinks 6, top mirror 5, the rest 4), so that ss_hot could stay under
30 uV. The follower, the column source and the row select meet theirs at tt. The pair
(14.1 uV for both devices), the top mirror (6.4 uV for both) and the fold sinks (9.7 uV for
both) do not. A longer sink no longer matches the bias leg that sets VBN for every nMOS source
of col_amp (design failures, section 12), and more pair area adds gate shot noise at ff_hot. The worst corner is ff_hot, where the pair's white part grows
with the shot noise of its gate current. The same spectra weighted for plain CDS with the same
gap between the last reset and the first signal sample, and for orders 2 and 4 at the same
sample spacing, show what the averaging buys (third plot below).

5.4 Offsets
-----------

There is no trim, so every offset is untrimmed. The network's dark offset (cms bench, every
sample at the reset base) is 0.085 mV at tt in the CI run of commit fb96a1b. The amplifier's
autozero cancels its own input offset, and the subtraction of the two means removes the step
at its release (75.0 mV at tt in the same run).

A dark line is a line in which the pixel transfers no charge, so the sense node keeps its reset
level through the signal samples, and its network output is the chain's black level. The line
bench runs one at order 8 and gain 64 from power-up, and one at order 2 and gain 16 after a
first dark line, as the lit lines run, and prints each referred to the column input by the
nominal gain (dark_o8g64_uv, dark_o2g16_uv). The table below is from the CI run of commit
fb96a1b (col_amp extracted, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Order 8, gain 64 (uV at the input)
     - Order 2, gain 16 (uV at the input)
   * - tt
     - not the chain's, see below
     - not the chain's, see below
   * - ss_hot
     - 73.9
     - 19.4
   * - ss_cold
     - 10.4
     - -1.1
   * - ff_hot
     - 48.5
     - -13.4
   * - ff_cold
     - -8.6
     - -47.4

At tt the line bench's sense node falls by 0.16 mV/us, which the chain's devices do not draw,
so the tt figures describe the bench and not the chain's black level. The same dark line over
eight mismatch samples at tt reads 3.6 to 13.7 uV.

Column fixed-pattern noise is the spread of the black level from column to column. The dark
bench runs the order-8 gain-64 dark line over eight mismatch samples at tt, and row
column_fpn_o8g64 holds its sigma at the column input to 20 uV, a third of the 60 uV noise
limit. In the CI run of commit fb96a1b the sigma is 3.80 uV. The order-2 gain-16 line gave
9.3 uV over the same eight samples in a signoff sim of commit 46df0e0 at tt, outside CI.

5.5 Chain gain
--------------

The chain gain of a mode is the lit line's network output less the dark line's, over the
column step between them, with COL read ahead of the planned holds as the held levels are. It
is read at the network output, ahead of the buffer, and the dark line takes out the offset and
any drift the column has with no charge. The line bench prints gain_o8g64 and gain_o2g16 with
their deviation from the nominal gain, and row chain_gain16 holds the gain-16 figure within
2 %. The figures are from the CI run of commit fb96a1b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Order 8, gain 64
     - Order 2, gain 16
   * - tt
     - 63.06 (-1.47 %)
     - 15.84 (-1.00 %)
   * - ss_hot
     - 62.46 (-2.40 %)
     - 15.72 (-1.73 %)
   * - ss_cold
     - 63.10 (-1.41 %)
     - 15.86 (-0.87 %)
   * - ff_hot
     - 62.05 (-3.04 %)
     - 15.78 (-1.40 %)
   * - ff_cold
     - 63.05 (-1.49 %)
     - 15.89 (-0.69 %)

At tt the gain decks of the model bench give 63.04 and 15.93 in the same run, so a line keeps
the gain at 64 within 0.03 % and loses 0.57 % at 16, where the 13-cycle track does not recover
all of the holder's kick. Every gain-64 figure stays inside the 4 % of row gain64.

5.6 Plots
---------

The plots are made by `make plots` from the sign-off run named in their titles, with col_amp
from its extracted layout and the other blocks from their schematics. The first shows one
order-8 gain-64 line at tt. The amplifier output steps through the staircase of the reset and
signal samples, dips as each holder connects, and the network output falls from VCM to VCM + D
at the subtraction.

.. image:: line_o8g64_tt.png

The second shows the gain error at both gains and the input-referred noise over the five
corners.

.. image:: gain_noise.png

The third shows the noise at orders 2, 4 and 8 beside plain CDS over the corners, all from the
noise bench's spectra of the same run.

.. image:: noise_orders.png

6. Real-number model
====================

rtl/model holds a real-number SystemVerilog model of the chain, one module a block, driven by
the same sequencer RTL. Its parameters come from block simulations at the corner being run, in
the model bench, and none is typed in. The table gives each module's equations.

.. list-table::
   :header-rows: 1

   * - Module
     - Behaviour
     - Parameters from
   * - pixel_sf_model
     - COL = COL0 + g (FD - FD0) + dCOL(t), where dCOL(t) = dCOL up to the autozero release
       and dCOL exp(-(t - t_az) / tau_c) after it
     - DC sweep of the follower into the column source, fitted over 20 mV about the line's
       sense-node level; dCOL is the transistor line's COL less the static follower 10 ns ahead
       of the release, less its mean ahead of the planned holds, and tau_c an exponential fitted
       to that excess from 100 ns after the release to the first track
   * - col_amp_model
     - after the autozero release, the output settles with a single pole of time constant
       (1 + R) / (2 pi GBW) and a slew limit towards V0 - G (COL - COL0), where
       G = R / (1 + (1 + R) / A0) and A0 follows the output level
     - closed-loop gains and the autozero levels from the gain bench's decks, A0 at 0.40, 0.53
       and 0.66 V from the open-loop deck, slew and the settling time constant from the settle
       deck
   * - cms_net_model
     - holders follow the bus while tracked, shares take the charge-weighted mean, and the
       subtraction gives VCM + a (V(C1) - V(C5)) + b
     - attenuation a and offset b from the cms bench's staircase and dark decks
   * - out_buffer_model
     - OUT = shift + k X
     - the same two decks

Each sampling and sharing, and the autozero release, adds a kT/C draw from a seeded generator,
so a run repeats. The model bench runs the block decks and the transistor order-8 gain-64 line
side by side, then the model on the sense-node waveform of that line, and compares the network
output ahead of the strobe. In the CI run of commit fb96a1b at tt the model read -199.72 mV and
the transistors -198.57 mV (col_amp extracted, other blocks schematic), 1.15 mV apart against
the limit of 2 mV. The column is still settling when autozero releases, 0.39 mV above the
follower's static level, with a time constant of 157 ns. The model carries this settling, so
its held levels lie within 2.43 mV of the transistors' with nothing subtracted, with a mean
offset of -1.16 mV; with a static column the same run places them 25.5 mV below, 26.8 mV at
worst. What remains follows the part of COL's recovery after each slot's track switch closes
that has not finished at the hold, which the model does not carry. The parameters of that run are below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
   * - pixel follower gain
     - 0.7376
   * - closed-loop gain at 64, from the gain deck
     - 63.037
   * - closed-loop gain at 16, from the gain deck
     - 15.931
   * - open-loop gain at 0.40, 0.53 and 0.66 V
     - 75.2, 76.6 and 78.1 dB
   * - capacitor ratio R at gain 64 and 16
     - 63.64 and 15.971
   * - GBW
     - 83.1 MHz (settling time constant 124 ns)
   * - slew rate
     - 4.38 V/us
   * - autozero level and release step
     - 0.3503 V and 75.0 mV
   * - output drift after the release
     - 0.2 uV/us
   * - network attenuation a and offset b
     - 1.00001 and 0.085 mV
   * - buffer gain k
     - 0.9943
   * - column settling at the autozero release, dCOL, and its time constant tau_c
     - 0.39 mV and 157 ns

Records too long for CI run on the model. `make model-records` sweeps stepped lines over the
whole amplifier output range at both gains and orders 2, 4 and 8 and writes doc/model_records.rst,
which holds its results and names the run its parameters came from. The sweeps start from the
amplifier output once the column has settled after the release.

7. Sequencer
============

rtl/cms_sequencer.sv is synthesisable SystemVerilog. Its self-checking testbench (the seq bench)
runs it with the network model through every order at both gains and checks each switch's
windows against the phase plan, break-before-make between switches that share a node, the
strobe, busy and the model's result against the applied reset mean minus signal mean within
0.5 mV. An Icarus reset test counts outputs that are unknown after reset. Two planted slips of
the sequencer (a wrong entry of the target table and a slot held twice) are caught by the
bench. The sequencer goes through the kit's stock OpenROAD flow by flow/flow.tcl on a die of
141.12 um square, and is timed at the slow and fast corners with a 5 % derate. In the CI run of commit 88f4516 it
placed 367 cells and routed with 0 violations, with a worst setup slack of 12.00 ns
and a worst hold slack of 0.080 ns.

8. Layout
=========

col_amp is drawn by layout/col_amp.tcl with the kit's Magic device generators and signs off in
signoff/col_amp.toml with zero DRC errors and an LVS match. It takes 34,927 um^2. Cin and the
four feedback units form one common-centroid array of 4 x 17 units inside a ring of dummies
on VSS, and the summing node is one TopMetal1 sheet over the active units. The input pair, the
fold sinks and the top mirror are drawn as halves in ABBA order, and each gain booster sits
beside the cascode it drives, with its compensation capacitor under it. The held reference's
68 units and the autozero capacitor's 32 units are plain arrays, and the held reference's 5 x 5 um
capacitor sits beside the autozero delay capacitor.

.. image:: col_amp_layout.png
