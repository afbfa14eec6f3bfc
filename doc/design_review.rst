=====================
divshare design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by breaking it with concrete cases. The table below
holds each failing case, its severity, the fix that went into the plan or the design, and the
bench that covers it. The figures are from the schematic netlists in the sign-off run named in
section 5, at tt and at the worst corner of that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R1
     - Parasitic capacitance on the floating subtraction node attenuates D. With 500 fF
       holders and a real node the order-8 error reaches 2.6 to 3 mV.
     - high
     - 1 pF holders. The MIM plate parasitics are drawn in cms_net, and the bottom plate of
       the series holder sits on a shield driven by the buffer output.
     - cms bench, gain_error_pct: -0.10 % at tt, worst -0.46 % (ff_cold)
   * - R2
     - Releasing the output node from VCM leaves -2.5 to -3.8 mV of offset.
     - high
     - a half-size dummy switch in antiphase on the output node
     - cms bench dark case, dark_offset_mv: +0.23 mV at tt, worst +0.88 mV (ff_cold)
   * - R3
     - A follower with its well on VDDH has a gain near 0.80 and a level shift that moves
       0.2 V over corners.
     - high
     - CMS figures are read at the cms_net output; out_buffer has its well on its output and
       a cascoded source
     - line bench, buffer_gain: 0.994 at tt, 0.993 to 0.995 over the corners
   * - R4
     - Autozero at unity feedback at ss_cold and 1.08 V sits at or below the output floor.
     - high
     - VREF 0.35 V with the input pair's well on its common source; the floor stays 50 mV
       below VREF
     - gain bench, az_level_v and az_margin_mv: 0.350 V and 80 mV at tt; the least margin is 40 mV at ff_hot
   * - R5
     - A sense-node reset at 1.3 V leaves the column source 0.44 V of the 0.6 V it needs.
     - medium
     - sense-node reset at 0.90 V, COL at or below 2.4 V
     - line bench, col_headroom_v: 1.09 V at tt, least 0.68 V at ss_cold
   * - R6
     - In the amplify phase the summing node has no DC path, so .noise finds the amplifier
       at a rail.
     - medium
     - noiseless DC paths of 1 TOhm hold the transient operating point
     - noise bench, op_error_mv: 0.02 mV at tt, under 0.05 mV at four corners; at ff_hot no operating point was found. In the CI run of commit 2515a13 every corner has one, within 2.4 mV of the transient level
   * - R7
     - A pixel that overflows during the reset samples reads black.
     - medium
     - a clamp that limits what cms_net samples in the reset phase (section 2, case C2)
     - built after this run; see section 3
   * - R8
     - A 67.5-cycle sample slot makes the sample spacing unequal.
     - low
     - every gain-64 slot is 68 cycles, and the line is 27.16 us
     - the line bench's order-8 line runs 1358 cycles; the sequencer's own bench is not
       built yet
   * - R9
     - Holder injection that depends on the held level moves the result by 0.6 mV at 500 fF.
     - medium
     - 1 pF holders, budgeted with its sign
     - cms bench, error_mv: 0.20 mV at tt, worst 0.92 mV (ff_cold); 0.68 mV worst of eight mismatch samples
   * - R10
     - The whole chain in the cms bench and eight mismatch samples take about 45 minutes of
       wall time on two cores.
     - medium
     - the cms bench drives cms_net from a source with the amplifier's output impedance
     - CI prints its wall time: the CI run took 20 minutes on eight cores, with the sign-off jobs on half of them; no bench run took over 4.1 minutes

Five further faults were suspected but not shown. Each has its printed figure.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Suspected fault
     - Bench and figure
     - Result
   * - gate current of the thin-oxide input pair against the 0.5 pA line on the summing node
     - gain bench, drift_uv_per_us
     - shown: -230 uV/us at tt and -745 uV/us at ff_hot, which is 9 to 30 pA against 0.5 pA; mended, see R15 in section 3
   * - 73 dB from one folded cascode at 1.08 V and 125 C
     - gain bench, open_loop_gain_db
     - shown: 73.6 dB at tt but 63.6 dB at ss_hot, which leaves gain64 at 4.52 %; mended, see R13 in section 3
   * - pixel_sf 1/f noise at small W x L
     - noise bench, pixel_uv
     - not shown: 20 uV at tt, 25 uV at ss_hot, inside its 35 uV budget; it is the largest device once VREF is held (18.8 uV at tt in the CI run of commit 2515a13)
   * - level-shifter contention at ss_cold with VDDH at 3.6 V
     - seq_smoke bench, ls_cold_flips and ls_high_fall_ns
     - not shown: the shifter flips at ss_cold with VDDH at 3.6 V down to VDD 0.85 V (fall 0.88 ns); run outside CI by signoff sim of seq_smoke
   * - break-before-make on the share bus after level-shifter skew
     - cms bench, bbm_gap_ns
     - 17.0 ns at tt, 15.0 to 17.0 ns over the corners: one cycle less the up to 5 ns by which the 5 ns time step places clock edges

