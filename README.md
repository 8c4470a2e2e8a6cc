# AALIC

AALIC is a trimmed 2.44 GHz LC voltage-controlled oscillator hard macro in SKY130 for the local oscillator of a 2.4 GHz transceiver. A complementary cross-coupled pair of low-threshold devices with an NMOS tail drives a tank made of a 2 nH coil, a fixed MIM capacitor, two AC-coupled pfet_01v8 varactors and a 4-bit switched MIM bank. A 3-bit DAC mirrors the tail current from a reference current that you supply, and a CML buffer carries the carrier to the divider. The band code is set once, on the tester at 27 C and 1.8 V, and must then hold 2.44 GHz inside the Vtune range over temperature and supply.

The tail was sized by sideband injection. A small current at 10 MHz is injected at the tank and at the tail node, and the phase index of the resulting sidebands gives each node's sensitivity. With each node's noise from `.noise`, this gives the excess noise factor that enters Leeson's formula. Every phase-noise figure below is a model estimate, because ngspice devices are silent in transient.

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

RESULTS_TABLE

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

`make tail-sweep` repeats the tail study (doc/tail_sweep.csv and doc/tail_sweep.png), which takes about 20 minutes on two cores.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; aalic.spice wires them |
| benches/ | ngspice decks and the command benches (bands, trim, noise) |
| aalic/ | measurement code: waveforms, sidebands, Leeson, searches |
| tests/ | unit tests; tests/cases holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the tail study |

The reference documents are cited by title. "Theoretical Analysis of Low Phase Noise Design of CMOS VCO" (Kao and Hsu) gives the sideband-injection procedure and Leeson's formula with the excess noise factor. "A Packaged 1.1-GHz CMOS VCO with Phase Noise of -126 dBc/Hz at a 600-kHz Offset" (Hung and O) gives the gm margin, the tail filtering and the varactor bias.
