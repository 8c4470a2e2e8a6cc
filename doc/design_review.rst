Design review
=============

The plan was read against the specification before any circuit was drawn, with one aim: to find cases that break it. Each finding below was worked by hand at the corner where it fails. The plan was changed for every finding, and no limit of the specification was eased. The table gives the failing case, its severity, the fix and the test or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard-threshold complementary stack needs about 1.9 V at ss, -40 C and 1.62 V, so the pair sits near threshold and gm falls below the tank loss.
     - high
     - Low-threshold pairs, wide; the tail keeps VDSAT below 0.15 V; the buffer input is low-threshold.
     - bias bench (common mode, tail headroom, pair overdrive at each corner and at -40 C, 1.62 V); startup at ss_cold; the noise bench's gm margin at every corner
   * - R2
     - A tail-gate filter slow enough to attenuate at 1 MHz leaves the tail off 200 ns after enable at ss_cold.
     - high
     - A one-shot of kit devices bypasses the filter resistor for tens of ns after enable; the filter corner is then chosen for noise alone.
     - startup bench (tail_g at 100 ns, 90 % tail time) at every corner; bias bench (filter attenuation at 1 MHz)
   * - R3
     - The sideband-to-sensitivity formula had the wrong sign, read tail AM as FM and let the carrier leak onto the sidebands.
     - high
     - Complex sidebands against the fitted carrier, beta and m separated, K = beta f_m / I, zero-crossing phase as a check.
     - tests/test_sidebands.py; the noise bench's tail check at two offsets
   * - R4
     - Hz/A measured at 10 MHz at a high-impedance bias node understates the 1 MHz transfer by 8 to 12 dB.
     - medium
     - Hz/V at bias nodes from the node's own tone, with each node's noise voltage from .noise at 1 MHz; Hz/A only at the tank and tail.
     - the noise bench; ``make gate-check`` outside CI, which injects at a varactor gate at 1 and 10 MHz. Its last run agreed within -0.38 dB for Hz/V of the varactor drive (both gates less twice vtune), which the noise bench uses; Hz/V of the gate's own voltage differed by +5.85 dB, because vbias is soft at 1 MHz
   * - R5
     - A frequency model from capacitance alone misses the coil's series loss (0.5 %) and the harmonic shift (0.13 %).
     - high
     - Zero-phase frequency of the tank admittance with the coil's resistance at the corner, plus the Groszkowski term.
     - the model bench (row model_agreement at every corner) and tests/test_model.py, whose known tank is an ideal LC with series R; the harmonic shift came to -0.165 to -0.879 % at Vtune 0.9 V, larger than the plan's 0.13 % (CI run on a clean clone of commit 8580105)
   * - R6
     - The first CI plan took about 245 CPU-minutes.
     - high
     - Two injection runs per corner, two workers per command bench, band codes found by search.
     - the whole CI run on a clean clone, 836 s on 8 cores (recorded in the README)
   * - R7
     - A bank MSB of seven units fails no row, so it is no use as a planted fault.
     - high
     - Faults chosen so that each fails a row (band bits 2 and 3 swapped, varactor bias resistors returned to vdd).
     - the faults band_bits_swapped_model, band_bits_swapped_carrier and vbias_resistors_to_vdd in signoff/aalic.toml
   * - R8
     - The bias-resistor noise term used the average Kvco, while the slope at 0.9 V is 1.6 to 1.9 times higher.
     - medium
     - Each noise term taken at the local slope, from injection; 5 kohm bias resistors; vbias filtered below 200 kHz.
     - the noise bench, which prints each node's K and term
   * - R9
     - The trim budget used 1 mV/K for the pfet threshold where the kit gives 1.7 to 2.8 mV/K.
     - medium
     - vbias from a pfet replica of the varactor.
     - the trim bench at all three processes
   * - R10
     - With enable low and no reference path, iref rises to junction breakdown, and a kick given at enable decays before the tail is on.
     - medium
     - The reference diode stays on in power-down; the kick is given once the tail current is within 10 % of final.
     - bias bench (every node with enable low within -0.3 V and vdd + 0.3 V); startup bench (iref with enable low, early tank peak, tail and kick times). Note that the enable edge leaves an imbalance of about 1 uV that grows by itself, so the kick does not set the start-up time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rows defined on the extracted core run on the schematic core, so a layout that adds 70 fF to the MSB group would cut the 0111 to 1000 overlap to 16 % unseen.
     - high
     - Fixed. The core is drawn by layout/vco_core.py, and signoff/aalic.toml gives it its layout, so every whole-circuit bench, the command benches too, simulates the extracted core (capacitance only). The benches read the core's tail and pair through copies held at its terminal voltages, because the extracted devices are renamed.
     - every row of signoff/aalic.toml, on the extracted core; signoff/vco_core.toml (DRC, LVS, core_startup)
   * - S2
     - A windowed spectrum over one 2 MHz period cannot separate tones 2 MHz apart or the carrier's leakage, so each K is a mixture.
     - high
     - Demodulate against the fitted carrier and fit every known tone jointly by least squares over exactly 0.5 us with no window; tail check at 6 and 10 MHz.
     - tests/test_sidebands.py (adjacent tones); the noise bench's tail_check_pct
   * - S3
     - Trimming one nominal circuit per process sees only its accidental trimming error, not the half step that a part can have.
     - medium
     - The trim bench also solves, at every crossing, for the targets at the search's decision edges (half a step either side at 27 C) and reports the extremes.
     - the trim bench
   * - S4
     - Centring the varactor C-V at Vtune 0.9 V needs vbias slightly below ground at 27 C and lower at -40 C, where the replica can only clamp at vss.
     - medium
     - Partly fixed. The gates now return to vss, which centres the C-V at 27 C and removes the replica's supply term. Temperature is not compensated: a compensating pair would have to be half to the full size of the main pair, driven by a control that falls 3 to 6 mV/K.
     - the trim bench at all three processes; open on the pending list (trim at the ss process)

