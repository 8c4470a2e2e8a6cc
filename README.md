# AALIC

AALIC is a trimmed 2.44 GHz LC voltage-controlled oscillator hard macro in SKY130 for the local oscillator of a 2.4 GHz transceiver. A complementary cross-coupled pair of low-threshold devices with an NMOS tail drives a tank made of a 2 nH coil, a fixed MIM capacitor, two AC-coupled pfet_01v8 varactors and a 4-bit switched MIM bank. A 3-bit DAC mirrors the tail current from a reference current that you supply, and a CML buffer carries the carrier to the divider. The band code is set once, on the tester at 27 C and 1.8 V, and must then hold 2.44 GHz inside the Vtune range over temperature and supply.

The tail was sized by sideband injection: its width from the tail-node carrier-to-sideband ratio (`make tail-sweep`), its length from supply pushing. A small current at 10 MHz is injected at the tank and at the tail node, and the phase index of the resulting sidebands gives each node's sensitivity. With each node's noise from `.noise`, this gives the excess noise factor that enters Leeson's formula. Every phase-noise figure below is a model estimate, because ngspice devices are silent in transient.

```
                 vdd
                  |
    vtune ---->+--+-----------+ tank_p +-------------+
 +--band ----->|   vco_core   +---+--->| cml_buffer  +---> lo_p, lo_n ---> divider input
 |  vbias ---->|              +-+ | +->|             |                        |
 | tail_g ---->+--------------+ | | |  +------^------+                        |
 |                       tank_n +-+-+         | buf_bias                      |
 |                            +---+-+-+       |                               |
 |                            | coil  |       |                               |
 |                            +-------+       |                               |
 |  iref, tail[2:0], en --->+----------+------+                               |
 |                          | tail_dac +---> tail_g, vbias                    |
 |                          +----------+                                      |
 |                                                                            |
 |  band[3:0] +-------------+<------------ div_clk (carrier / 32) ------------+
 +------------+ band_search |<--- ref_clk (32 MHz), rst_n, start
              +-------------+---> busy, done
```

The [AALIC datasheet](doc/datasheet.rst) is the user's guide to the macro and the one place for its ports and the band search's, operating conditions, supply current and output levels, the usable Vtune range with every band's tuning gain and span, the results of a sign-off run with plots, power-down behaviour, the tester procedure that sets the band code with its pass and fail rule, and the reference current that the trim tolerates. `make datasheet RUN_NAME="..."` regenerates its results, tuning and supply tables and its plots from the sign-off run in build/signoff/aalic, and the tester's pass rules from the committed model parameters and that run's trim bench, and RUN_NAME names that run in each.

## Results

The datasheet's Results table holds every row of the last sign-off run, the CI run on a clean clone of commit 0cc0da4 (2382 s and 228.0 CPU-minutes on 8 cores), which ran `signoff run signoff/vco_core.toml` and `signoff run signoff/aalic.toml`. Both ended SIGNOFF PASS, with an empty pending list. The core alone (signoff/vco_core.toml) started to 0.937 V at tt, 1.101 V at ss_cold and 0.842 V at ff_hot in that run, against the specification's 0.5 V, and the datasheet's table gives the whole circuit's start-up figures of the same run.

The phase-noise estimate of that run is -113.35 dBc/Hz at tt, -112.00 at ss_cold and -114.97 at ff_hot, against the specification's -110, so the worst corner is met by 2.0 dB. The stretch goal of -116 dBc/Hz at tt is missed by 2.65 dB. The estimate reads the tail's sensitivity at 1 MHz, counts the tail's noise near twice the carrier, and runs on a merged core that carries each finger's own diffusion and the tank trunks' resistance (see Phase noise held at 1 MHz in the design failures).

The drawn core is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS and covers 25,928 um2. All five planted faults were caught. A bank MIM unit drawn short fails LVS. The varactor bias resistors returned to vdd put the gates 1.62 to 1.98 V off vbias. Band bits 2 and 3 swapped at the bank put the carrier at 2.3328 GHz at tt. The same swap moved the model row to 0.509 % at ss_cold, against the row's 0.5 % and the 0.450 % of the run itself, so that fault is caught by a small margin, because the model bench measures each bank bit on the netlist that it runs and its model follows the swapped bits. A band search that keeps the farther neighbour fails 40 checks of its bench.

