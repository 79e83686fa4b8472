# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. Figures of a failure come from the runs made while designing it out (`signoff sim signoff/pudrix.toml BENCH --corner CORNER`, or a block deck where the entry says so), and figures after a fix come from `signoff run signoff/pudrix.toml` as `.ci/run` makes it. Every figure is from the schematic unless the entry says that it is from the extracted transconductor.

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

The first switch layout used single fingers of 62 to 90 um, whose edges leak less, to bring the off bank's corner below 1 kHz at ff and 125 C. The kit's device limits give 10 um as the widest finger, so the switches now use fingers of 10 um or less. An AC run of pudrix_caps alone puts the off corner of every bank near 1.2 kHz at fast_hot and below 10 Hz at typical and slow_cold. The group delay, which is what that corner would spoil, was then referred to 10 kHz, which hid the corner (see the entry on the off bank below).

## Supply rejection of 36.0 dB, at the limit

The worst of 20 mismatch samples at typical rejects 50 mV of supply ripple by 36.02 dB, so the row is met with no margin. In that sample the BIAS1 line carries 1.3 mV of ripple at 2 MHz, and with the line held by an ideal source the same sample rejects 57 dB. The ripple is a 0.18 % modulation of the whole IE1 loop current, which the loop, crossing over near 1 MHz, does not correct at 2 MHz. Four things were tried on that sample and none is kept: four diode units on the line made it worse (33.7 dB), because the four times larger mirror outputs carry four times the ripple current; PMOS cascodes on the mirror outputs, a 1 pF bypass from the mirror gate to VDD and ideal tails in both error amplifiers each changed the output ripple by less than 2 %. The source was found later. The ripple only becomes differential through the DC imbalance that the mismatch of the translinear quad leaves along the ladder, and with the quad built from independent single-emitter instances the same row rejects 53 dB at worst (see the entries on the quad below).

## wrdata read in the wrong layout

The startup bench reported 3074 mA. ngspice's wrdata joined `v(outp)+v(outn) -i(vdd)` into one expression and wrote two vectors, and the reader took the four columns for three vectors in the single-scale layout. The reader now accepts the default layout only, which cannot be confused with another vector count, and the bench writes `i(vdd)` without a sign.

## ngspice crash on .nodeset

A `.nodeset` on the filter nodes, added to help the operating point at fast_hot, made ngspice 45 end with a segmentation fault as soon as the kit's models and the full netlist were loaded. The nodesets were removed. The operating point converges at every corner with `method=gear`, which the configuration sets for every run.

## Common-mode loop margin lost to a starved sink

To bring the common-mode loop back to its 60 degree design target, the pair's degeneration was first raised from 8 to 12 kohm a side. The margin rose to 61.3 degrees at fast_hot, but at slow_cold the 0.6 V across each resistor left the pair's sink unit 0.13 V and pushed it into triode. The nodes then sat 0.26 V below VCM, and the 84 degrees reported there came from a loop that had lost its gain. The degeneration went back to 8 kohm and 0.3 pF across the pair's sources now adds a lead zero near 33 MHz. A sweep of that capacitor at fast_hot gave 66.7, 70.9, 74.7 and 76.7 degrees for sides of 10, 12, 14 and 16 um, and 51.7 degrees at 28 um, where the crossover jumped to 56 MHz. The 14 um square was kept (cmloop bench, schematic).

## Group delay of 3.02 % in one mismatch sample with sixteen quad instances

With Q3 to Q6 built from sixteen single-emitter instances, eight samples of the trim bench at typical gave one sample at 3.02 % group delay in the 10 MHz range and 66 mV of output offset, while the others stayed at 1.4 % or less. Its delay was flat to 1 MHz and rose 3 % by 5 MHz, a change of shape that the trim does not take out. Thirty-two instances a device brought the same eight samples to 1.40 % at worst and the offset to 29 mV at worst (trim and offset benches, schematic).

## Operating point of the extracted cell in gmin stepping

