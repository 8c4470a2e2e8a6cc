# AALIC

AALIC is a trimmed 2.44 GHz LC voltage-controlled oscillator hard macro in SKY130 for the local oscillator of a 2.4 GHz transceiver. A complementary cross-coupled pair of low-threshold devices with an NMOS tail drives a tank made of a 2 nH coil, a fixed MIM capacitor, two AC-coupled pfet_01v8 varactors and a 4-bit switched MIM bank. A 3-bit DAC mirrors the tail current from a reference current that you supply, and a CML buffer carries the carrier to the divider. The band code is set once, on the tester at 27 C and 1.8 V, and must then hold 2.44 GHz inside the Vtune range over temperature and supply.

The tail was sized by sideband injection: its width from the tail-node carrier-to-sideband ratio (`make tail-sweep`), its length from supply pushing. A small current at 10 MHz is injected at the tank and at the tail node, and the phase index of the resulting sidebands gives each node's sensitivity. With each node's noise from `.noise`, this gives the excess noise factor that enters Leeson's formula. Every phase-noise figure below is a model estimate, because ngspice devices are silent in transient.

```
                vdd
                 |
   vtune ---->+--+-----------+ tank_p +-------------+
band[3:0]---->|   vco_core   +---+--->| cml_buffer  +---> lo_p, lo_n ---> divider input
   vbias ---->|              +-+ | +->|             |
  tail_g ---->+--------------+ | | |  +------^------+
                        tank_n +-+-+         | buf_bias
                             +---+-+-+       |
                             | coil  |       |
                             +-------+       |
   iref, tail[2:0], en --->+----------+------+
                           | tail_dac +---> tail_g, vbias
                           +----------+
```

## Results

