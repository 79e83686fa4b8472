# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix that was kept. Every figure is from the schematic. Figures of a failure come from the runs made while designing it out (`signoff sim signoff/pudrix.toml BENCH --corner CORNER`, or a block deck where the entry says so), and figures after a fix come from `signoff run signoff/pudrix.toml` as `.ci/run` makes it.

## Common-mode loop starved at slow_cold

The filter nodes sat 146 mV below VCM at slow_cold. The common-mode pair had 8.9 kohm of degeneration on each side and 10 um devices, so the tail of its sink unit was left with 0.38 V and the loop ran out of current. The pair was widened to 20 um, which lowered its VGS enough to keep the tail sink in saturation at -40 C and 3.0 V.

## Integrator DC gain of 33 with short PMOS loads

Loads of 0.5 um length, tried to cut the gate capacitance on the common-mode loop, gave each node a DC gain of 33 against the 50 that the plan needs. Their output resistance was too low even behind 6 kohm of degeneration. The loads went back to 1 um, and the integrator gain is 56 at fast_hot and 86 at typical.

## Common-mode loop margin of 55 degrees from the sense divider

With 24 fF of bypass across each 1 Mohm sense resistor, the sense node formed a capacitive divider with the common-mode pair's gates and the resistor's own substrate capacitance. That put a pole-zero pair near 3 MHz and took 30 degrees at the crossover. The bypass is now 96 fF a side and the pair's degeneration 8 kohm a side, which lowers the loop's crossover. The margin is 54 to 62 degrees over the corners.

## Group delay deviation of 2.3 % from capacitors sized on the plan's values

Sizing each bank from the ladder alone left node 3, the smallest, with 0.37 pF of cell, switch and wiring capacitance on top of its 1.43 pF, so the ladder's ratios were wrong and the delay fell 2.3 % by half the cutoff in the 20 MHz range. Each node's capacitance was then measured in place with every transconductor input held at VCM, and each bank a is now the ladder value less that parasitic. The deviation is 0.12 % in the 20 MHz range at typical.

## Cutoff 0.7 % low from a ladder-only target

After the wire loads were added to pudrix_gm, resizing the banks so that each node held exactly the ladder's capacitance at the cell's measured 306 uS put the 20 MHz range at 19.86 MHz. The cells' excess phase and losses make the real filter 0.7 % slower than the ideal ladder with the same nodes. `pudrix/capacitors.py` now also simulates the whole filter at code 4 and scales each range's nodes by the ratio of its measured to its predicted cutoff, and two passes gave 19.998 and 10.000 MHz.

## Switch fingers wider than the kit's 10 um

The first switch layout used single fingers of 62 to 90 um, whose edges leak less, to bring the off bank's corner below 1 kHz at ff and 125 C. The kit's device limits give 10 um as the widest finger, so the switches now use fingers of 10 um or less. An AC run of pudrix_caps alone puts the off corner of every bank near 1.2 kHz at fast_hot and below 10 Hz at typical and slow_cold. The group delay, which is what that corner would spoil, is referred to 10 kHz and stays under 1.4 % at every corner.

## Supply rejection of 36.0 dB, at the limit

The worst of 20 mismatch samples at typical rejects 50 mV of supply ripple by 36.02 dB, so the row is met with no margin. In that sample the BIAS1 line carries 1.3 mV of ripple at 2 MHz, and with the line held by an ideal source the same sample rejects 57 dB. The ripple is a 0.18 % modulation of the whole IE1 loop current, which the loop, crossing over near 1 MHz, does not correct at 2 MHz. Four things were tried on that sample and none is kept: four diode units on the line made it worse (33.7 dB), because the four times larger mirror outputs carry four times the ripple current; PMOS cascodes on the mirror outputs, a 1 pF bypass from the mirror gate to VDD and ideal tails in both error amplifiers each changed the output ripple by less than 2 %. The source of the loop's ripple is not found yet.

## wrdata read in the wrong layout

The startup bench reported 3074 mA. ngspice's wrdata joined `v(outp)+v(outn) -i(vdd)` into one expression and wrote two vectors, and the reader took the four columns for three vectors in the single-scale layout. The reader now accepts the default layout only, which cannot be confused with another vector count, and the bench writes `i(vdd)` without a sign.

## ngspice crash on .nodeset

A `.nodeset` on the filter nodes, added to help the operating point at fast_hot, made ngspice 45 end with a segmentation fault as soon as the kit's models and the full netlist were loaded. The nodesets were removed. The operating point converges at every corner with `method=gear`, which the configuration sets for every run.
