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
   * - T7
     - Vtune 1.8 V overstresses the varactor oxide, and the tester's count window missed larger steps.
     - medium
     - The usable range stops at 1.45 V, and the window takes the largest step and the model's error.
     - the datasheet's tuning and tester sections

Fourth review
-------------

A review of commit 33c5752 found that every carrier and phase-noise figure was taken while two slow bias nodes still held offsets from start-up, and that the capacitance-only extraction left out the inductance of the tank trunks. The figures of the settled state in this table come from the runs named in the design failures (Figures taken before the slow bias nodes settled, Tail gate left off by its own start-up, Phase noise in the settled state) and from the runs named here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - As the oscillation builds up, charge coupled through the tail's gate-drain capacitance moves tail_g, which sits behind the 16 Mohm filter (about 0.3 ms), and the varactor gates' rectified swing charges vbias, whose RC to vss held it for several microseconds. Every bench measured within the first microsecond. At tt a copy of the lo bench gave 2.4579 GHz with tail_g 6.65 mV above tail_ref, against 2.4760 GHz with both nodes shorted to where they settle.
     - high
     - Fixed. vbias returns to vss through about 110 ohm, and the varactor gates through 1.5 kohm instead of 5 kohm, so the gates settle with about 8 ns. Every run that starts from the operating point holds tail_g at its operating point and puts 1 kohm beside each varactor gate while the kicked tank builds up, and lets both go before its window (benches/hold.spice). Each such run prints both nodes' mean distance from their operating points over its window. The operating point holds the leakage through the filter, which is where tail_g settles (0.34 to 0.47 mV below tail_ref at ff_hot).
     - rows ``settle_tail_g`` and ``settle_varactor_gates`` (lo bench) and ``settle_tail_g_pushing`` and ``settle_varactor_gates_pushing`` (pushing bench) at every corner; the bands, trim, model and noise benches print the same figures; ``make settle``
   * - U2
     - The start-up one-shot ended 93 to 108 ns after enable, before the amplitude had settled, so the carrier drifted for about 1.5 ms after enable, and the tester procedure gave no wait before it counted.
     - high
     - Fixed. A trailing bypass (a small nfet switch with a half-size dummy) keeps tail_g on tail_ref for about 600 ns after enable, until the swing has settled and the replica has taken back the charge that the swing coupled onto the tail gate. The datasheet gives the time from enable until the carrier stays within 1 MHz of its settled value, and the tester procedure waits for it.
     - ``make settle``, which runs the part's own sequence from enable at a 3 ps step against the lo bench's held run at every corner; the startup row (the part's own sequence, 20 samples at tt)
   * - U9
     - Each tank node ran 168 um on a 2.4 um met4 and met5 trunk from the coil port to the bank, about 0.18 nH of loop inductance in series with the bank and the varactors, which the capacitance-only extraction leaves out. Added to a copy of the lo bench at tt it moved the carrier by -11.6 MHz.
     - medium
     - Fixed. The core is drawn with the pairs right under the coil ports, the varactor network and fixed MIMs beside them and the bank under them, each side's tank on a 78 um wide met5 sheet. A first floorplan with the bank at the ports left the pairs 100 um away (65 pH of loop, -7.1 MHz). The paths from the ports to the pairs' centroid and to the bank's capacitive centre are now 3.4 and 12.2 pH of loop. Both added in series in a copy of the lo bench at tt moved the carrier by -1.63 MHz.
     - ``make extract``, which prints both paths' loop inductance (aalic/trunk.py, tests/test_trunk.py); the copies of the lo bench named in the design failures (Tank paths' inductance)

Review of the settled-state changes
-----------------------------------