All figures below come from one run, `signoff run signoff/aalic.toml` on commit 18238d5, with the schematic blocks, before the core was drawn (see Drawn core for the extracted figures). Phase noise is a model estimate (Leeson's formula with the injected sensitivities). A dash means that the bench printed no figure at that corner, and the reason is on the pending list.

| Row | Specification's limit | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|---|
| Carrier at the divider input, band 0111, Vtune 0.9 V | 2.40 to 2.48 GHz at tt | 2.4390 GHz | 2.4302 GHz | 2.4027 GHz | schematic |
| Swing at the divider input | at least 0.3 V | 0.791 V | 0.855 V | 0.730 V | schematic |
| Power, core, bias and buffer | at most 15 mW at tt | 10.06 mW | 8.91 mW | 11.89 mW | schematic |
| Start-up amplitude 200 ns after enable | at least 0.5 V | 1.002 V (20 samples: 0.976 to 1.02 V) | 1.137 V | 0.916 V | schematic |
| Band coverage, Vtune placing 2.44 GHz | 0.4 to 1.4 V | 0.890 V | 0.789 V | 1.002 V | schematic |
| Band overlap | at least 20 % | 66.9 % | 61.0 % | 67.5 % | schematic |
| Trim, lowest Vtune needed | at least 0.25 V | 0.324 V | - (open) | 0.283 V | schematic |
| Trim, highest Vtune needed | at most 1.45 V | 1.107 V | - (open) | 1.133 V | schematic |
| Supply pushing | at most 30 MHz/V | 19.6 MHz/V | 23.8 MHz/V | 19.1 MHz/V | schematic |
| Phase noise at 1 MHz | at most -110 dBc/Hz | -109.97 dBc/Hz (open) | -110.40 dBc/Hz (1) | -111.24 dBc/Hz | model estimate |
| gm margin of the pair, Rp (gm_n + gm_p) / 2 | at least 2.5 | 3.83 (2) | 4.60 (2) | not run | schematic |
| Static tail slope over the injected tail sensitivity | 0.8 to 1.25 | 1.068 (2) | 1.182 (2) | not run | schematic |
| Model against transistors | within 0.5 % | not built | not built | not built | model |

(1) From the CI run on commit 5af5e91, after the noise bench stopped exiting on its own varactor consistency check (10.9 % at ss_cold, open). The other figures of that run equal the ones above.

(2) From `signoff sim signoff/aalic.toml noise` at tt and ss_cold on commit dda5502, which added these rows. The other noise figures of those runs equal the ones above. The static slope is 5.88e10 Hz/A at tt and 6.80e10 Hz/A at ss_cold, against 5.51e10 and 5.76e10 Hz/A from injection at 10 MHz, and it moves by less than 0.2 % when the carrier is measured 120 ns later. Because the estimate takes the tail's K at 10 MHz, a K at 1 MHz as high as the static slope would raise the tail term by up to 1.4 dB at ss_cold.

The band folds below Vtune 0.55 V (trim bench, tt and ff_hot) and below 0.4 V (bands bench), where the gain changes sign; see Using the band code. The figures of the design review's own rows (tail headroom, power-down levels, tail-gate filter, enable disturbance, injection checks) are printed by the same run.

## Drawn core

The core is drawn by one klayout.db script, `layout/vco_core.py`, which `make layout` runs to write `build/gds/vco_core.gds`. Every device size sits in one table at the top of the script, copied from `circuits/vco_core.spice`, and the rows, patterns and positions are derived from it, so a size change in the schematic is a one-line edit in that table. `make extract` extracts the core with Magic (capacitance only) and merges its parallel fingers into one device each (`aalic/fingers.py`), because the finger-by-finger netlist made every whole-circuit run several times slower. Both configurations simulate that netlist, so every bench of signoff/aalic.toml runs on the extracted core. The tail DAC, buffer and coil are not drawn and keep their schematics, with the top-level wire loads of `circuits/aalic.spice`.

The tank is mirrored about a vertical axis, with tank_p to the left and tank_n to the right. From the top edge down you find the coil ports on met5, the pfet pair in two rows, the nfet pair, the tail in four rows, the bank and the band drivers. Each pair is interdigitated in two-finger units (ABBA on one half of a row, its mirror image with A and B exchanged on the other), with a dummy at each row end, and the pfet pair's second row exchanges A and B so that its two centroids coincide. The tail sits under the pairs' axis. The fixed capacitors sit beside the pfet rows, one each way across the tank. The coupling capacitors, varactors and bias resistors are placed as mirror images beside the bank. Each bank unit straddles the axis, and the units are stacked so that every bit's centroid lies on the axis at the bank's centre (8 units of bit 3 outermost, then 4, 2 and the single LSB unit in the middle). Both tank nodes run to the coil ports on equal met4 and met5 trunks. `make plot` draws `doc/vco_core_layout.png` with `layout/plot.py`.

Magic finds about 450 fF more on each tank node than the schematic's old wire-load estimate, so the fixed MIM was re-centred on the extracted core (7.85 um square). Note that Magic also counts the met4 top plate over the met3 bottom plate inside every MIM as wiring, about 4 % of each capacitor, although the capm plate between them is tied to the top plate.

## Ports

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vtune | input | 0 to 1.8 V; the carrier falls as Vtune rises |
| band3 to band0 | input | 1.8 V CMOS; a higher code adds capacitance |
| tail2 to tail0 | input | 1.8 V CMOS; keep at 100 (3 mA) |
| en | input | 1.8 V CMOS; low powers the macro down |
| iref | input | 50 uA into the pin; it stays below 1 V with en low |
| lo_p, lo_n | output | CML to the divider input |

## Using the band code

Set the code on the tester at 27 C and 1.8 V with Vtune held at 0.9 V. Step the code by binary search from the MSB (a higher code lowers the carrier), then compare the result with its upper neighbour and keep the code whose carrier lies nearer 2.44 GHz. Hold Vtune at 0.9 V whenever the loop starts. Note that each band folds at low Vtune, where the tank swing drives the varactor gate towards accumulation and the gain changes sign (the trim and bands benches print the fold as fold_vtune_v). A loop that starts at 0.9 V stays on the falling branch.

## Running it

You need ngspice, Python 3.11 with the packages in requirements.txt, and the SKY130 PDK under `PDK_ROOT`. You also need the sign-off tool `signoff`, which this project does not contain. It is required: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which the checks print.

Run the whole circuit at typical and print its figures:

    make setup typical

Run the tests and the sign-off on every corner:

    make setup check

`make check` also builds the layout and runs `signoff run signoff/vco_core.toml` first, which took 590 s on two cores. The layout targets use the klayout package from requirements.txt, or the Python that `PYTHON_EXE` names. On the 8-core machine used for development, the whole CI (.ci/run on a clean clone, commit 5af5e91) took 836 s, 826 s of them in the sign-off.

`make tail-sweep` repeats the tail study (doc/tail_sweep.csv and doc/tail_sweep.png, last recorded on commit e29358c, before the tail was widened to 1920/1 um), which takes about 20 minutes on two cores. `make gate-check` injects at a varactor gate at 1 and 10 MHz, which takes about 12 minutes.

`make tank-loss` prints the loaded Q of the passive tank at tt and the share of each branch at the tank in its loss, which takes a few seconds. Its last result is in the Tank loss document.

`make crossings` runs the bias, start-up and lo benches once at the specification's crossings (slow and cold, fast and hot at low supply, passives against transistors), which takes about 4 minutes. `make bands-mismatch` runs the bands bench at tt on 10 fixed-seed mismatch samples, which takes about 42 minutes. Both run outside CI, and their last results are recorded in the Crossing runs page under doc/.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; aalic.spice wires them |
| layout/ | the core's klayout.db script, its extraction configuration and the script that draws its picture |
| benches/ | ngspice decks, the command benches (bands, trim, noise) and the scripts and configurations run outside CI |
| aalic/ | measurement and deck code: waveforms, sidebands, Leeson, searches, the whole-circuit harness, the pair and the passive tank, the finger merge |
| tests/ | unit tests; tests/cases holds their inputs; tests/faults holds the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design failures, the tail study, the tank loss, the crossing runs, the layout picture |

The reference documents are cited by title. "Theoretical Analysis of Low Phase Noise Design of CMOS VCO" (Kao and Hsu) gives the sideband-injection procedure and Leeson's formula with the excess noise factor. "A Packaged 1.1-GHz CMOS VCO with Phase Noise of -126 dBc/Hz at a 600-kHz Offset" (Hung and O) gives the gm margin, the tail filtering and the varactor bias.