The model reads low against the transistors at almost every code. Its largest error lies at ss_cold, code 0011, where it reads 0.450 % low against the row's 0.5 %. At tt it reads at most 0.329 % low (code 1111), and at ff_hot at most 0.229 % low (code 1111). Each band folds at low Vtune (the trim and bands benches print it as fold_vtune_v), where the gain changes sign, and the varactors' gate oxide sets the top of the range at 1.45 V. The datasheet's Tuning range and band spans gives the usable range.

## Drawn core

The core is drawn by one klayout.db script, `layout/vco_core.py`, which `make layout` runs to write `build/gds/vco_core.gds`. Every device size sits in one table at the top of the script, copied from `circuits/vco_core.spice`, and the rows, patterns and positions are derived from it, so a size change in the schematic is a one-line edit in that table. `make extract` extracts the core with Magic (capacitance only) and merges its parallel fingers into one device each (`aalic/fingers.py`), because the finger-by-finger netlist made every whole-circuit run several times slower. The merge also gives every finger and dummy its own diffusion, because Magic puts a net's whole diffusion on one device whose drain and source share that net, and it splits each tank node at the bank to add the trunk's resistance (0.015 ohm a side of met5 in `make extract` on commit e98c478, from the centrelines that the layout script writes, `aalic/trunk.py`), because the extraction is capacitance only. It also prints the loop inductance of the paths from the coil ports to the bank and to the pairs, which the extraction leaves out. Both configurations simulate that netlist, so every bench of signoff/aalic.toml runs on the extracted core. The tail DAC, buffer and coil are not drawn and keep their schematics, with the top-level wire loads of `circuits/aalic.spice`.

The tank is mirrored about a vertical axis, with tank_p to the left and tank_n to the right, and each side's tank is a 78 um wide met5 sheet from its coil port at the top edge. Under the ports sit the pfet pair and the nfet pair, one row each, with the coupling capacitors and varactors beside them and the fixed capacitors beside the nfet row. The bank is under the pairs, in three rows of five nested units that each straddle the axis, so that every bit's centroid lies on the axis in the middle row. The tail, in six rows, and the band drivers are at the bottom, off the tank's path. Each pair is interdigitated in two-finger units (ABBA on one half of a row, its mirror image on the other), with a dummy at each row end. The paths from the ports to the pairs' centroid and to the bank's capacitive centre are 3.4 and 12.2 pH of loop inductance in `make extract` on commit e98c478, which no bench simulates (see Tank paths' inductance in the design failures). `make plot` draws `doc/vco_core_layout.png` with `layout/plot.py`.

The fixed MIMs are sized on the extracted core, 7.14 um square, to put band 0111 at Vtune 0.9 V on 2.44 GHz at tt. Note that Magic also counts the met4 top plate over the met3 bottom plate inside every MIM as wiring, about 4 % of each capacitor, although the capm plate between them is tied to the top plate.

## Frequency model

The frequency model (`aalic/model.py`) gives the carrier at any band code and Vtune, at the process, temperature and supply of its parameters. The carrier is the zero-phase frequency of the tank admittance: the coil with its series resistance at the corner's temperature, the core's large-signal admittance at code 0000, each bank bit's own admittance (the redrawn bank's MSB units add about 3.5 % less capacitance each than its LSB unit, so the LSB taken eight times would read the carrier low), and the varactor networks' large-signal change with Vtune. The harmonic (Groszkowski) shift is then added from the core's third and fifth harmonic currents. The core's admittance comes from runs that force a sine of 0.4 to 1.6 V across the tank, with the coil taken out. The amplitude at which everything is read is that of the oscillating tank at code 0111, from one whole-circuit run at the same corner, moved from code to code by the change of the balance between the core's conductance and the tank loss. The model also carries Leeson's estimate against offset (`model.phase_noise_dbc`) from the noise bench's figures, with the excess noise factor read at seven offsets from 10 kHz to 10 MHz, which gives the curve its flicker region.

