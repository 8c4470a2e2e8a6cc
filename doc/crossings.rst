Crossing runs
=============

AALIC is judged in CI at three corners: tt, ss_cold (ss devices, -40 C, 1.62 V, res and cap high) and ff_hot (ff devices, 105 C, 1.98 V, res and cap low). Before the corners count as closed, the specification also asks for each block's shortest testbench to be run once, outside CI, at the crossings that its ranges allow. This page describes those runs and a run of the band bank over mismatch, and records their results on the schematic blocks.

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

The table below comes from one run of ``make crossings`` on commit ad84cc4, with the schematic blocks. Band 0111, tail code 100 and Vtune 0.9 V are set in every testbench. A figure named without a unit is a raw measure in SI units (seconds, volts, watts or hertz). The carrier and power limits of the specification apply at tt alone, so they are shown but not judged here.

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
     - 0.90924
     - 1.2602
     - 1.6126
     - 0.90924
     - none
     - not judged
   * - bias
     - ``tail_ma``
     - 2.7639
     - 3.3186
     - 3.4981
     - 2.764
     - none
     - not judged
   * - bias
     - ``tail_vds_v``
     - 0.18676
     - 0.67609
     - 1.0063
     - 0.18676
     - none
     - not judged
   * - bias
     - ``tail_headroom_v``
     - 0.097435
     - 0.53584
     - 0.86443
     - 0.097435
     - at least 0 V (project)
     - met
   * - bias
     - ``tail_g_v``
     - 0.72919
     - 0.63745
     - 0.63977
     - 0.72919
     - none
     - not judged
   * - bias
     - ``vbias_v``
     - 0
     - 0
     - 0
     - 0
     - none
     - not judged
   * - bias
     - ``xmp_p_overdrive_v``
     - 0.11523
     - 0.27935
     - 0.28686
     - 0.11523
     - none
     - not judged
   * - bias
     - ``xmp_n_overdrive_v``
     - 0.11523
     - 0.27935
     - 0.28686
     - 0.11523
     - none
     - not judged
   * - bias
     - ``xmn_p_overdrive_v``
     - 0.038247
     - 0.12348
     - 0.12293
     - 0.038247
     - none
     - not judged
   * - bias
     - ``xmn_n_overdrive_v``
     - 0.038247
     - 0.12348
     - 0.12293
     - 0.038247
     - none
     - not judged
   * - bias
     - ``pair_overdrive_min_v``
     - 0.038247
     - 0.12348
     - 0.12293
     - 0.038247
     - none
     - not judged
   * - bias
     - ``xmp_p_current_overdrive_v``
     - 0.19429
     - 0.33112
     - 0.33779
     - 0.19429
     - none
     - not judged
   * - bias
     - ``xmp_n_current_overdrive_v``
     - 0.19429
     - 0.33112
     - 0.33779
     - 0.19429
     - none
     - not judged
   * - bias
     - ``xmn_p_current_overdrive_v``
     - 0.084761
     - 0.12562
     - 0.126
     - 0.084762
     - none
     - not judged
   * - bias
     - ``xmn_n_current_overdrive_v``
     - 0.084761
     - 0.12562
     - 0.126
     - 0.084762
     - none
     - not judged
   * - bias
     - ``pair_current_overdrive_min_v``
     - 0.084761
     - 0.12562
     - 0.126
     - 0.084762
     - none
     - not judged
   * - bias
     - ``buffer_tail_ma``
     - 1.2802
     - 1.938
     - 2.1153
     - 1.2871
     - none
     - not judged
   * - bias
     - ``supply_ma``
     - 4.3199
     - 5.5564
     - 5.9245
     - 4.3268
     - none
     - not judged
   * - bias
     - ``filter_corner``
     - 2359.6
     - 2293
     - 1952.2
     - 2843.9
     - none
     - not judged
   * - bias
     - ``filter_1mhz``
     - -52.523
     - -52.768
     - -54.164
     - -50.901
     - none
     - not judged
   * - bias
     - ``filter_corner_khz``
     - 2.3596
     - 2.293
     - 1.9522
     - 2.8439
     - none
     - not judged
   * - bias
     - ``filter_1mhz_db``
     - 52.523
     - 52.768
     - 54.164
     - 50.901
     - at least 20 dB (project)
     - met
   * - bias
     - ``enlow_max_v``
     - 1.62
     - 1.62
     - 1.98
     - 1.62
     - none
     - not judged
   * - bias
     - ``enlow_min_v``
     - 0
     - 0
     - 0
     - 0
     - none
     - not judged
   * - bias
     - ``enlow_iref_v``
     - 0.78004
     - 0.69205
     - 0.69205
     - 0.78004
     - none
     - not judged
   * - bias
     - ``enlow_supply_ua``
     - 0.00014576
     - 1.6696
     - 2.5361
     - 0.00014577
     - none
     - not judged
   * - bias
     - ``enlow_nodes``
     - 666
     - 666
     - 666
     - 666
     - none
     - not judged
   * - bias
     - ``enlow_margin_v``
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - at least 0 V (project)
     - met
   * - bias
     - ``cold_cm_v``
     - 0.90924
     - 1.0851
     - 1.0851
     - 0.90924
     - none
     - not judged
   * - bias
     - ``cold_tail_ma``
     - 2.7639
     - 2.9615
     - 2.9615
     - 2.764
     - none
     - not judged
   * - bias
     - ``cold_tail_headroom_v``
     - 0.097435
     - 0.36604
     - 0.36604
     - 0.097435
     - at least 0 V (project)
     - met
   * - bias
     - ``cold_vbias_v``
     - 0
     - 0
     - 0
     - 0
     - none
     - not judged
   * - bias
     - ``cold_xmp_p_overdrive_v``
     - 0.11523
     - 0.15755
     - 0.15755
     - 0.11523
     - none
     - not judged
   * - bias
     - ``cold_xmp_n_overdrive_v``
     - 0.11523
     - 0.15755
     - 0.15755
     - 0.11523
     - none
     - not judged
   * - bias
     - ``cold_xmn_p_overdrive_v``
     - 0.038247
     - 0.047305
     - 0.047305
     - 0.038247
     - none
     - not judged
   * - bias
     - ``cold_xmn_n_overdrive_v``
     - 0.038247
     - 0.047305
     - 0.047305
     - 0.038247
     - none
     - not judged
   * - bias
     - ``cold_pair_overdrive_min_v``
     - 0.038247
     - 0.047305
     - 0.047305
     - 0.038247
     - none
     - not judged
   * - bias
     - ``cold_pair_current_overdrive_min_v``
     - 0.084761
     - 0.081784
     - 0.081784
     - 0.084762
     - none
     - not judged
   * - startup
     - ``iref_enlow_v``
     - 0.78004
     - 0.69205
     - 0.69205
     - 0.78004
     - none
     - not judged
   * - startup
     - ``tail_final_ma``
     - 2.7639
     - 3.3186
     - 3.4981
     - 2.764
     - none
     - not judged
   * - startup
     - ``tail90``
     - 4.6023e-08
     - 3.7512e-08
     - 3.6935e-08
     - 4.7175e-08
     - none
     - not judged
   * - startup
     - ``tail90_ns``
     - 36.023
     - 27.512
     - 26.935
     - 37.175
     - none
     - not judged
   * - startup
     - ``kick_ns``
     - 37.023
     - 28.512
     - 27.935
     - 38.175
     - none
     - not judged
   * - startup
     - ``tank_early``
     - 1.1853e-06
     - 1.3887e-06
     - 1.6741e-06
     - 1.3612e-06
     - none
     - not judged
   * - startup
     - ``tail_g_100ns``
     - 0.73142
     - 0.64138
     - 0.64206
     - 0.72989
     - none
     - not judged
   * - startup
     - ``amplitude_v``
     - 1.2339
     - 0.74611
     - 0.66438
     - 1.2823
     - at least 0.5 V (specification)
     - met
   * - startup
     - ``tank_early_mv``
     - 0.0011853
     - 0.0013888
     - 0.0016741
     - 0.0013612
     - at most 1 mV (project)
     - met
   * - startup
     - ``tail_g_100ns_v``
     - 0.73142
     - 0.64138
     - 0.64206
     - 0.72989
     - none
     - not judged
   * - lo
     - ``period40``
     - 1.6163e-08
     - 1.6887e-08
     - 1.7286e-08
     - 1.5919e-08
     - none
     - not judged
   * - lo
     - ``lo_max``
     - 0.78711
     - 0.76486
     - 0.9119
     - 0.71186
     - none
     - not judged
   * - lo
     - ``lo_min``
     - -0.78719
     - -0.76481
     - -0.9119
     - -0.71187
     - none
     - not judged
   * - lo
     - ``supply_w_avg``
     - 0.0088168
     - 0.0092051
     - 0.012001
     - 0.0086766
     - none
     - not judged
   * - lo
     - ``freq_ghz``
     - 2.4747
     - 2.3687
     - 2.3141
     - 2.5126
     - 2.40 to 2.48 GHz at tt only
     - not judged
   * - lo
     - ``swing_v``
     - 0.78715
     - 0.76484
     - 0.9119
     - 0.71187
     - at least 0.3 V (specification)
     - met
   * - lo
     - ``power_mw``
     - 8.8168
     - 9.2051
     - 12.001
     - 8.6766
     - at most 15 mW at tt only
     - not judged

Every row that applies at the crossings is met. The least margins are the following:

- The tail headroom is 97 mV at slow_cold and ss_passives_low (tail at 2.76 mA, VDS 0.187 V), where the tank common mode falls to 0.909 V. The pair's NMOS overdrive from current (2 id / gm) is 85 mV there.
- The start-up amplitude is 0.664 V at ff_passives_high, against 0.5 V. The amplitude has settled by then. A copy of that run extended to 400 ns gave 0.768 V between 100 and 110 ns and 0.664 V in every later window.
- The swing at the divider input is 0.712 V at ss_passives_low, against 0.3 V.

With band 0111 at Vtune 0.9 V, the carrier moves from 2.3141 GHz (ff_passives_high) to 2.5126 GHz (ss_passives_low). The band code takes this up, and whether a code still places 2.44 GHz at these crossings is judged by the bands testbench, which was not run there.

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

The bands, trim, pushing and noise testbenches were not run at the crossings, so band coverage, trim range, supply pushing and phase noise are judged at the CI corners alone. The crossings are run without mismatch, and the mismatch run covers tt alone. Every figure on this page is from the schematic blocks, because the core is not drawn yet.
