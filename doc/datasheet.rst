AALIC datasheet
===============

AALIC is a 2.44 GHz LC voltage-controlled oscillator hard macro in SKY130 for the local oscillator of a 2.4 GHz transceiver. A complementary cross-coupled pair with an NMOS tail drives a tank of a 2 nH coil, a fixed MIM capacitor, two AC-coupled varactors and a 4-bit switched MIM bank. A 3-bit DAC mirrors the tail current from a reference current that you supply, and a CML buffer carries the carrier to your divider. You set the band code once, on the tester at 27 C and 1.8 V, and that code must then place 2.44 GHz inside the Vtune range over temperature and supply, which the trim rows judge. The band search logic finds that code from the divided carrier and a 32 MHz reference.

Block diagram
-------------

::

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

The oscillator, its coil, the tail DAC and the buffer form the macro. The band search is a separate logic block (rtl/band_search.sv) that drives the band pins.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vtune
     - input
     - 0 to 1.8 V. The carrier falls as Vtune rises.
   * - band3 to band0
     - input
     - 1.8 V CMOS. A higher code adds capacitance and lowers the carrier.
   * - tail2 to tail0
     - input
     - 1.8 V CMOS. Keep at 100 (3 mA).
   * - en
     - input
     - 1.8 V CMOS. Low powers the macro down.
   * - iref
     - input
     - 50 uA into the pin
   * - lo_p, lo_n
     - output
     - CML, to the divider input

The band search has its own pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - input
     - 32 MHz tester reference
   * - div_clk
     - input
     - carrier divided by 32, at most 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - A high level starts one search. It must be low for a reference cycle after done before the next search.
   * - band[3:0]
     - output
     - drives band3 to band0, 0111 from reset
   * - busy
     - output
     - high while a search runs
   * - done
     - output
     - high while band holds a result, until the next search starts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, vdd to vss
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Reference current into iref
     - 50 uA
   * - Tail code, tail2 to tail0
     - 100
   * - Vtune
     - 0 to 1.8 V
   * - Band code, band3 to band0
     - set once on the tester, then held

Results
-------

The kind column says what each figure was simulated on. An extracted figure comes from the whole circuit with the drawn core extracted (its parallel fingers merged) and the tail DAC, buffer and coil from their schematics. Phase noise is a model estimate, from Leeson's formula with the excess noise factor found by sideband injection, because ngspice devices are silent in transient. The model rows compare the frequency model with transistor runs on the extracted core, and the logic rows come from the band search in Icarus and from its routed flow.

.. include:: datasheet_results.rst

Figures
-------

The first three pictures are drawn by doc/plots.py, and each names in its footnote the run or the model parameters that it comes from. The layout picture is drawn by layout/plot.py.

.. figure:: frequency_vtune.png

   The carrier of every band code against Vtune at tt, 27 C and 1.8 V, from the frequency model.

.. figure:: trim_conditions.png

   The Vtune that the code trimmed at 27 C and 1.8 V needs for 2.44 GHz at each trim condition of each process, from the model, beside the trim bench's lowest and highest Vtune.

.. figure:: phase_noise.png

   The phase-noise estimate against offset from the noise bench's figures at tt, ss_cold and ff_hot.

.. figure:: vco_core_layout.png

   The drawn core, with tank_p to the left and tank_n to the right of its axis.

Power-down
----------

With en low the tail DAC pulls tail_g and buf_bias to vss, so the core's tail and the buffer's tail are off. The buffer also has its own pull-down on its tail gate, which holds it off while buf_bias discharges. The mirror gates are pulled to vdd, and the code legs are switched off. The reference diode has no enable switch, so the 50 uA into iref keeps its path to vss and the iref node stays below 1 V. In the CI run on a clean clone of commit 8580105 the bias bench found iref at 0.736 V at tt, 0.780 V at ss_cold and 0.692 V at ff_hot with en low, and a supply current of at most 2.54 uA (ff_hot). Every node stays within -0.3 V and vdd + 0.3 V with en low, which the row ``power_down_levels`` judges at each corner.

When en rises, a one-shot bypasses the tail-gate filter so that the tail current settles quickly, and the differential tank amplitude 200 ns after enable is judged by the row ``startup_amplitude``.

Power-up sequencing
-------------------

The start-up one-shot that bypasses the tail-gate filter is timed from the rising edge of en. You must therefore raise en only after vdd has reached 1.62 V and the 50 uA into iref has settled, in that order or with vdd and iref together. With en low the macro draws at most a few microamperes, and iref may be applied at any time. The startup bench checks this sequence (vdd and iref up, en stepped with a 100 ps edge through 1 kohm). In ``signoff sim signoff/aalic.toml startup --corner tt --samples 0`` on commit b3357ca the tail reached 90 % of its current 30.9 ns after en rose, and the differential amplitude 200 ns after en rose was 1.011 V.