With the extracted pudrix_gm in all six positions, every operating point went through dynamic gmin stepping and one AC deck of the trim bench took a minute, which left one mismatch sample of the trim bench unfinished after 30 minutes. A 1 Tohm shunt on every node (`rshunt=1e12` in the configuration's options) brought one deck down to 11 s with the same cutoff to 0.001 %. The cmloop bench at fast_hot then still failed its operating point at code 7, where every stepping method gave up and the transient operating point ended in NaN. A 100 pS shunt (`rshunt=1e10`) brought that case in within 19 s in a deck of its own, but not in the whole bench (see the last entry).

## Off bank back below 1 kHz at fast_hot

With the group delay referred to 1 Hz, the trim bench at fast_hot gave a deviation of 55.3 % in the 20 MHz range, because the off bottom plate was held only by its switch's leakage. Each plate is now tied to its own node by a minimum sg13_hv PMOS, and the same run gives 0.48 % (trim bench, schematic).

## A tie that turned on before its switch opened

In the first soft close the switch gate followed RANGEON down about 15 ns late, so for that time a tie joined a node to a closed switch. A transient of the range_toggle deck at tt, run outside signoff, showed node 3's common mode falling 85 mV as RANGE went low. The switch gate is now a NOR on RANGEB and RANGEON a NAND on the inverted gate, so the ties turn on only once the switches are off. Node 3 then falls 31 mV, from the switches' own channel charge.

## Switch gate edge kicking node 3

A switch gate rising in 7 ns coupled into the plates before the channels formed. Node 3 jumped 27 mV in a range_toggle transient at fast_hot, run outside signoff, and the settling time grew to 2.27 us. The driver's pull-up was narrowed so that the gate rises in about 100 ns.

## Walk current taking headroom from the cascodes

The charge that the walks draw through the banks comes from the cells' loads, and node 1 sags while it flows. Walks of about 1.2 us left the output cascodes Q7 and Q8 of the node 1 cells at 0.229 V at fast_hot and 0.204 V at ss, 125 C and 3.0 V (range_toggle bench), against 0.262 and 0.257 V before the change. The node 1 walk was slowed to 0.7 times its current and the timer lengthened, which gives 0.239 and 0.221 V. The figure has no row, and the device is still active there.

## Operating point lost with RANGE high

After the walks were resized, the node capacitance run of `pudrix/capacitors.py` failed with "Transient op failed". The NAND and NOR of the switch logic each left their middle series node held by no device in one state. A small PMOS and NMOS on RANGEB now hold those nodes.

## Output pair near saturation at the hot corners

With VB 0.3 V below VD, the whole loss of VBE at 125 C fell on Q5 and Q6, which sat at 0.27 V collector-emitter at fast_hot and 0.28 V at ss, 125 C and 3.0 V. VB now sits 0.218 V below VD, where Q5 and Q7 are equal at 125 C, and VD sits 0.46 V above VCM instead of 0.52 V to pay for it. An operating-point deck of the whole IP at code 4 puts Q5 and Q7 at 0.36 V or more, and Q1 at 0.51 V or more, at fast_hot, at ss, 125 C and 3.0 V, and at ff, 125 C and 3.0 V. The signal and the range edge still take the cascodes lower for a moment (see the walk entry above).

## Shorted layout dummies in the collector-emitter record

The first thd and range_toggle runs on the extracted transconductor ended in an ngspice error, `vecmax(v(0))`. The extraction keeps the dummy HBTs of the quad array, whose collector and emitter are both on VSS, and the record asked for the voltage of ground. Devices whose collector and emitter are one net are now left out of the record, and a collector on ground is written as the negative emitter voltage.

## Operating point of the extracted filter in the cmloop bench at fast_hot

With the extracted pudrix_gm in all six positions, one CI run met every row but cm_loop_pm at fast_hot, where the cmloop bench's twelve operating points (codes 0 and 7, both ranges, three nodes) did not all converge and the run hit its 30 minute time-out. A failing point gives up in dynamic and true gmin stepping and in source stepping, and the transient operating point then ends in NaN in an npn13G2 of an input cell. Which of the twelve points fails changes with small changes of the options. Decks of the bench run outside signoff gave these results: a 1 Tohm shunt converged on the first six points and failed code 7, a 100 pS shunt failed from the fourth point on, the KLU solver failed every code 7 point with a 100 pS or 1 Tohm shunt, more gmin steps made it worse, and driving the code and range through altered sources instead of a reset failed the first point. The filter's benches at first stayed on the transconductor's schematic, where every point converges.

The cmloop bench is now a command bench (`pudrix/cmloop.py`) that runs each code and range in an ngspice of its own. Only the AC magnitude of the loop-break sources changes between the three nodes of a deck, so there is no reset and one operating point serves all three sweeps. On the extracted cell the four decks at fast_hot converged in 3.5 minutes and gave 69.8 degrees, against 74.6 degrees on the schematic (cmloop bench).

## Trim hold that held nothing

The first `make trim-hold` run chose code 4 at all five process corners, and their cutoffs agreed within 0.1 %. A process corner in signoff's configuration sets only the MOS models (and the diode models at ss and ff), while the cutoff follows the MIM corner, so the run had tested drift over supply and temperature alone. The five corners now take the HBT, rppd and MIM corners with their MOS corner (wcs at ss, bcs at ff, and rppd and MIM skewed against each other at sf and fs), and the codes range from 1 to 7 (trim_hold bench, extracted transconductor).

## Behavioural model optimistic on supply ripple

Over six mismatch samples at typical, the model filter rejects 2 MHz ripple by 64.2 dB at worst, against 53.6 dB for the transistor filter in the psrr deck (model_ripple bench, both on the extracted transconductor). The model's only supply path is each cell's supply term, fitted at low frequency to the mismatched cell, and the ripple in most samples comes through the transistor blocks around the cells. The transistors also turn the ripple on the bias lines into a differential signal through the gain of cells that carry the mismatch's DC imbalance, which the model leaves out. No fix was kept then. The six entries after this one rework the model's supply coupling and compare the two filters on the same part, and the psrr bench remains the figure that counts.

## Model supply term taken at one frequency

The model's supply term was each cell's differential output current per volt of VDD at 100 kHz, the lowest point of the characterisation sweep. Characterised in the filter's own netlist at tt with seed 5, the six cells coupled 10 to 136 nS at 100 kHz but 71 to 1101 nS at 2 MHz, because the bias loops stop correcting the ripple on their lines near 1 MHz. The supply also modulated every cell's gain by 7.4 % per volt at 2 MHz, which turns the DC imbalance of a mismatched ladder into ripple. Each cell's coupling and gain modulation are now fitted from 100 kHz to 50 MHz as ratios of fourth-order polynomials, and the model carries the cell's offset current, so the model filter has the part's DC imbalance. These figures come from the characterisation deck of the model_ripple bench, run by hand at tt with seed 5 on the extracted transconductor.

## Model and transistor ripple from two different parts

The model's cells were characterised in a deck of their own and the transistor filter was the psrr bench's deck. The kit draws each instance's mismatch in the order of the expanded netlist, so under one seed the two rows of a sample came from different parts. A deck of three npn13G2 instances showed the draws following the instance order, nested or not, and skipping ideal elements. Every deck of the model_ripple bench now puts the transconductors after the filter's other blocks, the cells are characterised in the psrr deck with the transconductors opened, and the bench stops unless the buffer's first follower has the same drawn emitter area in every deck of a sample. With the new order, seed 5 draws a part that rejects 71.1 dB in the 20 MHz range, against 54.1 dB for the part of the psrr bench's own order, and the model filter's output offset came within 0.06 mV of the transistors' 4.04 mV (model_ripple bench run by hand at tt, extracted transconductor).

## Ladder common mode held at VCM in the model

The model held each output's common mode to VCM with 1 mS. In the transistor filter the ladder nodes ripple by 74 mV at 2 MHz where VCM ripples by 51 mV, because each cell's loads push 2.9 uA of common-mode current per 50 mV of supply into a common-mode output admittance of only 90 to 160 uS. The buffer and the cells turn that common mode into a differential signal through their mismatch. With the ladder's common mode tied to VCM by 5 mS from each node, the same part rejects 81.6 dB instead of 67.5 dB. The model now has the cell's common-mode admittance, its common-mode supply current and its differential current from the input and output common modes. The figures are from seed 1 at tt, in hand runs of the model_ripple bench's decks, and the tied case is a row of its record in [Behavioural model](model.md).

## BIAS2 ripple on an unloaded line

With the common mode modelled, the model filter of seed 1 rejected 60.6 dB at 2 MHz against 67.5 dB for the transistors. Its ladder ripple matched the transistors' within 2 uV at node 3, but BIAS2 rippled by 1.2 mV against 2.7 mV in the transistor filter, where the cells' sinks couple ripple onto the line through their gates. The buffer's sinks turn BIAS2 ripple into a differential output. The model now takes BIAS2 as a port, with each cell's gate load and the supply current that it draws through it, and the same part then agreed with the transistors within 0.2 dB. These are hand runs of the model_ripple bench's decks at tt with seed 1, on the extracted transconductor.

## False operating point of the model filter

In the first run of the reworked model_ripple bench over 20 samples at tt, sample 9 stopped in the transient of the 10 MHz range with a time step too small. The model filter's operating point had node 1 at 0.54 and 4.25 V, because the model's transfer gm (x + a3 x^3) turns back beyond 2.4 V for the fitted a3 of -0.057 per square volt, and the ladder found a solution out there. The third-order term is now taken as x / sqrt(1 + 2 |a3| x^2), which keeps the cubic term and saturates instead of turning back, and the same sample then ran.

## BIAS1 ripple that follows the cells' input common mode

At tt with seed 2 the model filter rejects 75.0 dB in the 10 MHz range against 68.6 dB for the transistors, though every cell's output current at 2 MHz, predicted at the transistor filter's own node voltages, lies within 1 to 3 nA of its actual 3 to 36 nA. BIAS1 ripples by 1.25 mV in the characterisation deck and by 1.46 mV in the transistor filter, because the drains of the IE1 sinks follow the input common mode, which the characterisation deck holds at VCM and which ripples 20 mV apart from it on the ladder. In a part whose cells' couplings nearly cancel, those 15 % decide the result. No fix was kept. It needs BIAS1 as a model port, with each cell's coupling onto the line from its input common mode. These are hand runs of the model_ripple bench's decks at tt with seed 2, on the extracted transconductor.

## Function bench past its time-out in CI

In the first CI run with the model bench and the circuit faults, the function bench's 5 us transient of the whole IP took 29 minutes at tt and at slow_cold and did not finish at fast_hot within signoff's default 30 minutes, with eight simulations sharing the machine. The same deck at tt alone took 17 minutes. The bench was first given an hour (`minutes = 60`). These are CI runs with the extracted transconductor. Decks of the bench run alone at tt outside signoff, each to 1.5 us, then showed where the time goes: saving only the four nodes that the post reads left the time at 342 s and cut the memory from 635 to 87 MB, a maximum step of 0.5 ns in place of 0.25 ns took it to 181 s, and leaving out the extracted cell's shorted dummy devices took it to 269 s. In the 5 us record the gains were settled to 0.001 dB once the window ended at 2.5 us. The deck now runs 2.5 us at 0.5 ns with four nodes saved, fits both tones over the last microsecond, and keeps the dummies, which belong to the drawn cell's matching. The hour was removed.

## Integrator gain lost to a falling VCM at 125 C

The first fix for the hot corners' headroom made the rail chain's current VREF over an rsil resistor, with the drop to VD in rsil too. The drops below VD then fell by a fifth at 125 C as planned, but VCM rose with them by 0.1 V towards VDD, so the PMOS loads lost as much of their drain-source voltage and the weakest integrator's DC gain fell from 56 to 36 at fast_hot (integrator bench, extracted transconductor). The chain's sense resistor is now half rppd and half rsil and the drop to VD is rsil, so the drop to VD rises by as much as the drops below it fall and VCM stays 0.92 V below VDD. The same bench then gave 58.0 at fast_hot.

## Power-down current of 1 mA, then 3.5 V on the quad

The first power-down switched off both amplifier tails, both pass gates, the rail chain, the IE1 mirror and the two bias lines, and pulled the buffer's outputs to VSS. The pd bench gave 1062 uA at tt (extracted transconductor). The run's node voltages showed VB 0.76 V below VDD, node 3 at 1.69 V and the outputs at 0.68 V, so current from VD and VB entered the cells through their HBT junctions and left through node 3, the buffer's followers and the output pull-downs, which were its only path to VSS. The second cut put switches in series with the followers' resistors and pulled VD, VB and VCM to VSS, which gave 1.72 uA, but the review of the changed plan (case C1 of the design review) showed that Q3 and Q4, whose collectors stay on VDD, then see 3.5 V collector-emitter at 3.6 V. The kept design stops the followers and lets their resistors hold VD, VB and VCM at VDD with no current, and pulls the outputs up to VDD instead of down. The pd bench gives 2.3 to 3.2 uA and a largest collector-emitter voltage of 1.25 V, the operating one of Q3 at slow_cold. A first version that also opened the buffer cascodes' gates let the floating collectors jump to 4.2 V at the wake, so the cascodes keep their gates on VDD.

## Ripple rejection stretch lost by 0.5 dB

After the tuning DAC, the power-down switches and the rail chain's rsil went into pudrix_bias, the worst of 20 mismatch samples at typical rejects 2 MHz supply ripple by 45.47 dB in the 10 MHz range, against 46.65 dB before, so the 46 dB stretch is missed while the 36 dB limit holds. The supply bench over the same 20 samples puts the loss in the bias block: with only pudrix_bias rippled the worst sample rejects 43.2 dB, against 50.9 dB in the run of the first cut, and with only the six cells rippled 45.1 dB (supply and psrr benches, extracted transconductor). No fix was kept, and which of the bias block's changes costs the margin was not isolated.

## Operating point of the extracted filter at fast_hot, again

With the new bias block, the cmloop bench at fast_hot lost its operating point at code 7 in the 10 MHz range, and ngspice's transient fallback then ran until signoff's 30 minute time-out. Decks of that point run outside signoff converged with reltol of 1e-3 or a 1 nS shunt, but each of those settings in turn failed another of the twelve points, and node damping made several fail. Removing the power-down switches, the tuning DAC's tree or the rail chain's rsil each made the point converge while removing the shorted dummy devices did not, so the point sits on the edge of Newton's convergence rather than failing on one block. The bench now stops a deck whose operating point fails, with ngspice's transient fallback turned off, and runs it again with the next of three solver settings. At fast_hot the failing deck converged with reltol of 1e-3 and the margin is 69.4 degrees (cmloop bench, extracted transconductor).

## Logic clocked twice by an unknown level

The first hand run of the tuning logic under d_cosim counted two clock edges for each one of the source. An adc_bridge with in_low below in_high passes an unknown state while its input is between them, and Verilog takes both 0 to X and X to 1 as rising edges. The bridges now have one threshold at half of VDDD, and the logic's d_cosim wrapper keeps each input's last known level, so an edge through X clocks it once. The logic bench's reset test drives X on every edge to hold this.

## Co-simulated logic lost after a second analysis

A deck that ran an operating point and then a transient, or one transient and then another after reset, left the co-simulated logic with no ports (ngspice warned of mismatched co-simulator input counts, 11 against 0), and its outputs stayed at 0 V. One d_cosim instance serves one analysis in ngspice 45. The benches with the logic acting on the branch tune-integration therefore run one transient each, and stop at LOCK and resume the same analysis where they need more.

## Clocked stages on VDD made the whole IP too slow to simulate

The first shifters retimed the phases with six flip-flops on the falling edge of the up-shifted CLK and watched the clock with two timers. A hand run of the control block alone at tt (schematic blocks, extracted transconductor) then took about 55 accepted time points at each clock edge and 36 ms each, about 4 minutes a simulated microsecond, and the whole IP about three times that, so a lock of 8 us could not fit the sign-off time. The retiming was replaced by window gates that let one window's switches close only while the other's shifter is at rest, so both periods run between like edges of identical shifters, and the clock-loss flag now times the preset. No stage on VDD switches on the clock.

## Clock-loss flag on every window

The review of that change (W1 of the design review) found that a detector timing WINDOWP and WINDOWN would trip in every slot, because the two periods make one window of 100 ns. It now times the 300 ns from one preset to the next and trips near 600 ns.

## No operating point for the whole IP with the tuning blocks

With the shifters, master, comparator and co-simulated logic in place, no operating point of the whole IP converged at tt: gmin stepping, then source stepping, then the transient fallback all failed. Replacing blocks one at a time in hand runs of the tune bench's deck at tt (schematic blocks, extracted transconductor) showed two causes. The selector's and-or-invert gates into the DAC failed it with the logic held by ideal sources, and a NAND of NANDs in their place converged. The co-simulated logic failed it even in reset. With both changes and the logic held in reset by constant sources, the trim bench still lost the operating point in 4 of its 8 mismatch samples at tt, so the top level in main does not carry the tuning blocks yet, and this work stands on the branch tune-integration.

## LOCK pin's buffer with its input and output on one node

The logic's wrapper named the bridge's output for LOCK `lock` and the buffer's output `LOCK`, and ngspice folds node names to lower case, so the bridge drove the pin directly and the kit buffer sat with its input tied to its output. On the branch tune-integration the bridge now drives `lockdrive` and the buffer drives LOCK.

## VCM slowed by the master's capacitors after a supply ramp

With the tuning blocks in the top level on the branch tune-integration, the function bench at tt in the trim mode stopped with the output common mode still settling in its fit window. A hand run of its deck showed VCM at 2.03 V 0.6 us after the 1 us ramp and still rising 10 mV each 100 ns at 2.5 us. VCM comes from a PMOS follower that sinks freely but sources only its 20 uA bias, and the master's string centre reaches VCM through 20 kohm, so Cm and the dummy pair, about 27 pF, were charged from that 20 uA. An NMOS follower with its gate on VDD now precharges the centre to VDD less its threshold and turns off once the tie has brought the centre to VCM. The function bench on that branch then met both rows at tt, 29.03 dB and -0.30 dB, with VCM within 2 mV of its final 2.381 V from 1.2 us.

## Function bench's stopband moved by a coarse step

On the same branch, starting the tones at 3 us with a 10 ns largest step, so that the settling before them would cost little, gave a stopband of 31.58 dB at tt against 28.92 dB with the 0.5 ns step. The filter's truncation error let the step grow to about 1 ns under the tones, 12 points a period of 80 MHz, and gear integration damps a tone sampled that coarsely. The bench keeps its 0.5 ns largest step.

## Crossing at code 43 with the real phases

Cm was set on the master bench's ideal phases, crossing at code 36.5 at tt. Driven by the logic through the kit buffers and the shifters, the extracted master crossed at code 43.1 (a hand run of the extracted master with the real phase edges at tt), so the loop would have tuned the filter about 3 % high. The break-before-make window gates and the switches' charge change the plate's effective load. A step of Cm moved the crossing as a plate load of about 9.6 pF would, and Cm is now 6.62 pF a side, extrapolated from that and from 6.68 pF, which gave code 38.2 in the same bench. 6.62 pF itself has not been run. At code 36 the frozen whole IP's AC gave 19.95 and 9.97 MHz at tt. The master bench with ideal phases now reads low by the difference.

## Lock transient stopped in the master's cascode HBT

The control block's lock transient at tt, a hand run on the branch tune-integration, stopped with a step too small at 8.70 us, in the cascode HBT Q8 of the master's transconductor, after ngspice reported NaN in the HBT's temperature limiting. With ngspice's truncation tolerance for XSPICE decks raised back to 7 it stopped the same way at 8.90 us. Each time, a quiet slot had let the step grow to 10 ns, a clock edge was crossed in steps of 1 and 2 ns, and Newton failed as the phase lines began to switch, with every node in its normal range at the last good point. The 10 ns steps were also inaccurate, giving +0.50 mV on the plates at code 43 where 0.5 ns steps give -0.48 mV. With steps of at most 0.5 ns the same deck ran through 9.3 us, but took 35,180 points and 1,167 s of CPU, and `make tune` at tt did not reach LOCK within its 90 minutes, so the tune bench runs outside CI.

## Two states of the comparator's holds in DC

With the tuning blocks in the top level on the branch tune-integration, the trim bench's operating point failed in mismatch sample 3 at tt, and an operating point of that deck alone converged once the comparator's flag hold was forced. In the trim mode the strobe lines stand still, so the decision and flag holds had two solutions each. A line that is high only while STROBE and STROBEB are both low now clears both holds, and the shifters hold STROBEB low whenever the selector gives the DAC the pins' code. That sample then converged, but samples 2 to 5 each still failed in one of their decks, and removing the master's transconductor made every failing deck converge, so the fragility now lies in the parked master, whose failing decks report singular matrices on HBT nodes. With the level line at 1, as the logic's reset gives it, even sample 1 fails. This stands open, and the top level in main does not carry the tuning blocks.
