=====================
divshare design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by breaking it with concrete cases. The table below
holds each failing case, its severity, the fix that went into the plan or the design, and the
bench that covers it. The figures are from the schematic netlists in the sign-off run named in
section 3, at tt and at the worst corner of that run.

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
     - noise bench, op_error_mv: 0.02 mV at tt, under 0.05 mV at four corners; at ff_hot no operating point is found (listed in signoff/pending)
   * - R7
     - A pixel that overflows during the reset samples reads black.
     - medium
     - a clamp that limits what cms_net samples in the reset phase (section 2, case C2)
     - not built yet; listed in signoff/pending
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
     - shown: -230 uV/us at tt and -745 uV/us at ff_hot, which is 9 to 30 pA against 0.5 pA; listed in signoff/pending
   * - 73 dB from one folded cascode at 1.08 V and 125 C
     - gain bench, open_loop_gain_db
     - shown: 73.6 dB at tt but 63.6 dB at ss_hot, which leaves gain64 at 4.52 %; listed in signoff/pending
   * - pixel_sf 1/f noise at small W x L
     - noise bench, pixel_uv
     - not shown: 20 uV at tt, 25 uV at ss_hot, inside its 35 uV budget; the noise row misses for another reason (VREF, 230 uV)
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
     - held; not built yet. The clamp moves to the col_amp output, slightly above VOREF,
       enabled in the reset phase. It is listed in signoff/pending with this rule.
     - overflow case of the line bench, to come with the clamp
   * - C3
     - The line time is a count of sequencer cycles, so it passes when the result is wrong or
       the ADC load has not settled.
     - held; fixed. A line's time is given only when the ADC load is within 0.2 mV of its
       settled value at the strobe and the line's CMS error is within 2 mV; otherwise the bench
       prints why and no time. An order-4 line runs beside the two modes.
     - line bench, time_o8g64_us and time_o2g16_us: 27.16 us and 6.10 us at tt, and complete lines at every corner (order-2 gain-16 CMS error at most 1.27 mV)

3. Run
======

The figures above come from the CI run (.ci/run on a clean clone, eight cores) of commit
5bf9888, which simulated the schematic netlists. The README's results table comes from the same
run. The level-shifter crossing case was run outside CI, by `signoff sim` of the seq_smoke bench
at tt and ss_cold.