Do not tie en to vdd, and do not raise en before iref is present. In either case the tail gate charges through its filter (about 3.7 Mohm into 20 pF), and the carrier takes hundreds of microseconds to reach its amplitude. ``make sequence`` runs both cases at tt on commit b3357ca:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Tail gate at the last input
     - Carrier 250 ns after the last input
     - Tail current at 90 %
   * - 10 us supply ramp with en tied to vdd, last input at vdd = 1.62 V
     - 0.163 V (final 0.682 V)
     - below 0.1 mV
     - 271 us after the ramp began
   * - en up, iref arriving 1 us later
     - 0.011 V (final 0.682 V)
     - below 0.1 mV
     - 276 us after en

Setting the band code on the tester
-----------------------------------

You set the code once, per part, with the following conditions held:

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Temperature
     - 27 C
   * - Supply
     - 1.8 V
   * - Vtune
     - held at 0.9 V
   * - Tail code
     - 100
   * - Reference
     - 32 MHz
   * - div_clk
     - the carrier divided by 32

Each measurement counts div_clk over a window of 1024 reference cycles (32 us). At 2.44 GHz the divided carrier gives 2440 counts in that window, which is the target. One count is 1 MHz of carrier. After every code change you must wait 32 reference cycles (1 us) for the bank to settle before the window opens. A count above 2440 means that the carrier lies above 2.44 GHz, so a higher code is needed.

The steps are those of the band search logic (rtl/band_search.sv):

1. Start from code 0000 and try the MSB, code 1000. Wait 1 us and count.
2. Keep the trial bit if the count lies above 2440, and clear it otherwise.
3. Repeat steps 1 and 2 for bits 2, 1 and 0, each time setting the next bit on top of the bits kept so far. The kept bits form the code.
4. Compare the code with its upper neighbour, code + 1. Reuse a count from the trials where one was taken at the same code, and count the other after 1 us of settling. Code 0000 is counted only when every trial bit was cleared, and code + 1 only when bit 0 was kept.
5. Keep the code whose count lies nearer 2440. A tie keeps the lower code, which has the higher carrier. Code 1111 has no upper neighbour and is kept as it is.

A search takes at most five windows, about 170 us. Each count is off from its carrier by less than one count, so of two codes whose distances from 2.44 GHz differ by less than 2 MHz, the search can keep the farther one.

Record the chosen code, the counts of the code and of code + 1, and the conditions (temperature, supply, Vtune, tail code and reference frequency). Then set the chosen code on band3 to band0 and hold it for the life of the part.

Frequency model
---------------

The frequency model (aalic/model.py) gives the carrier at any band code and Vtune for one process, temperature and supply. It takes the zero-phase frequency of the tank admittance, with the coil's series resistance, the bank units at their intended weights, the core's large-signal admittance from driven runs and the varactor networks over Vtune and swing, and adds the harmonic (Groszkowski) shift. The amplitude at which the admittances are taken is that of the oscillating tank at code 0111, from one whole-circuit run at the same condition, moved from code to code by the change of the balance between the core's conductance and the tank loss. Its parameters for every trim condition of tt, ss and ff are committed in aalic/model_parameters.json, which ``make model-parameters`` writes from block runs on the extracted core. The row ``model_agreement`` compares the model, on the run's own parameters, with the transistors at all 16 codes at Vtune 0.9 V, and the row ``model_parameters_current`` compares the committed parameters' table with the run's own.

To get a code table, load the parameters and ask for a condition by its name:

.. code-block:: python

   from aalic import model

   conditions = model.load()
   name = model.condition_name("tt", 27, 1.8)
   table = model.code_table(conditions[name], vtune=0.9)

The table holds the carrier of codes 0 to 15 in Hz, code 0 first. ``model.frequency(condition, code, vtune)`` gives a single point, and ``model.search_tables()`` gives the table at 0.9 V for every committed condition, which the band-search bench runs on.

Band fold at low Vtune
----------------------

Each band folds at low Vtune. There the tank swing drives the varactor gate towards accumulation, so the varactor capacitance passes a minimum and the tuning gain changes sign below it. A loop can hold lock only where the gain keeps its sign. The trim and bands benches place every target on the branch that falls with Vtune and print the lowest point of that branch on their sweep as ``fold_vtune_v``. In the CI run on a clean clone of commit 8580105 the trim bench printed 0.550 V and the bands bench 0.400 V at tt, ss_cold and ff_hot, so each fold lies at or below the point that each sweep found. Hold Vtune at 0.9 V whenever your loop starts, so that it stays on the falling branch.