2. Cases from the second review
===============================

Three more cases were raised against the plan by reading it, without simulation. Each was
checked against the built chain.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Id
     - Case
     - Outcome
     - Covered by
   * - C1
     - A staircase of equal steps in both phases gives the same result from any set of equal
       weights, so a network that keeps only the last sample passes.
     - held; fixed. The reset samples step by 17 mV units in the order 0 3 1 5 2 7 4 6 and the
       signal samples in the order 6 1 4 0 7 2 5 3, so replacing or dropping any one sample
       moves the result by at least 2.1 mV and keeping the last sample alone by 51 mV.
     - cms and line benches; tests/test_measure.tcl case cms-last-sample
   * - C2
     - An eclipse clamp on COL cannot act before the amplifier saturates at gain 64, so an
       overflowing pixel still reads black.
     - held; fixed after this run. The clamp sits on the col_amp output, about 0.28 V above
       VOREF, enabled in the reset phase.
     - overflow case of the line bench; see section 3
   * - C3
     - The line time is a count of sequencer cycles, so it passes when the result is wrong or
       the ADC load has not settled.
     - held; fixed. A line's time is given only when the ADC load is within 0.2 mV of its
       settled value at the strobe and the line's CMS error is within 2 mV; otherwise the bench
       prints why and no time. An order-4 line runs beside the two modes.
     - line bench, time_o8g64_us and time_o2g16_us: 27.16 us and 6.10 us at tt, and complete lines at every corner (order-2 gain-16 CMS error at most 1.27 mV)

3. Review of the first chain
============================

The first chain was read again as at a design review, with its schematic netlists, benches,
waveforms and a whole CI run. The table below holds each finding, the fix that went into the
design or the benches, and the figure of the CI run named in section 5. col_amp is simulated
from its extracted layout in that run, every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R11
     - Noise of 233 uV at tt against 60 uV: VREF drives the OTA's non-inverting gate with a
       noise gain of 65, and a VREF shared by a row would make row noise.
     - high
     - VREF is sampled onto 68 unit capacitors in col_amp with autozero and held for the
       line, so its noise and kT/C are one constant that reset minus signal removes.
     - noise bench, input_uv: 38.97 uV at tt, 33.4 to 47.1 uV over the corners (worst
       ss_hot); bias_tree_uv 2.8 uV at tt. The noise bench prints each block and the five
       largest devices. The 30 uV stretch row is missed (best 33.4 uV at ff_cold).
   * - R12
     - With VREF held, the column-source bias still gives 54.6 uV.
     - high
     - the column source's gate is held on 1 pF from the autozero release to the end of the
       line, with a half-size dummy; it tracks while idle and in autozero (BUSY port)
     - noise bench: bias_tree_uv 2.8 uV at tt (was 54.6 uV); the column source's own device
       gives 14.4 uV
   * - R13
     - gain64 of 4.52 % at ss_hot, with the fold sinks, the top mirror and the booster input
       out of saturation and 63.6 dB open loop.
     - high
     - wider cascodes (MC1/MC2 30 um, MPC1/MPC2 45 um) for a low VGS, a 12 um top mirror,
       wider level shifts and booster pair; the gain bench prints the open-loop gain at 0.40,
       0.53 and 0.66 V and the margin of every fold, cascode, mirror and booster device
     - gain bench, error64_pct: 1.56 % at tt, worst 2.55 % (ff_hot); open-loop gain 70.0 dB
       at ss_hot; autozero margin to the floor 19.4 mV at ff_hot, 60 to 124 mV elsewhere.
       signoff/col_amp.toml judges the same row on the extracted col_amp alone: 1.36 to
       2.55 %
   * - R14
     - settle16 of 415.5 ns at ff_hot: the input step kicks VREF, and a slower gain-64
       component hides behind it.
     - medium
     - the held VREF of R11
     - settle bench, time16_ns: 258 ns at tt, 272 ns at ff_hot, worst 351 ns (ss_hot);
       time64_ns worst 1295 ns (ss_hot)
   * - R15
     - Gate current of the thin-oxide pair: 9 to 28 pA on the summing node against 0.5 pA.
     - medium
     - the held VREF sits on a capacitor equal to the summing node's, so both gates droop
       alike, and autozero is a T-switch whose summing-node half sees no voltage while
       amplifying
     - gain bench, summing_node_current_pa: 0.15 pA at tt, 0.05 to 0.49 pA over the corners
       (worst ff_hot)
   * - R16
     - Mismatch sample 3 gives no value, and a floor search that finds nothing prints 0.
     - medium
     - the open-loop copy runs in its own ngspice, the floor search steps down from 0.53 V
       from one operating point to the next, and a search that finds no floor fails
     - gain16_mismatch and gain64_mismatch: all ten samples give a value, at most 0.61 % and
       1.88 %
   * - R17
     - Only the main loop's phase margin is shown.
     - medium
     - every loop is broken in a copy of its cell and printed under phase_margin_deg: the main
       loop in six states, both boosters in six states, the VOREF and VCM followers and four
       bias legs; the boosters got compensation capacitors, and a row of the project's own
       requires each booster to cross over above the main loop
     - stability bench: 29 loops at each corner, worst 64.7 deg (nMOS booster, autozero with
       the heavy load, ff_cold); booster_speed worst 1.09 (ff_hot). The clamp loop is shown by
       its ringing, 0.05 mV at worst (row clamp_steady)
   * - R18
     - A sequencer that holds slot 3 twice passes, and a table slip is caught by only 0.37 mV.
     - high
     - the expected result comes from the deck's levels (cms) or the amplifier output (line)
       at the holds the plan names, the holds are only counted, and the staircase moves the
       result by at least 4.375 mV for any one-sample slip
     - cms bench, error_mv: 0.084 mV at tt, worst 0.85 mV (ff_cold); line bench function
       worst 0.97 mV (ff_cold); a planted table slip reads 4.56 mV at tt (run by hand, listed
       with the logic fault in signoff/pending)
   * - R19
     - signoff refuses a good cms error of 0.050 mV as one that lacks its unit's prefix.
     - medium
     - as_printed lists error_mv and error_o8g64_mv
     - cms bench at tt and ff_passives_wcs: 0.084 mV and 0.002 mV accepted
   * - R20
     - 7 of 11 one-line changes of the measurement code pass the tests.
     - medium
     - a test with a known answer for each, error paths of the readers, and a table cell of inf
       failing as nan does
     - tests/: 39 hand mutations of the measurement code, each caught; 210 unit tests pass

