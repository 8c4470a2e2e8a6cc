Tank loss
=========

The tank is the 2 nH coil with the fixed MIM pair, the 4-bit band bank, the two AC-coupled varactors, the capacitance of the cross-coupled pair and the input of the CML buffer. Its loaded Q enters Leeson's formula squared, so every loss at tank_p and tank_n costs phase noise.

At band 0111, Vtune 0.9 V and tt, the passive tank (the pair's small-signal gm cancelled, its capacitance and output conductance kept, as in the noise bench) has its zero phase at 2.4665 GHz. Its differential resistance there is 182.0 ohm and its loaded Q is 5.75. The coil alone has a Q of 10.11 at that frequency, so it carries only 57.5 % of the loss, which agrees with the ratio of the two Qs (56.9 %).

.. list-table::
   :header-rows: 1

   * - Branch at the tank
     - Share of the loss (%)
   * - Coil
     - 57.52
   * - Cross-coupled pair
     - 34.06
   * - Band bank
     - 6.48
   * - Varactor network
     - 1.35
   * - CML buffer input
     - 0.60
   * - Rest (fixed MIM and wire loads)
     - 0.00

The pair is the largest loss after the coil. Each NMOS device takes about 10.7 % and each PMOS device about 6.3 %. Their output conductance at the operating point (2.12 mS for each NMOS device, 1.15 mS for each PMOS device) accounts for 29.8 % of the pair's 34.1 %. In the bank, each of the seven units that are on at code 0111 takes 0.66 % through its switch, and each of the eight units that are off takes 0.23 %.

These figures are from ``make tank-loss`` on commit 902dd11, with the schematic blocks.

Measuring the split
-------------------

You run the split with ``make tank-loss``, which is not part of CI and takes a few seconds. The script takes the tt header from the sign-off tool and copies the netlists. In the copy, the pair's gm is cancelled and a 0 V source is placed in series with every branch where it meets tank_p or tank_n. One .ac drives the tank differentially, and the real power into each branch, Re(V I*) / 2 summed over its probes, is read at the zero-phase frequency. Each share is a part of the power that the drive delivers. The script fails when the shares do not add up to 100 % within 0.5 %, because a branch without a probe would be missing from the sum.

Note that a branch's share is the power that enters it from the tank, wherever that power is then dissipated. The pair's cancelling currents are counted with their devices.
