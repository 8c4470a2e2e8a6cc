Crossing runs
=============

AALIC is judged in CI at three corners: tt, ss_cold (ss devices, -40 C, 1.62 V, res and cap high) and ff_hot (ff devices, 105 C, 1.98 V, res and cap low). Before the corners count as closed, the specification also asks for each block's shortest testbench to be run once, outside CI, at the crossings that its ranges allow. This page describes those runs and a run of the band bank over mismatch, and records their results.

Crossings
---------

Four corners cross the ranges that CI leaves uncombined. The two passive corners take the temperature and supply of the locked corner with the same process, so only the passives differ from ff_hot and ss_cold. Note that slow_cold keeps typical passives, because ss_cold already has ss devices at -40 C and 1.62 V with res and cap high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Temperature
     - Supply
     - res and cap
   * - slow_cold
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - fast_hot_low
     - ff
     - 105 C
     - 1.62 V
     - typical
   * - ff_passives_high
     - ff
     - 105 C
     - 1.98 V
     - high
   * - ss_passives_low
     - ss
     - -40 C
     - 1.62 V
     - low

Each block is exercised by one short testbench:

- the bias testbench covers the tail DAC and the core's operating point, the tail headroom and the power-down levels,
- the start-up testbench covers the core's start-up from enable, with no mismatch samples,
- the lo testbench covers the buffer, the coil and the whole circuit (carrier, swing and power).

The configuration benches/crossings.toml holds these corners and the rows that hold at every corner, copied with their limits: start-up amplitude and swing at the divider input from the specification, and tail headroom, power-down levels, tail-gate filter and enable disturbance from the Design review. It includes no locked file, so it is for ``signoff sim`` alone and is never signed off. The start-up row is judged on the nominal devices, because its 20 mismatch samples belong to the typical corner.

Running them
------------

Run the crossings with::

    make crossings

This runs the three testbenches at the four crossings with ``signoff sim``, two simulations at a time, and takes about 4 minutes. The signoff output is kept in build/crossings/signoff.log, each run's deck and log under build/crossings/runs, and every printed figure in build/crossings/figures.txt. The target fails when a run fails or a row is missed, and keeps the figures in both cases.

Run the band bank over mismatch with::

    make bands-mismatch

This runs the bands testbench at tt on 10 mismatch samples from benches/bands_mismatch.toml. The sample number is the seed, so a repeated run draws the same devices. Each sample runs two simulations at once, so signoff runs one sample at a time. A sample takes about 4 minutes and the whole target about 42 minutes. The coverage and overlap of each sample are printed at the end and kept in build/bands_mismatch/samples.txt. The target fails when a sample fails or misses a row.

Results at the crossings
------------------------

The table below comes from one run of ``make crossings`` on commit 1ac4f2e, with the extracted core (parallel fingers merged) and the schematic tail DAC, buffer and coil. Band 0111, tail code 100 and Vtune 0.9 V are set in every testbench. The carrier and power limits of the specification apply at tt alone, so they are shown but not judged here. Every other printed figure is kept in build/crossings/figures.txt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - ff_passives_high
     - ss_passives_low
     - Limit
     - Outcome
   * - bias
     - ``cm_v``
     - 0.86226
     - 1.1809
     - 1.5314
     - 0.86226
     - none
     - not judged
   * - bias
     - ``tail_ma``
     - 2.6505
     - 3.2891
     - 3.4726
     - 2.6505
     - none
     - not judged
   * - bias
     - ``tail_vds_v``
     - 0.12148
     - 0.56623
     - 0.89352
     - 0.12148
     - none
     - not judged
   * - bias
     - ``tail_headroom_v``
     - 0.032153
     - 0.42598
     - 0.75165
     - 0.032152
     - at least 0 (Design review)
     - met
   * - bias
     - ``cold_tail_headroom_v``
     - 0.032153
     - 0.29008
     - 0.29008
     - 0.032152
     - at least 0 (Design review)
     - met
   * - bias
     - ``pair_current_overdrive_min_v``
     - 0.096527
     - 0.14221
     - 0.14251
     - 0.096527
     - none
     - not judged
   * - bias
     - ``enlow_margin_v``
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - at least 0 (Design review)
     - met
   * - bias
     - ``filter_1mhz_db``
     - 54.477
     - 53.314
     - 54.686
     - 52.903
     - at least 20 (Design review)
     - met
   * - startup
     - ``tail90_ns``
     - 36.997
     - 28.202
     - 27.59
     - 45.511
     - none
     - not judged
   * - startup
     - ``amplitude_v``
     - 1.2984
     - 0.78991
     - 0.68286
     - 1.3354
     - at least 0.5 V (specification)
     - met
   * - startup
     - ``tank_early_mv``
     - 0.00098772
     - 0.0011918
     - 0.0013985
     - 0.0012001
     - at most 1 (Design review)
     - met
   * - lo
     - ``freq_ghz``
     - 2.4612
     - 2.3887
     - 2.3171
     - 2.5239
     - 2.40 to 2.48 GHz at tt only
     - not judged
   * - lo
     - ``swing_v``
     - 0.81552
     - 0.77024
     - 0.91708
     - 0.74028
     - at least 0.3 V (specification)
     - met
   * - lo
     - ``power_mw``
     - 9.0775
     - 9.1765
     - 11.992
     - 8.8604
     - at most 15 mW at tt only
     - not judged

