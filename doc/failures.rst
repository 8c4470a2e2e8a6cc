Design failures
===============

Each failure met while the design was brought up is kept here with its cause and fix. The run that showed it is named with each entry.

Carrier 1.7 % high at typical
-----------------------------

The first whole-circuit run of the lo bench at tt (``signoff sim signoff/aalic.toml lo --corner tt``) gave 2.4830 GHz at band 0111 and Vtune 0.9 V, outside the specification's 2.40 to 2.48 GHz. The tank had about 75 fF less differential capacitance than the frequency budget assumed, mostly because the buffer input and the divider load are lighter than the 170 fF set aside for them. The fixed MIM pair was raised from 10.4 x 10.4 um to 11.3 x 11.3 um (about 38 fF more per capacitor), and its bottom-plate estimate with it. The same bench then gave 2.4408 GHz, 0.754 V at the divider input and 9.66 mW.
