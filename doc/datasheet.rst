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
259.9 to 299.2 mV above VOREF over the five corners (clamp bench, the CI run of commit 88f4516, schematic),
so that a pixel that overflows during the reset samples reads as a large signal and not
black. The clamp is a loop of its own, compensated by a Miller capacitor with a nulling
resistor.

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

Run: .ci/run on a clean clone of commit 88f4516, 2026-12-22, empty HOME, eight cores, 20.8 minutes of wall time (348 passed, 0 failed; SIGNOFF PASS for signoff/col_amp.toml and signoff/divshare.toml).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - Netlist
   * - column gain at 16, deviation from nominal, extracted core
     - at most 2
     - 0.70212
     - %
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 64, deviation from nominal, extracted core
     - at most 4
     - 2.5541
     - %
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 16 under capacitor and device mismatch
     - at most 2
     - 0.60548
     - %
     - tt sample 4
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column gain at 64 under capacitor and device mismatch
     - at most 4
     - 1.8757
     - %
     - tt sample 3
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - settling to 0.1% of own final value after a 250 mV output step, gain 16
     - at most 400
     - 350.6
     - ns
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - settling to 0.1% of own final value after a 250 mV output step, gain 64
     - at most 1500
     - 1295
     - ns
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - column amplifier loop phase margin, worst over reset, gain 16 and gain 64 with lightest and heaviest loads
     - at least 60
     - 64.689
     - deg
     - ff_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - order-8 CMS output against reset mean minus signal mean, staircase input
     - at most 2
     - 0.85132
     - mV
     - ff_cold
     - met on the schematic
     - schematic
   * - order-8 CMS staircase error under capacitor and switch mismatch
     - at most 2
     - 0.44029
     - mV
     - tt sample 7
     - met on the schematic
     - schematic
   * - whole chain, order 8, gain 64: CMS result against reset mean minus signal mean
     - at most 2
     - 0.27926
     - mV
     - tt
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - whole chain, order 8, gain 64: CMS result against reset mean minus signal mean
     - at most 2
     - 0.9634
     - mV
     - ff_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - line time, order 8 at gain 64, whole chain
     - at most 30
     - 27.164
     - us
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - line time, order 2 at gain 16, whole chain
     - at most 8
     - 6.1047
     - us
     - tt
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - power from vdd and vddh over a line, pixel current included
     - at most 0.45
     - 0.43063
     - mW
     - tt
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - chain nonlinearity over a 15 mV sense-node swing at gain 16, stepped DC sweep
     - at most 0.1
     - 0.043792
     - % FS
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - noise referred to the column input, gain 64, order 8; estimate from .noise weighted by the CMS transfer function
     - at most 60
     - 46.845
     - uV rms
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - stretch: the same noise at 30 uV rms
     - at most 30
     - 46.845
     - uV rms
     - ss_hot
     - missed on the schematic (stretch)
     - col_amp extracted, other blocks schematic
   * - real-number model against transistors on the order-8 CMS output
     - at most 2
     - 1.2094
     - mV
     - tt
     - met on the schematic
     - model against col_amp extracted, other blocks schematic
   * - self-checking sequencer bench around the real-number model: failed checks
     - at most 0
     - 0
     - 
     - tt
     - met
     - RTL and the network model in Icarus
   * - Icarus reset test: outputs unknown after reset
     - at most 0
     - 0
     - 
     - tt
     - met
     - RTL and the network model in Icarus
   * - sequencer through the kit's OpenROAD flow: routing violations
     - at most 0
     - 0
     - 
     - tt
     - met
     - RTL through the OpenROAD flow
   * - worst setup slack over the slow and fast corners, 5% derate
     - at least 0
     - 11.996
     - ns
     - tt
     - met
     - RTL through the OpenROAD flow
   * - worst hold slack over the slow and fast corners, 5% derate
     - at least 0
     - 0.08
     - ns
     - tt
     - met
     - RTL through the OpenROAD flow
   * - pixel overflowing during the reset samples, order 2 at gain 64 and at gain 16: signal mean above reset mean at the network output
     - at least 100
     - 312.03
     - mV
     - ss_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - output clamp holding the amplifier output at gain 64, 0.05 pF and 1.3 pF of load: peak-to-peak ringing over its last 0.6 us
     - at most 1
     - 0.0512
     - mV
     - ss_cold
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - output clamp loop cut at its follower gate while it holds the amplifier output at gain 64, 0.05 pF and 1.3 pF of load
     - at least 45
     - 50.638
     - deg
     - ff_hot
     - met on the schematic
     - col_amp extracted, other blocks schematic
   * - gain booster loop crossover over the main loop crossover, each booster in every switch state and load
     - at least 1
     - 1.0906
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
     - Unit
     - Where
     - Status
     - Netlist
   * - column gain at 64, deviation from nominal, on the extracted col_amp with Cin and Cf in common centroid
     - at most 4
     - 2.5541
     - %
     - ff_hot
     - met
     - col_amp extracted

