# Automatic tuning

The tuning loop sets the 6-bit code of the bias block's DAC so that the filter's cutoff follows the controller's clock. A master transconductor on the same BIAS1 and BIAS2 lines as the filter integrates a reference voltage vT for two clock periods onto a capacitor pair Cm preset to -k vT, a comparator reads the sign of the result, and the logic steps the code shared by master and filter until the result is zero. The loop settles where gm / Cm_eff = k fclk / 4, so the cutoff depends only on the clock, the resistor ratio k and the capacitor ratio Cm_eff / C1. Without VDDD, or while the logic is in reset, the DAC runs at code 9 TRIM as in the trim mode.

```
 CLK, RSTN, AUTO (VDDD) --> pudrix_tune --> sg13g2 buffers --> pudrix_shift (up) --> phases, code
                                 ^                                                    |
                                 +-- pudrix_shift (down) <-- decision, flag, lost     v
 vT, k vT taps --> pudrix_master (input chopper, pudrix_gm, output chopper, Cm) --> pudrix_comparator
 code or 9 TRIM (selector) --> pudrix_bias DAC --> BIAS1, BIAS2 --> master and filter
```

## Master

The master is one pudrix_gm, the drawn cell itself, at the filter cells' currents. Over 20 mismatch samples at tt one extracted cell's transconductance has a sigma of 1.61 uS (0.53 %), so a master of one cell adds about 0.5 % sigma to the filter's own spread and the tuned cutoff stays inside the specification's 5 % under mismatch with a 3-sigma margin. More instances would not be needed for the budget and would add a second drawn cell.

