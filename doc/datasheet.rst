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
     - Used from the fold up to 1.45 V (see Tuning range and band spans). The carrier falls as Vtune rises. At 1.8 V the varactor gate oxide exceeds the 1.95 V rating of the kit's 1.8 V FETs at ss, -40 C, 1.98 V and at ff_hot, so keep your loop's compliance at or below 1.45 V.
   * - band3 to band0
     - input
     - CMOS, vss or vdd. A higher code adds capacitance and lowers the carrier.
   * - tail2 to tail0
     - input
     - CMOS, vss or vdd. Keep at 100 (3 mA).
   * - en
     - input
     - CMOS, vss or vdd. Low powers the macro down.
   * - iref
     - input
     - 50 uA into the pin, sunk to vss by a diode-connected nfet
   * - lo_p, lo_n
     - output
     - CML, differential, to the divider input

The en, band and tail-code inputs are static CMOS inverters on vdd, referenced to vss. Drive a one at vdd and a zero at vss. The inputs have no pull devices, so you must drive every one of them in every mode, also while en is low. With en low the tail code has no effect, and the band code still sets the bank but draws no static current.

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

The count runs in the div_clk domain. Its gate crosses there through two flip-flops, and the count returns by a handshake whose flag crosses back through two flip-flops, so the count bus needs a false path in the flow's constraints. Each clock domain has its own reset synchroniser, so every output is defined while rst_n is low, even with both clocks stopped. Note that a search waits for its count without a time limit, so busy stays high when div_clk is absent.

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
     - the corner's usable range (see Tuning range and band spans)
   * - Band code, band3 to band0
     - set once on the tester, then held

Results
-------

The kind column says what each figure was simulated on. An extracted figure comes from the whole circuit with the drawn core extracted (its parallel fingers merged) and the tail DAC, buffer and coil from their schematics. Phase noise is a model estimate, from Leeson's formula with the excess noise factor found by sideband injection, because ngspice devices are silent in transient. The model rows compare the frequency model with transistor runs on the extracted core, and the logic rows come from the band search in Icarus and from its routed flow.

.. include:: datasheet_results.rst

Supply current and output levels
--------------------------------

The macro draws its current from vdd, apart from the 50 uA that your reference drives into iref. The current with en high is the lo bench's mean power over the supply, with the carrier running at band 0111 and Vtune 0.9 V, and the current with en low is the bias bench's. The swing at the divider input is the results table's row ``lo_swing``, given as a differential peak, half the peak-to-peak of lo_p minus lo_n.

.. include:: datasheet_electrical.rst

Every bench loads lo_p and lo_n with the input of a CML divide-by-2. That load is the master and the slave clock pairs, each device an nfet_01v8_lvt of 8/0.15 um in two fingers, with 20 fF of wire on each side. Keep your divider's input within that load, because the carrier and the swing were judged with it.

Figures
-------

The first three pictures are drawn by doc/plots.py, and each names in its footnote the run or the model parameters that it comes from. The layout picture is drawn by layout/plot.py.

.. figure:: frequency_vtune.png

   The carrier of every band code against Vtune at tt, 27 C and 1.8 V, from the frequency model.

.. figure:: trim_conditions.png

   The Vtune that the code trimmed at 27 C and 1.8 V needs for 2.44 GHz at each trim condition of each process, from the model, beside the trim bench's lowest and highest Vtune.

.. figure:: phase_noise.png

   The phase-noise estimate against offset from the noise bench's figures at tt, ss_cold and ff_hot. The bench reads the excess noise factor A at seven offsets from 10 kHz to 10 MHz, and each line names its flicker corner, the offset below which 1 + A is more than twice its 10 MHz value. Below that corner the estimate falls faster than 20 dB a decade, because the tail's flicker noise and the tail-gate filter's noise rise towards low offsets, so your loop bandwidth should lie above it where close-in noise matters.

.. figure:: vco_core_layout.png

   The drawn core, with tank_p to the left and tank_n to the right of its axis.

Power-down
----------

With en low the tail DAC pulls tail_g and buf_bias to vss, so the core's tail and the buffer's tail are off. The buffer also has its own pull-down on its tail gate, which holds it off while buf_bias discharges. The mirror gates are pulled to vdd, and the code legs are switched off. The reference diode has no enable switch, so the 50 uA into iref keeps its path to vss and the iref node stays below 1 V. The iref level and the supply current with en low are in Supply current and output levels. Every node stays within -0.3 V and vdd + 0.3 V with en low, which the row ``power_down_levels`` judges at each corner.