Two further cases from R7 and from the reading of the line bench are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by, figure
   * - A pixel that overflows during the reset samples reads black (R7, C2).
     - out_clamp on the amplifier output, about 0.28 V above VOREF, enabled by the sequencer
       from the first reset slot to one cycle after the last reset sample
     - line bench overflow case, row overflow (at least 100 mV): 330 mV at ss_hot, 508 mV at
       tt, up to 694 mV (ff_cold), at both gains; without the clamp the same pixel read
       -0.4 mV at gain 64 and 67 mV at gain 16
   * - A line whose amplifier output sits at its floor reads as a perfect dark line, because
       the expected result is taken from that output.
     - a sample below 0.20 V or within 0.15 V of VDD fails the line
     - tests/test_line.tcl cases line-dead-amplifier and line-railed-amplifier

4. Review of the corners, the drawn core, the model and the logic
=================================================================

The chain of commit 57fcfcc was read again as at a design review, and the plan's section on
noise, the drawn network and the new modes was reviewed before any of it was built. The table
below holds the findings taken up in this step, with the fix and the figure of the CI run named
in section 5. col_amp is simulated from its extracted layout in that run, every other block
from its schematic. Noise figures are estimates from .noise weighted by the CMS transfer
function.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R21
     - The sequencer bench never judges the output clamp's window, so a clamp released 20
       cycles ahead of the last reset hold leaves it at 0 failures.
     - medium
     - the bench's plan holds the clamp window (from the first reset sample to one cycle after
       the track switch opens on the last reset slot) at every order and gain, and the judge
       compares it like every other switch
     - seq bench: 0 failures unpatched; planted fault clamp_release_early (release 10 cycles
       before the last reset hold) caught by row sequencer_bench with 6 failures, against 0
       with the judge before this change
   * - R22
     - No figure gives the chain's black level or its column-to-column spread.
     - medium
     - dark lines, in which the pixel transfers no charge, at order 8 gain 64 and order 2 gain
       16, run by the line bench at every corner and referred to the column input by the
       nominal gain; the dark bench repeats the order-8 one over eight mismatch samples, and
       row column_fpn_o8g64 holds its sigma to 20 uV
     - line bench, dark_o8g64_uv -8.5 uV (ff_cold) to 73 uV (ss_hot) at four corners and
       1427 uV at tt, where the bench's sense node drifts through the line (failure list);
       dark_o2g16_uv -46 to 233 uV; column_fpn_o8g64 3.45 uV sigma over eight samples
   * - R23
     - The chain's gain inside a real line is never measured.
     - medium
     - the line bench prints the chain gain of each mode, the lit line less the dark line at
       the network output over the column step between them, beside the nominal gain; row
       chain_gain16 holds the gain-16 figure within 2 % of 16
     - gain_o8g64 62.98 and gain_o2g16 15.85 at tt against the gain bench's 63.04 and
       15.93; chain_gain16 worst -1.68 % (ss_hot); the gain-64 gap reaches -3.08 %
       (ff_hot), inside the 4 % of row gain64
   * - R24
     - The model's held levels sit 84 mV below the transistors', because the model does not
       carry the column's settling after the autozero release.
     - medium
     - the pixel model carries it, dCOL exp(-(t - t_az) / tau_c), with dCOL and tau_c fitted
       by the model bench to the transistor line at the same corner
     - model bench at tt: held levels within 2.57 mV with nothing subtracted (26.9 mV with a
       static column), model_agreement 1.42 mV
   * - R25
     - Noise at gain 64 and order 8 of 38.8 uV at tt and 46.8 uV at ss_hot against the 30 uV
       stretch row.
     - high (stretch row)
     - area for the input pair (66/0.44 um), the top mirror (18/0.75 um) and the column
       source (4/4 um, a lower gm at its 5 uA), a shorter and wider pixel follower within
       4 um^2 (8/0.5 um), a wider row select (4/0.45 um), sense-node reset at 0.85 V; the
       attempts are in the failure list
     - noise bench: 22.6 uV at tt, 20.0 to 26.7 uV over the corners (worst ff_hot); the
       stretch row is met at every corner. The budget by device at tt and ss_hot is in the
       datasheet
   * - R26
     - Thin margins at the worst corner: power, main-loop phase margin, booster speed ratio,
       line time, settle16 and settle64.
     - low
     - kept in view while the pair grew; the datasheet's specification table prints every
       row's margin in per cent
     - power 0.431 mW (4.3 %), phase margin 62.0 deg (3.3 %, nMOS booster in autozero at
       ff_cold), booster ratio 1.17 (17.2 %), line 27.16 us (9.5 %), settle16 358 ns
       (10.5 %), settle64 1327 ns (11.5 %)
   * - R27
     - The model carries kT/C only, so its records cannot show what the averaging buys.
     - low
     - not taken up in this step; the noise at each order exists as the .noise estimate only
     - open
   * - N1
     - out_buffer powered only from the subtraction on would move the held reset mean by 2 to
       3 mV through the shield.
     - high
     - out_buffer stays powered through the line
     - power 0.431 mW at tt; the dark lines above show the chain's black level
   * - N2
     - The noise targets were set at tt, while the stretch row is judged at its worst corner.
     - medium
     - the budget by device is printed at every corner and given at tt and ss_hot
     - noise bench; worst corner ff_hot
   * - N3
     - A longer column source needs about 0.7 V at 3.0 V, so COL must stay at or below 2.3 V.
     - medium
     - sense-node reset at 0.85 V, bias_tree's replica HS2 at the column source's 4/4 um; the
       noise bench prints the column source's Vds - Vdsat margin and COL
     - noise bench: COL 1.98 to 2.09 V, the column source's least margin 71 mV
       (ss_hot); line bench headroom during the reset samples at least 1.01 V (ss_cold)