Every row that applies at the crossings is met. The least margins are the following:

- The tail headroom is 32 mV at slow_cold and ss_passives_low (tail at 2.65 mA, VDS 0.122 V), where the tank common mode falls to 0.862 V. The pairs were narrowed to cut the carrier's pull by the tail current, and this is what they cost.
- The start-up amplitude is 0.683 V at ff_passives_high, against 0.5 V.
- The swing at the divider input is 0.740 V at ss_passives_low, against 0.3 V.

With band 0111 at Vtune 0.9 V, the carrier moves from 2.3171 GHz (ff_passives_high) to 2.5239 GHz (ss_passives_low). The band code takes this up, and whether a code still places 2.44 GHz at these crossings is judged by the bands testbench, which was not run there.

Band bank over mismatch
-----------------------

The table below comes from one run of ``make bands-mismatch`` on commit ad84cc4, at tt with the schematic blocks. The coverage is the Vtune at which the chosen code places 2.44 GHz, and the overlap is the least overlap of the adjacent pairs that the band overlap row names.

.. list-table::
   :header-rows: 1

   * - Sample
     - Seed
     - Nearest code at 0.9 V
     - Band 0111 at 0.9 V (GHz)
     - Code placing 2.44 GHz
     - Coverage, ``cover_vtune_v`` (V)
     - Overlap, ``overlap_pct`` (%)
   * - 1
     - 1
     - 0111
     - 2.4358
     - 0111
     - 0.862
     - 66.82
   * - 2
     - 2
     - 0111
     - 2.4416
     - 0111
     - 0.915
     - 66.96
   * - 3
     - 3
     - 0111
     - 2.4366
     - 0111
     - 0.869
     - 66.74
   * - 4
     - 4
     - 0111
     - 2.4370
     - 0111
     - 0.873
     - 66.89
   * - 5
     - 5
     - 0111
     - 2.4388
     - 0111
     - 0.889
     - 66.87
   * - 6
     - 6
     - 0111
     - 2.4334
     - 0111
     - 0.841
     - 66.81
   * - 7
     - 7
     - 0111
     - 2.4387
     - 0111
     - 0.888
     - 66.84
   * - 8
     - 8
     - 0111
     - 2.4368
     - 0111
     - 0.871
     - 66.88
   * - 9
     - 9
     - 0111
     - 2.4430
     - 0111
     - 0.927
     - 66.92
   * - 10
     - 10
     - 0111
     - 2.4431
     - 0111
     - 0.927
     - 66.95

Every sample meets the specification's band coverage (0.4 to 1.4 V) and band overlap (at least 20 %). The coverage spreads from 0.841 to 0.927 V (sigma 0.029 V) and the overlap from 66.74 to 66.96 %. Every sample picks code 0111, and no sample shows a fold between Vtune 0.4 and 1.4 V (``fold_vtune_v`` prints its lowest value, 0.400).

What these runs leave out
-------------------------

The bands, trim, pushing and noise testbenches were not run at the crossings, so band coverage, trim range, supply pushing and phase noise are judged at the CI corners alone. The crossings are run without mismatch, and the mismatch run covers tt alone. The crossing figures are from the extracted core. The mismatch figures are still from the schematic blocks of commit ad84cc4, with the first pairs and varactors, before the core was drawn.