.. end of results

signoff writes "met on the schematic" for every row whose bench holds any block simulated from
its schematic. The stretch row for noise (30 uV rms) is printed and gates nothing.

5.2 Power
---------

The line bench measures the mean power of each supply over one order-8 gain-64 line from start
to strobe, with the pixel's column current and the 10 uA bias current included. The figures
below are from the CI run of commit 88f4516 at tt (col_amp extracted, other blocks schematic).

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
the contributions at tt from the CI run of commit 88f4516.

.. list-table::
   :header-rows: 1

   * - Source
     - Input-referred noise (uV rms)
   * - pixel follower
     - 20.2
   * - column amplifier
     - 29.7
   * - column source
     - 14.2
   * - bias tree
     - 2.8
   * - output clamp
     - 0.1
   * - kT/C of sampling, sharing, output reset and ADC load
     - 2.1
   * - total, order 8
     - 38.8
   * - plain CDS, same gap
     - 64.8
   * - order 2
     - 51.7
   * - order 4
     - 43.5

The same spectra weighted for plain CDS with the same gap between the last reset and the first
signal sample, and for orders 2 and 4 at the same sample spacing, show what the averaging buys
(second plot below). On the extracted col_amp each finger of a device is a device of its own,
so the bench's list of the largest devices splits the input pair into its fingers.

5.4 Offsets
-----------

There is no trim, so every offset is untrimmed. The network's dark offset (cms bench, every
sample at the reset base) is 0.085 mV at tt in the CI run of commit 88f4516. The amplifier's autozero cancels its own
input offset, and the release of the autozero moves its output by 82.2 mV, which the
subtraction of the two means removes.

5.5 Plots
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
     - COL = COL0 + g (FD - FD0)
     - DC sweep of the follower into the column source, fitted over 20 mV about the line's
       sense-node level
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
output ahead of the strobe. In the CI run of commit 88f4516 at tt the model read -170.68 mV and the transistors -171.88
mV (col_amp extracted, other blocks schematic), 1.21 mV apart against the limit of 2 mV. The
model's held levels sit 84.0 mV below the transistors', because the column drifts after the
autozero release and the static pixel model does not carry that drift; with that common offset
taken off they agree within 4.2 mV. The parameters of that run are below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
   * - pixel follower gain
     - 0.7045
   * - closed-loop gain at 64, from the gain deck
     - 63.002
   * - closed-loop gain at 16, from the gain deck
     - 15.924
   * - open-loop gain at 0.40, 0.53 and 0.66 V
     - 73.6, 75.0 and 76.5 dB
   * - capacitor ratio R at gain 64 and 16
     - 63.72 and 15.972
   * - GBW
     - 74.4 MHz (settling time constant 139 ns)
   * - slew rate
     - 1.76 V/us
   * - autozero level and release step
     - 0.3503 V and 82.2 mV
   * - output drift after the release
     - 3.78 uV/us
   * - network attenuation a and offset b
     - 1.00001 and 0.085 mV
   * - buffer gain k
     - 0.9943

Records too long for CI run on the model. `make model-records` sweeps stepped lines over the
whole amplifier output range at both gains and orders 2, 4 and 8 and writes doc/model_records.rst,
which holds its results and names the run its parameters came from.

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
signoff/col_amp.toml with zero DRC errors and an LVS match. It takes 33,880 um^2. Cin and the
four feedback units form one common-centroid array of 4 x 17 units inside a ring of dummies
on VSS, and the summing node is one TopMetal1 sheet over the active units. The input pair, the
fold sinks and the top mirror are drawn as halves in ABBA order, and each gain booster sits
beside the cascode it drives, with its compensation capacitor under it. The held reference's
68 units and the autozero capacitor's 32 units are plain arrays, and the held reference's 5 x 5 um
capacitor sits beside the autozero delay capacitor.

.. image:: col_amp_layout.png