When en rises, the tail DAC charges the tail gate in two timed steps. For about 170 ns a wide switch bypasses the tail-gate filter, while a boost adds about four times the replica current and a second replica of four times the size shares it, so the tail gate charges about five times as fast and stops at its own level. Then for about 600 ns after en a small switch keeps the tail gate on the replica while the swing settles and the replica takes back the charge that the growing swing couples onto the tail gate. The small switch leaves the tail gate within 0.2 mV of its settled value when it opens. The differential tank amplitude 200 ns after enable is judged by the row ``startup_amplitude``.

The carrier stays within 1 MHz of its settled value from 320 ns after en rises at tt, 460 ns at ss_cold and 280 ns at ff_hot. ``make settle`` runs the part's own sequence from enable, with a thermal-size kick and a 3 ps step, to 1.2 us at each corner, and compares it with the lo bench's run, whose bias nodes start where they settle (on commit 90faeac):

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier settled within 1 MHz after en (ns)
     - Carrier at 1.2 us against the lo bench (MHz)
     - Power at 1.2 us against the lo bench (%)
   * - tt
     - 320
     - +0.006
     - -0.07
   * - ss_cold
     - 460
     - -0.001
     - -0.03
   * - ff_hot
     - 280
     - -0.28
     - +0.28

At ff_hot the tail gate still stands 0.29 mV above its settled value at 1.2 us, because the junction leakage on the tail gate moves it through the 8 Mohm filter's 0.4 ms time constant. The carrier moves by the -0.28 MHz of the table over about a millisecond.

Power-up sequencing
-------------------

The start-up one-shot that bypasses the tail-gate filter is timed from the rising edge of en. You must therefore raise en only after vdd has reached 1.62 V and the 50 uA into iref has settled, in that order or with vdd and iref together. With en low the macro draws at most a few microamperes, and iref may be applied at any time. The startup bench checks this sequence (vdd and iref up, en stepped with a 100 ps edge through 1 kohm). In the CI run on a clean clone of commit 0cc0da4 the tail reached 90 % of its current 65.0 ns after en rose at tt, 81.3 ns at ss_cold and 61.4 ns at ff_hot, and the differential amplitude 200 ns after en rose was 0.932, 1.098 and 0.837 V.

Do not tie en to vdd, and do not raise en before iref is present. In either case the start-up bypass is over before the mirror has its current, so the tail gate charges through its filter (about 8 Mohm into 52 pF, a time constant of about 0.4 ms), and the carrier takes of the order of a millisecond to reach its amplitude. ``make sequence`` runs both cases (en tied to vdd on a 10 us supply ramp, and iref arriving 1 us after en). It has not been run on this circuit, so this datasheet gives no figure for either case.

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

Raise en with vdd and iref already up, as Power-up sequencing requires, and wait at least 1 us before the first count, because the carrier settles within 1 MHz of its final value up to 460 ns after en. Each measurement counts div_clk over a window of 1024 reference cycles (32 us). At 2.44 GHz the divided carrier gives 2440 counts in that window, which is the target. One count is 1 MHz of carrier. After every code change you must wait 32 reference cycles (1 us) for the bank to settle before the window opens. A count above 2440 means that the carrier lies above 2.44 GHz, so a higher code is needed.

The steps are those of the band search logic (rtl/band_search.sv):

1. Start from code 0000 and try the MSB, code 1000. Wait 1 us and count.
2. Keep the trial bit if the count lies above 2440, and clear it otherwise.
3. Repeat steps 1 and 2 for bits 2, 1 and 0, each time setting the next bit on top of the bits kept so far. The kept bits form the code.
4. Compare the code with its upper neighbour, code + 1. Reuse a count from the trials where one was taken at the same code, and count the other after 1 us of settling. Code 0000 is counted only when every trial bit was cleared, and code + 1 only when bit 0 was kept.
5. Keep the code whose count lies nearer 2440. A tie keeps the lower code, which has the higher carrier. Code 1111 has no upper neighbour and is kept as it is.

A search takes at most five windows, about 170 us. Each count is off from its carrier by less than one count, so of two codes whose distances from 2.44 GHz differ by less than 2 MHz, the search can keep the farther one.

The 1 us wait is long enough. ``make band-step`` runs the whole circuit at tt with Vtune at 0.9 V and steps the code from 0111 to 1000, which switches all four bits at once, and reports the time after the step until every 8-cycle period of the carrier lies within 1 MHz (one count) of its final frequency. On commit e98c478 it moved the carrier from 2.4314 to 2.4049 GHz and settled in 234 ns, and the last two 40-cycle windows of the run differed by 0.06 MHz. A count that opens 1 us after a code change is therefore clear of the step.

A part passes when every rule below holds, and you must reject it otherwise:

.. include:: datasheet_tester.rst

Record the chosen code, the counts of the code and of code + 1, and the conditions (temperature, supply, Vtune, tail code and reference frequency). Then set the chosen code on band3 to band0 and hold it for the life of the part.