The model bench runs those block runs at each corner, then the whole circuit at all 16 codes at Vtune 0.9 V, and prints the largest difference as freq_error_pct. The band-search bench runs on tables that the model makes from the committed parameters in `aalic/model_parameters.json`, which `make model-parameters` writes for the five trim conditions of tt, ss and ff (about 8 minutes on 6 cores). The CI checks those parameters only at its three corner conditions, so after a design change rerun it and commit the file. The model bench also prints table_drift_pct, the largest change of its corner's table between the committed parameters and its own, so CI fails when a design change leaves them stale.

## Running it

You need ngspice, Icarus Verilog 13 for the band search, Python 3.11 with the packages in requirements.txt, and the SKY130 PDK under `PDK_ROOT`. You also need the sign-off tool `signoff`, which this project does not contain. It is required: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which the checks print.

Run the whole circuit at typical and print its figures:

    make setup typical

Run the tests and the sign-off on every corner:

    make setup check

`make check` also draws and extracts the core (`make extract`) and runs `signoff run signoff/vco_core.toml` before the whole circuit. CI's CPU time was measured with `time bash .ci/run` on clean clones on 8-core machines, the last with an empty HOME:

| Commit | Wall | CPU, user plus system | Load while it ran |
|---|---|---|---|
| 0a3f1ae | 3116 s | 181.7 min (179.9 + 1.7) | at nice 10, beside other simulations (load about 13 to 16) |
| 1690f19 | 1619 s | 153.4 min (151.9 + 1.5) | alone, apart from short checks (load about 4 to 8) |
| 0cc0da4 | 2382 s | 228.0 min (225.6 + 2.4) | alone (load about 3 to 14, from its own jobs) |

