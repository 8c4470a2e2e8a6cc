Tank loss
=========

The tank is the 2 nH coil with the fixed MIM pair, the 4-bit band bank, the two AC-coupled varactors, the capacitance of the cross-coupled pair and the input of the CML buffer. Its loaded Q enters Leeson's formula squared, so every loss at tank_p and tank_n costs phase noise.

At band 0111, Vtune 0.9 V and tt, the passive tank (the pair's small-signal gm cancelled, its capacitance and output conductance kept, as in the noise bench) has a loaded Q of 6.01 and a differential resistance of 198.7 ohm at its zero phase. The coil alone has a Q of 10.58 there, so it carries 57.4 % of the loss. The script runs on the schematic blocks, and the core's schematic has no wire loads since the core was drawn, so its zero phase lies at 2.582 GHz, above the carrier of the extracted core. The split has not been run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Branch at the tank
     - Share of the loss (%)
   * - Coil
     - 57.35
   * - Cross-coupled pair
     - 32.48
   * - Band bank
     - 7.79
   * - Varactor network
     - 1.68
   * - CML buffer input
     - 0.71
   * - Rest (fixed MIM)
     - 0.00

The pair is the largest loss after the coil. Its output conductance at the operating point (1.84 mS for each nfet, 0.95 mS for each pfet) accounts for 27.8 % of the pair's 32.5 %. In the bank, each of the seven units that are on at code 0111 takes 0.79 % through its switch, and each of the eight units that are off takes 0.28 %.

These figures are from ``make tank-loss`` on commit 545ff99 (pfet pair 240/0.35 um, nfet pair 160/0.15 um, varactors 260/0.5 um).

Measuring the split
-------------------

You run the split with ``make tank-loss``, which is not part of CI and takes a few seconds. The script takes the tt header from the sign-off tool and copies the netlists. In the copy, the pair's gm is cancelled and a 0 V source is placed in series with every branch where it meets tank_p or tank_n. One .ac drives the tank differentially, and the real power into each branch, Re(V I*) / 2 summed over its probes, is read at the zero-phase frequency. Each share is a part of the power that the drive delivers. The script fails when the shares do not add up to 100 % within 0.5 %, because a branch without a probe would be missing from the sum.

Note that a branch's share is the power that enters it from the tank, wherever that power is then dissipated. The pair's cancelling currents are counted with their devices.
