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
with autozero, onto 68 unit capacitors, as many as the summing node carries. The reference's
noise and kT/C are then one constant over the line, which the subtraction removes, and the
gate current of the two thin-oxide gates droops both alike. The column source's gate is held
in the same way from the autozero release to the end of the line, so the bias tree's noise
does not reach the column either. In the reset phase a clamp limits the amplifier output 0.26 to
0.30 V above VOREF (clamp bench, CI run of commit dd312dc, schematic), so that a pixel that overflows during the reset samples reads as a large
signal and not black.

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
     - 0.90 V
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
apart (error_first_o2g16_mv, 0.28 mV at tt in the CI run of commit dd312dc, with col_amp
extracted and the other blocks schematic).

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

The plot below shows one order-8 gain-64 line at tt, taken from the CI run on commit 2515a13 by
`make plots`, with col_amp from its extracted layout and the other blocks from their
schematics. The amplifier output steps through the staircase of the reset and signal samples,
dips as each holder connects, and the network output falls from VCM to VCM + D at the
subtraction.

.. image:: line_o8g64_tt.png

The figures are in the README's results tables, which name the run that made them and the
netlist of each row. The noise figure is an estimate from .noise of the amplify phase weighted
by the CMS transfer function, plus the kT/C of sampling, sharing, the output reset and the ADC
load. In that estimate the held reference and the held column-source gate sit on noiseless
bench paths at their transient levels. The output clamp sits on the amplifier output with
CLAMP low, as in the amplify phase, and adds 0.03 uV at tt and 0.07 uV at ff_hot (noise
bench, col_amp extracted, other blocks schematic). At tt the pixel follower gives 20 uV, the
amplifier 30 uV, the column source 14 uV and the bias tree 3 uV, in quadrature 39 uV. On the
extracted col_amp each finger of a device is a device of its own, so the five largest devices
that the bench names split the input pair into its fingers.

6. Layout
=========

col_amp is drawn by layout/col_amp.tcl with the kit's Magic device generators and signs off in
signoff/col_amp.toml with zero DRC errors and an LVS match. It takes 33,880 um^2. Cin and the
four feedback units form one common-centroid array of 4 x 17 units inside a ring of dummies
on VSS, and the summing node is one TopMetal1 sheet over the active units. The input pair, the
fold sinks and the top mirror are drawn as halves in ABBA order, and each gain booster sits
beside the cascode it drives, with its compensation capacitor under it. The held reference's
68 units and the autozero capacitor's 32 units are plain arrays.

.. image:: col_amp_layout.png