The second run holds the new parts of the noise bench (the tail's 1 MHz run and the tones near 2 f0) and is 84 % of the first, so the aim of half was not reached. The third, on the circuit and benches of the settled state, took 49 % more CPU than the second, and no breakdown by bench was made. Note that on a 2-core machine its CPU time alone comes to about 114 minutes, close to CI's limit of 120. The lo and pushing benches now measure from 18 ns at a 3 ps step, the start-up decks cap their step at 10 ps, and the noise bench runs its two injection runs side by side at a 3 ps step, each shown against the old setting at tt (see CI CPU time in the design failures). What remains is spent where the figures need it: the noise bench's 1 us tail run, the 20 start-up samples (a 20 ps cap moved the amplitude by 5 %), and the 24 ns carrier runs of the trim, bands and model benches and the model fault, whose carrier still drifts by about 0.1 MHz per 4 ns at the end of the window.

`make tail-sweep` repeats the tail study (doc/tail_sweep.csv and doc/tail_sweep.png, last recorded on commit 8ba0927 with the schematic core, pfet pair 400/0.35 and nfet pair 240/0.15 um), which took 1952 s on two cores of a loaded machine. Its rule, the highest tail-node carrier-to-sideband ratio whose VDSAT fits the headroom at ss_cold, picks 1920/0.5 um (37.1 dB against 35.5 dB at 1920/1 um). The core now has a 2880/3 um tail, chosen with the noise and pushing benches in the settled state, because the sweep counts neither the tail's flicker noise nor its output conductance (see Phase noise in the settled state in the design failures). `make tail-split` prints how much of the tank's capacitance moves with the pair current, branch by branch, on the schematic core. `make gate-check` injects at a varactor gate at 1 and 10 MHz, which takes about 12 minutes. `make tail-offset` injects at the tail node and at the tail gate over a 1 us span at ss_cold (set TAIL_OFFSET_CORNER for another corner) and prints each K at 1, 6 and 10 or 12 MHz, and the tail's static slope, against the figures that the noise bench uses; it took about 25 CPU-minutes at its first run, and its last result is in the design review (case T1). `make sequence` runs the two power-up sequences that the datasheet forbids (en tied to vdd on a supply ramp, iref after en) at SEQUENCE_CORNERS (tt by default). `make settle` runs the part's own sequence from enable for 1.2 us at a 3 ps step at tt, ss_cold and ff_hot against the lo bench's run, whose bias nodes start where they settle, and prints how long the carrier takes to stay within 1 MHz (about 15 minutes on three cores). Its last result is in the datasheet's Power-down section.

`make search` runs the band search in Icarus (iverilog and vvp, version 13) on every table of tests/cases/search_*.txt and on the frequency model's tables, then its reset test, which takes a few seconds. A table holds the carrier of codes 0 to 15 in Hz, one a line. The testbench accepts a code whose distance from 2.44 GHz exceeds the nearest code's by at most 2 MHz, two counts' worth, because each of the two counts compared last is off by less than one count.

`make tank-loss` prints the loaded Q of the passive tank at tt and the share of each branch at the tank in its loss, which takes a few seconds. Its last result is in the Tank loss document.

`make flow` runs the kit's stock OpenROAD flow (ORFS, from `FLOW_HOME`) on rtl/band_search.sv for sky130hd on two cores, with its work, results and reports under build/flow/. It then times the routed block with the flow's extracted parasitics at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, one at a time, with a 5 % derate. It prints the violations (route DRC, antenna and placement) and the worst setup and hold slacks over both corners, which the search_flow bench of signoff/aalic.toml reports. Set `BAND_SEARCH_RTL` to run it on another copy of the logic. A run takes about 2 minutes. Note that the violations are the router's own DRC, antenna and placement checks, and the flow's GDS is not run through the kit's KLayout DRC. Both corners are timed with the one parasitics file that the flow extracts (6_final.spef).

`make band-step` steps the band code from 0111 to 1000 at tt and prints the time until the carrier settles within 1 MHz (benches/band_step.sp, 254 s of CPU on commit e98c478). Its last result is in the datasheet's tester procedure. `make iref-sensitivity` runs the lo bench with iref at 45, 50 and 55 uA at tt, ss_cold and ff_hot, one run folder for each current, and prints the carrier's slope in MHz/uA and in band steps per 10 % of iref (about 10 minutes on two cores). It has not been run on this circuit.

`make crossings` runs the bias, start-up and lo benches once at the specification's crossings (slow and cold, fast and hot at low supply, passives against transistors), which takes about 7 minutes. `make bands-mismatch` runs the bands bench at tt on 10 fixed-seed mismatch samples and prints, for each sample, every step of the bank at Vtune 0.9 V as a share of the mean step (benches/bank_dnl.py), because the band search assumes a monotone bank. It took about 42 minutes before the 16-code table was added, which adds about 16 runs to each sample. Both run outside CI, and their last results are recorded in the Crossing runs page under doc/.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; aalic.spice wires them |
| layout/ | the core's klayout.db script, its extraction configuration and the script that draws its picture |
| benches/ | ngspice decks, the command benches (bands, trim, noise, model, band_search), the band search's testbenches (benches/band_search_tb) and the scripts and configurations run outside CI |
| rtl/ | the band search in SystemVerilog |
| aalic/ | measurement and deck code: waveforms, sidebands, Leeson, searches, the whole-circuit harness, the pair and the passive tank, the finger merge, the reader of a sign-off run's files |
| tests/ | unit tests; tests/cases holds their inputs; tests/faults holds the planted faults |
| flow/ | the band search's OpenROAD configuration, its constraints, the Tcl run after the clock tree and at sign-off, and the script that runs the flow and prints its figures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its generated results table and plots and the scripts that make them (datasheet.py, plots.py), design review, design failures, the tail study, the tank loss, the crossing runs, the layout picture |

The reference documents are cited by title. "Theoretical Analysis of Low Phase Noise Design of CMOS VCO" (Kao and Hsu) gives the sideband-injection procedure and Leeson's formula with the excess noise factor. "A Packaged 1.1-GHz CMOS VCO with Phase Noise of -126 dBc/Hz at a 600-kHz Offset" (Hung and O) gives the gm margin, the tail filtering and the varactor bias.