The vbias that centres the C-V at Vtune 0.9 V (at its steepest point) was found with a scratch deck of one varactor finger pair and its bias network. The delivered column is the pfet replica that was then in tail_dac.

.. list-table::
   :header-rows: 1

   * - Case
     - Steepest point (V)
     - vbias needed (V)
     - vbias delivered (V)
   * - tt, 27 C
     - 0.908
     - -0.008
     - 0.117
   * - tt, -40 C
     - 1.012
     - -0.112
     - 0.074
   * - tt, 105 C
     - 0.788
     - +0.112
     - 0.193
   * - ss_cold
     - 1.027
     - -0.127
     - 0.069
   * - ff_hot
     - 0.772
     - +0.128
     - 0.175

Review of the first circuit
---------------------------

The first circuit was read against its own benches once it met most rows on the schematic. Each case below was found in a run of that circuit, and the run that now covers it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The lo bench at tt with tail codes 011, 100 and 101 gave 2.4906, 2.4390 and 2.3968 GHz, so the carrier moved by -56 to -69 MHz per mA of tail current, in line with the injected tail K of 6.2e10 Hz/A. This made the tail term 75 % of the excess noise factor (-110.0 dBc/Hz against -129.3 for the tank alone), added to supply pushing and to the drift of the trimmed band over temperature.
     - high
     - Partly fixed. ``make tail-split`` showed that the pair's capacitance moves (66 % pfet, 35 % nfet, about 1 % each for varactors, bank and buffer), because the swing drives the pair into triode at its peaks. Narrower pairs (pfet 240/0.35, nfet 160/0.15 um) cut the pull to -36 MHz/mA and the estimate to -113.7 dBc/Hz at tt, but left the tail 32 mV at ss_cold, where supply pushing rose to 78.7 MHz/V. The pairs are now pfet 400/0.35 and nfet 240/0.15 um (191 fF/mA against 198 at first), and a lower pull needs a tail with less VDSAT at ss_cold or a smaller swing.
     - the noise bench's rows tail_slope_check (static slope from two carrier runs with the pair current stepped at the tail node, against the injected K) and gm_margin at every corner; ``make tail-split``
   * - C2
     - The trimmed band at the ss process missed its upper decision edge: at 105 C on the schematic core (2.4405 against 2.4448 GHz), and on the first extracted core at -40 C and 1.62 V (2.4626 against 2.4653 GHz), because the band folds near Vtune 0.55 V and reached only about 18 MHz above its value at 0.9 V.
     - high
     - The varactors were widened to 260/0.5 um with 32 um coupling MIMs, so every band spans 30 % more. Temperature is still not compensated (S4).
     - trim rows at every corner, on the extracted core
   * - C3
     - The varactor injection check spread 10.9 % at ss_cold (31.9 % with the narrower pairs), because the carrier's phase settles by up to 8 mrad early in the window there and the 0.2 mV tones gave sidebands of about 1 mrad.
     - medium
     - The varactor tones are 1 mV. Scratch runs of the ss_cold deck then agreed within 3.6 %.
     - varactor_injection_check at every corner

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The tail and tail-gate sensitivities were injected at 10 and 12 MHz and applied to noise at 1 MHz, while the bench's own static slope was 1.05 to 1.16 times the injected tail K. ``make tail-offset`` at ss_cold (a 1 us span, on the netlist of commit b3357ca) gave the tail K at DC, 1, 6 and 10 MHz as 1.146, 1.099, 0.963 and 1.000 times the 10 MHz figure, and the tail-gate K at 1, 6 and 12 MHz as 0.830, 0.981 and 1.000 times the 12 MHz figure.
     - medium
     - The tail's injection run is 1 us long and carries a 1 MHz tone, so the tail K is read at the offset itself, and the tail-gate K (injected at 12 MHz) takes the same scale, because the gate acts through the tail current. At ss_cold this gave 1.096 times the 10 MHz figure, in line with the 1 us run above. The tail_slope_check window was tightened from 0.8 to 0.9 at its lower end, where every run gave 1.04 or more, and kept at 1.25 at its upper end, because ss_cold reached 1.16.
     - the noise bench's tail_k_scale and k_tail_1m at every corner; ``make tail-offset`` outside CI, which adds the static slope
   * - T2
     - A .noise at the DC operating point cannot see the tail's thermal noise near 2 f0, which the switching pair mixes down to the offset.
     - medium
     - The tail's injection run also adds 10 uA at the tail node at 2 f0 + 14 MHz and 2 f0 - 18 MHz, placed from the static runs' carrier, and reads each one's K at the offset that it makes. The term is the tail node's current density at 4.88 GHz (a .noise at the operating point, without the pair's own devices, which gamma_eff holds) times the sum of both squared K. It was 2.1 % of A at tt in ``signoff sim signoff/aalic.toml noise --corner tt`` on commit adfd8d8 (the tones placed from the first injection run's carrier).
     - the noise bench's tail_2f0_share_pct and term_tail_2f0_dbc at every corner
   * - T3
     - The merged core gave the tail-node dummy the whole drawn diffusion of the tail net (356.7 um2) on its source, besides each finger's own, which is about 0.4 pF on the tail node that the layout does not have. The varactors on vtune and the row-end dummies on vdd and vss had the same fault, and reversed fingers had their drain and source sizes summed unswapped.
     - medium
     - Magic gives a device whose drain and source are one net the area of one terminal and the net's whole diffusion on the source of the first such device (a 'tool:' fault of the extraction). The merge in aalic/fingers.py shares that diffusion so that every finger and dummy carries its own and each net's total equals its drawn diffusion, and gives a reversed finger's drain sizes to the merged source.
     - tests/test_fingers.py on a small row; ``make extract`` prints the area moved on each net
   * - T4
     - The met4 and met5 trunks from the coil ports to the bank's centre (70.19 squares, 1.208 ohm a side) were missing from the simulated netlist, because the extraction is capacitance only.
     - medium
     - The merge splits each tank node at the bank and joins the parts with the trunk's resistance, computed from the centrelines that the layout script writes. The added loss lowers the amplitude by 4 % and raises the carrier by 17.6 MHz at tt (see the failure notes).
     - tests/test_trunk.py; ``make tank-loss`` (loaded Q 5.37 with the trunks, 5.76 with them shorted, on commit 8b283c8); every whole-circuit row
   * - T5
     - The start-up one-shot is timed from en alone. With en tied to vdd on a 10 us supply ramp, or with iref arriving 1 us after en, no useful pulse fires and the tail gate charges through its filter. At tt the tail gate stood 519 mV (ramp) and 670 mV (iref) below its final 0.682 V at the last input, and the tail current reached 90 % only after about 270 us.
     - high
     - Not fixed in the circuit. A bias-ready detector of kit devices could not place its trip point between the mirror's start and the lowest supply at every corner. The datasheet requires en to rise after vdd has reached 1.62 V and iref has settled.
     - ``make sequence`` (benches/sequence_ramp.sp and benches/sequence_iref.sp, outside CI, which record the failing sequences); the startup bench for the sequence that the datasheet allows
   * - T6
     - The datasheet gave Vtune as 0 to 1.8 V, although every band folds at low Vtune, below which the tuning gain changes sign and a loop that enters the fold latches. The lowest Vtune that the trim rows need at ss_cold (0.386 V) lies below the model's fold of the upper bands there (0.5 V).
     - medium
     - The datasheet's tuning section gives the fold and the usable Vtune range of each corner, the tuning gain at 0.9 V and the span of every band, which doc/datasheet.py renders from the model bench's parameters, and says how your loop must start, clamp and restart to stay out of the fold.
     - tests/test_datasheet.py on a small case; the tables come from the model bench of the sign-off run