The changes for U1, U2 and the phase noise in the settled state (a 2880/3 um tail, the 8 Mohm filter, the trailing bypass, the faster varactor-gate return and the benches' hold) were read by a reviewer who got only the specification and the changed plan (cases V). A second reviewer read the later changes (the floorplan, the wider varactors and the cascode on the tail DAC's legs) in the same way (cases W), and a third the start-up boost that a second replica shares (cases X). Their findings:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The plan sampled tail_g 550 ns after enable, before the trailing bypass opens at the slow corner, and took 1 MHz as 0.25 mV at every corner, so the leakage offset of 0.39 mV at ff_hot would take about 0.2 ms to come within 1 MHz.
     - medium
     - Fixed. ``make settle`` runs to 1.2 us, after the trailing bypass has opened at every corner, and compares carriers, not tail_g. At ff_hot 1 mV of tail_g moves the carrier by about 1.9 MHz (1.49 mV gave 2.8 MHz), so the leakage offset is worth under 1 MHz there.
     - ``make settle``
   * - V2
     - The pushing bench's offsets from the held state were printed but not judged, and a change of offset between supply steps would tilt the slope.
     - medium
     - Fixed. Rows on the pushing bench's largest offsets at every corner. Their spread over the supply steps at ss_cold was 0.04 mV for tail_g and 0.2 mV for the gates, under 0.5 MHz/V.
     - rows ``settle_tail_g_pushing`` and ``settle_varactor_gates_pushing``
   * - V3
     - Windows of 8 and 19 ns cannot hold a 10 MHz injection.
     - none
     - The noise bench's injection runs fit over 0.5 and 1 us from 170 ns, with the carrier's drift fitted out, and print their own offsets from the held state. The short windows belong to the carrier benches, which inject nothing.
     - the noise bench's settle figures
   * - V4
     - With en tied to vdd on a supply ramp, no one-shot fires and tail_g charges through its filter.
     - medium
     - Not changed. This is case T5: the datasheet requires en to rise after vdd and iref have settled.
     - ``make sequence``
   * - V5
     - The phase noise was shown at ss_cold alone, and the thermal terms grow when hot.
     - medium
     - Checked. The noise bench gave -113.35, -112.00 and -114.97 dBc/Hz at tt, ss_cold and ff_hot on commit 0dbaab2.
     - row ``phase_noise`` at every corner
   * - V6
     - The bench's hold is an ideal element that stands in for the part's bypasses.
     - medium
     - Partly fixed. The hold is let go before every window and only sets the state that the run starts from, and the rows above judge how far the nodes lie from where they settle. ``make settle`` compares the held run with the part's own sequence at every corner. It is not in CI, because each run is 1.2 us at a 3 ps step, about 10 CPU-minutes a corner.
     - ``make settle``; the settle rows
   * - V7
     - The carrier at 3, 5 and 10 ps fits an error linear in the step, which would put 3 ps 1.35 MHz low.
     - low
     - Not a fault. A 1.5 ps run of the lo bench at tt gave 0.3 MHz above the 3 ps run, so the error falls faster than the step.
     - the design failures (Figures taken before the slow bias nodes settled)
   * - V8
     - The band step's settling after a code change is timed by ``make band-step`` alone.
     - low
     - Not changed here. The tester waits 1 us after every code change.
     - ``make band-step``
   * - V9
     - The varactor gates' 1.5 kohm return puts a pole near 20 MHz, close to the injection tones.
     - low
     - Not changed. The varactor injection check at ss_cold rose from 2.3 % to 8.8 % (against the row's 10 %), while tt and ff_hot stay under 1 %. The varactor term is about 12 dB below the total, so the spread is worth under 0.1 dB.
     - row ``varactor_injection_check``
   * - V10
     - The trunks' resistance is left out of the capacitance-only extraction.
     - none
     - Already in the merge (aalic/fingers.py). It is now 0.014 ohm a side on the new sheets.
     - ``make extract``
   * - W1
     - The legs' cascode might leave too little headroom at ss, 105 C and 1.62 V, where the trimmed band is shortest, and its bias source might then follow vdd.
     - medium
     - Checked. An operating point at ss, 105 C and 1.62 V gave 0.27 V of VDS over VDSAT for the cascode and for the legs, and 0.05 V for the bias source, whose current then moves the cascode's gate by a few mV. The replica current rose 0.6 % from 1.62 to 1.98 V there.
     - the trim bench at every corner, which holds the code over 105 C and 1.62 V
   * - W2
     - The cascode lowers the legs' VDS against the reference diode's, so the replica current falls 3 to 4 %.
     - low
     - Accepted. The fixed MIM was re-centred with the cascode in place, and the trim and noise benches were rerun with it.
     - row ``lo_frequency``; the trim and noise rows
   * - W3
     - The plan's pushing figure did not follow from its own breakdown of the tail current's supply dependence.
     - low
     - Measured. The pushing bench gave 16.8 MHz/V at ss_cold with every change in place.
     - row ``supply_pushing``
   * - X1
     - A short low pulse on en might leave the one-shots' capacitors charged, so that no bypass fires when en rises again.
     - low
     - Not changed. Each one-shot's MIM has its own reset nfet on en_b, which empties it within about 10 ns. A short low pulse on en was not run.
     - not run
   * - X2
     - When the one-shot ends, the second replica's switch opens and its channel charge, with the switches' skew, pulls tail_ref down.
     - medium
     - Accepted. ``make settle`` shows the carrier 14 MHz high in the window 240 to 260 ns after en at ss_cold, and within 1 MHz from 460 ns after en, so the wait before the tester's first count stays 1 us.
     - ``make settle``; row ``startup_amplitude``, judged at 200 ns before the edge
   * - X3
     - New nodes might float or leak in power-down.
     - low
     - Checked. tail_ref is pulled to vss and code_sum to vdd with en low, and the boost's pfet switch is off. The power-down row covers every node.
     - row ``power_down_levels``
   * - X4
     - The second replica's off switch (nfet_01v8_lvt 32/0.15 um) leaks from tail_ref when hot, which steals replica current.
     - low
     - Accepted. The bias bench at ff_hot gave 3.334 mA of tail current, against 3.340 mA before the second replica, 0.2 %.
     - the bias bench
   * - X5
     - The short boost output's ratio to the long replica output moves with process and temperature.
     - low
     - Measured. At the three CI corners and the four crossings, tail_g stood within -1 to +6 mV of its final level 100 ns after enable.
     - row ``startup_amplitude`` with its 20 mismatch samples at tt; ``make crossings``
