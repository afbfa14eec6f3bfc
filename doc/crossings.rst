=====================
divshare crossing runs
=====================

1. Corners
==========

The five sign-off corners pair slow silicon with low supplies and fast silicon with high
supplies. The crossings below take the other combinations that the specification's ranges
allow. They live in crossings/crossings.toml, which includes signoff/divshare.toml and adds four
corners, and `make crossings` runs each block's shortest bench once at each of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - Temperature
     - VDD
     - VDDH
   * - ss_cold_apart
     - ss
     - wcs
     - -40 C
     - 1.08 V
     - 3.6 V
   * - ff_hot_low
     - ff
     - bcs
     - 125 C
     - 1.08 V
     - 3.0 V
   * - ss_passives_bcs
     - ss
     - bcs
     - 27 C
     - 1.20 V
     - 3.3 V
   * - ff_passives_wcs
     - ff
     - wcs
     - 27 C
     - 1.20 V
     - 3.3 V

2. Benches
==========

Each block is covered by its shortest bench: gain and settle for col_amp, stability for every
feedback loop of col_amp and bias_tree, linearity for pixel_sf, col_source and the chain's DC
transfer, cms for cms_net, the level shifters and out_buffer, and seq_smoke for the sequencer
and a level shifter across the rails. The line bench is not run here, because it takes the
longest and every block it holds is covered by one of the others.

3. Results
==========

The figures below come from one `make crossings` run on commit 52c5fbb. col_amp is simulated
from its extracted layout and every other block from its schematic. Every row of the
specification that these benches print was met at every crossing, and no bench failed to run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_apart
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - gain16 (%)
     - 0.43
     - 0.78
     - 0.54
     - 0.44
   * - gain64 (%)
     - 1.45
     - 3.07
     - 1.81
     - 1.37
   * - open-loop gain (dB)
     - 75.9
     - 68.4
     - 74.3
     - 75.4
   * - autozero margin to the floor (mV)
     - 124
     - 24
     - 45
     - 85
   * - net summing-node current (pA)
     - 0.06
     - 0.46
     - 0.08
     - 0.32
   * - settle16 (ns)
     - 246
     - 282
     - 233
     - 281
   * - settle64 (ns)
     - 931
     - 1037
     - 872
     - 1041
   * - worst phase margin (deg), all loops
     - 66.6
     - 68.2
     - 67.0
     - 67.3
   * - booster over main-loop crossover, worst
     - 1.23
     - 1.10
     - 1.16
     - 1.30
   * - cms_staircase error (mV)
     - 0.152
     - 0.064
     - 0.165
     - 0.002
   * - cms dark offset (mV)
     - 0.220
     - -0.110
     - 0.072
     - 0.122
   * - nonlinearity (% FS)
     - 0.012
     - 0.025
     - 0.013
     - 0.016
   * - sequencer line, order 8, gain 64 (cycles)
     - 1358
     - 1358
     - 1358
     - 1358
   * - level shifter flips at the crossing
     - yes
     - yes
     - yes
     - yes

The closest case is fast and hot at the low core supply. There gain64 is 3.07 % against 4 %,
the autozero level sits 24 mV above the output floor, and the net current into the summing
node is 0.46 pA against the 0.5 pA budget. None of these is a locked row at this crossing, so
no row was added. An earlier run of the same corner, before the boosters were re-placed,
printed 0.50 pA.