| Part | Design |
|---|---|
| input chopper | sg13_hv PMOS switches with their gates pulled to VSS, because every switched node sits near VCM (VDD - 0.9 V), where an NMOS has no overdrive at 3.0 V; they give the master +vT in period 3, -vT in period 4 and both inputs at the string's centre otherwise |
| output chopper | the outputs reach Cm straight in period 3 and crossed in period 4, each driven by the same line as the input chopper's switches of that period |
| dummy load | outside the window the outputs are shorted together and loaded by a capacitor pair equal to Cm to VSS, so the cell's common-mode loop stays closed at its designed load |
| Cm | one cap_cmim of 6.62 pF to VSS a side, aimed at a crossing at code 36.5 at tt, where the filter's cutoff is 20 MHz, with the extracted master driven by the logic, the kit buffers and the shifters; it extrapolates the crossings at 6.86 and 6.68 pF below and has not been run itself |
| preset and hold | periods 1 and 2 preset the plates to VCM -/+ k vT (1 + h) / 2 or VCM -/+ k vT (1 - h) / 2 from the string, chosen by the level line, and period 5 leaves them floating for the comparator, which then reads zero at lock with one input pair |
| taps | one rppd string of equal 62.5 ohm units carries 200 uA from a PMOS source to an NMOS sink, so vT (25 mV), k vT (7 units, 176 mV) and h (RH, one 2.5 ohm resistor in each plate's tap) are resistor ratios; the current lets a preset settle to 0.1 mV in 54 ns at slow_cold, and the centre reaches VCM through 20 kohm and 5 pF, because a straight tie kicked VCM by 78 mV at the switch edges; an NMOS follower from VDD precharges the centre after a supply ramp, since VCM's own follower sources only 20 uA |
| bias filter | an RC of at most 0.1 us on the master's own taps of BIAS1 and BIAS2, so that a 16-code step settles within the one-slot wait, while it still keeps the sharpest switching edges off the filter's lines |

The master stays biased in every mode but PD. The master bench (`signoff sim signoff/pudrix.toml master --corner tt`, extracted transconductor, ideal phases) puts the crossing at code 30.09 at tt with 0.68 mV at the plates a code step, 6.4 codes below the 36.5 that Cm aims at with the real phases, because its ideal phases leave out the switches' charge and the window gates' timing. The master takes 1.31 mA and the comparator 0.15 mA at tt in that run.

## Sequence

One decision takes 8 clock periods (400 ns at 20 MHz). Every phase is a flip-flop output on the rising edge of CLK and passes through identical sg13g2 buffers and up-shifters. A window line's switches close only while the other window's shifter is at rest, so the straight switches open on the fast edge of WINDOWN's shifter and the crossed switches close on the slow edge of WINDOWP's. Period 3 then runs between two fast edges and period 4 between two slow edges of identical shifters, so each is one clock period, and the straight and crossed switches are never on together. In the gap between them both input switches are open and the master's input sits at the string's centre, so it integrates nothing. No stage on VDD runs on the clock itself, so the clock costs no current in power-down and the transistor-level benches resolve only the phase edges.

| Period | Master | Comparator |
|---|---|---|
| 1, 2 | Cm preset, outputs on the dummy load, input at centre | idle |
| 3 | input +vT, outputs straight onto Cm | idle |
| 4 | input -vT, outputs crossed onto Cm | idle |
| 5 | Cm held | preamplifier settles |
| 6 | Cm held | latch strobed |
| 7, 8 | Cm held | decision and flag read by the logic |

The comparator is an NMOS preamplifier at VCM, a regenerative latch and a hold, with a preamplifier offset of 0.49 mV sigma over 20 mismatch samples at tt (comparator_offset bench). Its inputs are swapped on every other slot and the logic undoes the swap. The level line alternates every two slots between the presets k vT (1 + h) and k vT (1 - h). LEVEL switches RH into the two plates' taps in opposite directions, so each preset lies 0.51 mV from their mean and the two lie 1.02 mV apart. A code step changes the charge at lock by 0.481 % of k vT, 0.85 mV, so the presets sit about 0.6 of a step either side of their mean, 1.2 steps apart, and 1.5 steps apart in the master bench's 0.68 mV step. Once locked, the logic votes over each group of four slots: down only if both slots at the upper preset say the charge is above it, up only if both at the lower preset say it is below. A code that lies between the presets therefore holds, and the comparator's offset only widens that dead band. The votes hold the code with no limit cycle only while the presets are more than one code step apart. With a narrower spacing and the target midway between two codes, neither code lies in the dead band, and the code moves between them. While STROBE and STROBEB are both low, which the shifters give whenever the selector feeds the DAC the pins' code, a slow line clears the decision and flag holds, so that neither has two states in DC.

## Logic

`rtl/pudrix_tune.sv` runs on CLK at VDDD. It reads RSTN, AUTO, the comparator's decision and flag, and through down-shifters TRIM, PD, a VDD power-on signal and the clock-loss flag.

| State | Behaviour |
|---|---|
| reset | RSTN low, VDD not on or VDDD not good: code = 9 TRIM, phases parked (preset on, window off), LOCK low, the selector gives the DAC the pins' code until 4 slots after the reset is released |
| wait | after RSTN, AUTO or PD edges and VDD power-on, 4 decision slots (1.6 us) with the phases parked; after every code change, one slot |
| search | from code 32, one bit a decision, most significant first |
| track | after the search, each decision steps the code, the step doubling up to 8 while the direction repeats until the first reversal and halving at each reversal after it; once the step is one, a decision taken at the preset beyond its own direction (up at the upper preset, down at the lower) holds the code, and LOCK rises when two such decisions in turn disagree, which finds the code inside the votes' dead band |
| locked | each vote of four slots adds or takes one from an accumulator of range +/- 4, and the code steps by one only when it saturates, after which it is cleared |
| hold | AUTO low or PD high: code held, phases parked, LOCK low; on return the logic waits, then resumes the locked votes if it was locked, with LOCK again after the first vote, or the tracking otherwise |

A decision whose flag shows Cm out of swing, or that the clock-loss detector marks, is dropped and the slot repeats.

## Shifters and selector

pudrix_shift holds sg13_hv cross-coupled up-shifters from VDDD to VDD for the code, the phases and the selector line, each held at its parked value when VDDD is absent. The selector is a NAND of NANDs for each code bit. The down-shifters read high without VDD, which the logic treats as VDD not on. A VDDD detector on VDD, at about 1.0 V with hysteresis, parks the phases and sets the selector to 9 TRIM while VDDD is low, and its result and a self-biased VDD level detector together give the logic's power-on reset, so PD does not reset the code. The clock-loss detector times the interval from one preset to the next, 300 ns in a running sequence: the preset refills a capacitor that a BIAS2 sink empties in about 600 ns, and when it runs out the flag is set, Cm is preset and the flag holds until the logic's next preset. A clock that stops anywhere from period 3 to period 8 is caught, one that stops in the preset leaves Cm preset, and a single missed edge is not caught.

## Pins added

| Pin | Direction | Function |
|---|---|---|
| VDDD | supply | 1.2 V +/- 10 %, may rise before or after VDD or be absent |
| CLK | input | 20 MHz, VDDD levels |
| RSTN | input | low loads code 9 TRIM and stops the sequence |
| AUTO | input | high runs the tuning, low holds the code |
| LOCK | output | VDDD levels, high once locked while AUTO is high |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| logic | Icarus reset test and the self-checking bench around a behavioural master and comparator with a seeded offset and noise, and a yosys synthesis on sg13g2_stdcell | failures |
| tune | the control block (master, comparator, shifters, bias, pins and logic in d_cosim) from rest to LOCK in steps of at most 0.5 ns, then the whole IP's AC at the frozen code in both ranges | tuned_f3db_20_mhz, tuned_f3db_10_mhz, lock_us, code |
| spur | the whole IP locked with the input at rest, the largest line from 100 kHz to 40 MHz at the output | spur_uv |
| sequence | VDDD late, VDD late and VDDD absent | code error and cutoff of each |
| function | the whole IP in AUTO mode from a supply ramp, the tones applied once LOCK is high | as before |
| startup | supply current with the tuning running | as before |

## Status

The logic, the master with its comparator, and the shifters are built as subcircuits and RTL with their own benches, and the top level in main does not yet carry them. The logic bench passes 192 cases with 12 listed misses and synthesises to 41 flip-flops (`signoff sim signoff/pudrix.toml logic`). The shift bench at tt gives periods 3 and 4 of 49.87 and 49.57 ns, a clock-loss flag after 650 ns, VDDD thresholds of 0.961 and 0.847 V and 1.41 uA in power-down (`signoff sim signoff/pudrix.toml shift --corner tt`, schematic).

The integration stands on the branch tune-integration, where the top level carries the blocks, the trim-mode benches hold the logic in reset with constant sources, and `make tune` runs the tune bench from its own configuration. Hand runs there at tt, schematic blocks with the extracted transconductor, gave these results.

| Run | Result |
|---|---|
| function bench, trim mode | both rows met, 29.03 dB and -0.30 dB, once the centre's precharge let VCM settle |
| master with the real phase edges | crossing at code 43.1 with 6.86 pF and 38.2 with 6.68 pF, from which Cm is now 6.62 pF, not yet run |
| whole IP's AC at code 36 | 19.95 MHz and 9.97 MHz |
| whole IP's AC at code 37 | no operating point |
| control block from rest, steps of at most 0.5 ns | through 9.3 us in 35,180 points and 1,167 s of CPU, before LOCK |
| trim bench, 8 mismatch samples | samples 2 to 5 each lost the operating point in one deck |
| `make tune` at tt, the same transient to LOCK | not finished within its 90 minutes |

Two things keep the blocks out of the top level in main. The whole IP's operating point in the trim mode is fragile, and the failing decks converge once the master's transconductor is removed, so every whole-IP bench of the trim mode would risk its rows. The transients with the loop running cost too much for CI. The control block took about 2,970 accepted points a simulated microsecond during the search with 10 ns steps and stopped in the master's cascode HBT, and with 0.5 ns steps `make tune` did not reach LOCK within its 90 minutes at tt. At 77 ms a point for the whole IP on the extracted cells, the function bench in AUTO mode, the spur bench and the start-up with the tuning running would each take well over DR19's 10 minutes a corner, so they are not written. The tuning rows are on the pending list with these reasons. The comparator's idle line and the shifters' STROBEB change ran in the shift bench at tt and in operating points, but in no transient with the loop running. A hand run with the real phases put the two presets 0.95 mV apart at the strobe, against the 1.02 mV that the string sets between them.