Two one-line slips of the measurement code passed every test and are now caught.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by, figure
   * - The line reader compares the ADC load with its final value signed, so a load that
       settles from below counts as settled.
     - a test with a load settling from above and one settling from below
     - tests/test_line.tcl case line-adc-settled: both must settle at 5.3816 us; the signed
       comparison reads 5.04 us and fails it
   * - The sequencer judge skips the transparent switch s8.
     - a case log in which s8 closes during the transfer, where the plan has it open
     - tests/test_seq.tcl case case-s8-closed: one failure, naming s8's window of 160 to 190
       cycles; a judge without s8 fails it

Two faults were found after that run, in the amplifier's load and in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by, figure
   * - With CLAMP low the clamp's 150 fF Miller network loads AOUT: settle16 402.9 ns at
       ss_hot under the chain's own load.
     - a transmission gate opens it with CLAMP low
     - settle bench, chain's load: settle16 371 ns, settle64 1176 ns (ss_hot)
   * - The datasheet gives the bench's drifting tt dark lines as the chain's black level and
       never says that its power omits the sequencer.
     - tt cells marked as the bench's; power section names the shared sequencer
     - datasheet sections 5.2 and 5.4

5. Run
======

The figures of section 4 come from the CI run (.ci/run on a clean clone with an empty HOME,
eight cores) of commit c40a748, which simulated col_amp from its extracted layout and the other
blocks from their schematics. It passed 402 checks with none failed, took 27.0 minutes, and
ended SIGNOFF PASS for signoff/col_amp.toml and signoff/divshare.toml. The figures of the two
faults found after it come from the CI run of commit fb96a1b, which passed 403 checks with
none failed. The figures of section 3
come from the CI run of commit 2515a13, and those of sections 1 and 2 from the CI run of commit
5bf9888, on the schematic netlists before that work. The crossing runs are in the crossing
document and were not repeated for the design of section 4.