Reference current after trim
----------------------------

The carrier follows iref through the tail current, so the trim holds only while your iref stays at its value on the tester. A higher iref lowers the carrier, so your loop must lower Vtune towards the fold, and a lower iref raises Vtune towards 1.45 V. You must therefore supply an iref that holds its value at 27 C and 1.8 V over temperature and supply. ``make iref-sensitivity`` runs the lo bench with iref at 45, 50 and 55 uA at tt, ss_cold and ff_hot and prints the carrier's slope in MHz/uA and in band steps per 10 % of iref. It has not been run on this circuit, so this datasheet gives no tolerance for iref.

Frequency model
---------------

The frequency model (aalic/model.py) gives the carrier at any band code and Vtune for one process, temperature and supply. It takes the zero-phase frequency of the tank admittance, with the coil's series resistance, each bank bit at its own measured admittance, the core's large-signal admittance from driven runs and the varactor networks over Vtune and swing, and adds the harmonic (Groszkowski) shift. The amplitude at which the admittances are taken is that of the oscillating tank at code 0111, from one whole-circuit run at the same condition, moved from code to code by the change of the balance between the core's conductance and the tank loss. Its parameters for every trim condition of tt, ss and ff are committed in aalic/model_parameters.json, which ``make model-parameters`` writes from block runs on the extracted core. The row ``model_agreement`` compares the model, on the run's own parameters, with the transistors at all 16 codes at Vtune 0.9 V, and the row ``model_parameters_current`` compares the committed parameters' table with the run's own.

To get a code table, load the parameters and ask for a condition by its name:

.. code-block:: python

   from aalic import model

   conditions = model.load()
   name = model.condition_name("tt", 27, 1.8)
   table = model.code_table(conditions[name], vtune=0.9)

The table holds the carrier of codes 0 to 15 in Hz, code 0 first. ``model.frequency(condition, code, vtune)`` gives a single point, and ``model.search_tables()`` gives the table at 0.9 V for every committed condition, which the band-search bench runs on.

Tuning range and band spans
---------------------------

Each band folds at low Vtune. There the tank swing drives the varactor gate towards accumulation, so the varactor capacitance passes a minimum and the tuning gain changes sign below it. A loop can hold lock only where the gain keeps its sign. The usable Vtune range of a corner therefore runs from the highest fold of its 16 bands up to 1.45 V, the top of the trim range. The tables below give the fold, the usable range and the tuning gain (Kvco) at Vtune 0.9 V at each corner, and then every band's gain and span, from the frequency model on the corner's own parameters. The model finds the fold on the 0.1 V grid of its varactor sweep, and it agrees with the transistors within the row ``model_agreement`` at Vtune 0.9 V.

.. include:: datasheet_tuning.rst

The top of the range is set by the varactors' gate oxide. Their gates rest at vbias, near vss, and swing below it with the tank, while the channel sits at Vtune, so the oxide sees about Vtune plus the gate's swing. A copy of the lo bench that also records the largest gate-to-channel voltage (band 0111, tail code 100, on commit e98c478) gave:

.. list-table::
   :header-rows: 1

   * - Condition
     - At Vtune 1.45 V
     - At Vtune 1.8 V
   * - ss, -40 C, 1.98 V
     - 1.83 V
     - 2.18 V
   * - ff_hot (105 C, 1.98 V)
     - 1.73 V
     - 2.08 V

At Vtune 1.8 V the gate oxide therefore exceeds the 1.95 V to which the SKY130 device details rate the 1.8 V FETs, the range in which their models hold. You must keep your charge pump's output compliance, or clamp your loop filter, at or below 1.45 V.

The trim and bands benches, which run the transistors, print the lowest point of the falling branch on their own sweeps as ``fold_vtune_v``. In the CI run on a clean clone of commit 0cc0da4 the bands bench printed 0.400 V at tt, ss_cold and ff_hot, where its sweep starts, and the trim bench printed 0.550 V at each, so over the five trim conditions of each process some band folds between 0.25 and 0.55 V.

Your loop must also keep Vtune above the fold. A loop that enters the fold sees the gain change sign, drives Vtune further down and latches at its lower limit. To stay out of it:

- start every acquisition with the loop filter precharged to 0.9 V,
- limit the charge pump's output compliance, or clamp the loop filter output, to no lower than 0.35 V, which keeps Vtune off the rail and still reaches the lowest Vtune that the trim rows need (row ``trim_vtune_low`` in Results),
- restart acquisition from 0.9 V whenever your lock detector reports no lock with Vtune at that lower limit.

Note that at ss_cold the model puts the fold of bands 0111 to 1111 at 0.5 V, above that lower limit, so the restart is what recovers a loop that overshoots there.
