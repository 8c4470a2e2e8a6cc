Tank loss
=========

The tank is the 2 nH coil with the fixed MIM pair, the 4-bit band bank, the two AC-coupled varactors, the capacitance of the cross-coupled pair and the input of the CML buffer. Its loaded Q enters Leeson's formula squared, so every loss at tank_p and tank_n costs phase noise.

At band 0111, Vtune 0.9 V and tt, the passive tank of the merged extracted core (the pair's small-signal gm cancelled, its capacitance and output conductance kept, as in the noise bench) has a loaded Q of 5.37 and a differential resistance of 170.3 ohm at its zero phase, 2.4712 GHz. The coil alone has a Q of 10.13 there, so it carries 53.6 % of the loss.

.. list-table::
   :header-rows: 1

   * - Branch at the tank
     - Share of the loss (%)
   * - Coil
     - 53.63
   * - Cross-coupled pair
     - 31.36
   * - Tank trunks
     - 6.70
   * - Band bank
     - 6.38
   * - Varactor network
     - 1.38
   * - CML buffer input
     - 0.56
   * - Rest (fixed MIM, wiring)
     - 0.00

The pair is the largest loss after the coil. Its output conductance at the operating point (2.03 mS for each nfet, 1.15 mS for each pfet) accounts for 27.1 % of the pair's 31.4 %. The tank trunks are the met4 and met5 runs from the coil port to the bank, 70.19 squares and 1.208 ohm a side (see Tank trunks). The bank's current passes through them, so they cost as much as the bank's own switches. With the trunks shorted, the same tank has a loaded Q of 5.76 and 182.4 ohm at 2.4696 GHz.

.. list-table::
   :header-rows: 1

   * - Tank at tt, band 0111, Vtune 0.9 V
     - Zero phase (GHz)
     - Rp (ohm)
     - Loaded Q
   * - With the trunks
     - 2.4712
     - 170.3
     - 5.37
   * - Trunks shorted
     - 2.4696
     - 182.4
     - 5.76

These figures are from ``make tank-loss`` on commit 8b283c8.

Tank trunks
-----------

The extraction is capacitance only, so ``make extract`` adds the trunks' resistance when it merges the fingers. The layout script writes the centreline of each trunk (``build/gds/vco_core.trunks.json``) from the same numbers that draw it: from the coil port down to the jog, across to the bank's leg and down to the bank's centre, where every bit's centroid lies. Each segment counts its length over its width in squares. The met4 and met5 runs are joined by via4 along their length and are taken in parallel, each with the nominal sheet resistance and temperature coefficients of the kit's generic metal resistors (0.046 ohm/sq for met4, 0.0275 ohm/sq for met5, in the PDK's combined ngspice models).

Magic gives each trunk and everything on it one net, so the merge splits it. Every MIM on the tank node whose other plate is an internal net (a bank unit's switch node or a varactor gate) is moved, with every element between the tank node and such a plate, to a node named for the tank node with ``_bank`` appended. The two resistors join that node to the tank node. The pair, the fixed MIM and the wiring capacitance stay on the tank node, where the coil, the buffer and every bench find it. Note that the coupling MIMs join the leg near the top of the bank, so placing them at the bank's centre overstates the loss of the varactor network slightly.

Measuring the split
-------------------

You run the split with ``make tank-loss``, which is not part of CI and takes about 10 s. It runs ``make extract`` first, takes the tt header from the sign-off tool and copies the merged core and the top level. In the copy, the pair's gm is cancelled and a 0 V source is placed in series with every branch where it meets tank_p, tank_n or the bank's side of a trunk. One .ac drives the tank differentially, and the real power into each branch, Re(V I*) / 2 summed over its probes, is read at the zero-phase frequency. Each share is a part of the power that the drive delivers. The script fails when the shares do not add up to 100 % within 0.5 %, because a branch without a probe would be missing from the sum. The sweep is then repeated with the trunks shorted, which gives the loaded Q without them.

Note that a branch's share is the power that enters it from the tank, wherever that power is then dissipated. The pair's cancelling currents are counted with their devices.
