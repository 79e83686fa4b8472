# Automatic tuning

The tuning loop sets the 6-bit code of the bias block's DAC so that the filter's cutoff follows the controller's clock. A master transconductor on the same BIAS1 and BIAS2 lines as the filter integrates a reference voltage vT onto a capacitor pair Cm for two clock periods, a comparator holds the result against k vT, and the logic steps the code shared by master and filter until the two are equal. The loop settles where gm / Cm_eff = k fclk / 4, so the cutoff depends only on the clock, the resistor ratio k and the capacitor ratio Cm_eff / C1. Without VDDD, or while the logic is in reset, the DAC runs at code 9 TRIM as in the trim mode.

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
| input chopper | sg13_hv NMOS switches give the master +vT in period 3, -vT in period 4 and both inputs at the string's centre otherwise |
| output chopper | the outputs reach Cm straight in period 3 and crossed in period 4 |
| dummy load | outside the window the outputs are shorted together and loaded by a capacitor pair equal to Cm to VSS, so the cell's common-mode loop stays closed at its designed load |
| Cm | one cap_cmim to VSS a side, sized with the extracted master so that Cm + 2 Cp carries the chopper's charge |
| reset and hold | periods 1 and 2 short both plates to VCM, period 5 leaves them floating for the comparator |
| taps | one rppd string carries equal currents from a PMOS source and an NMOS sink, with its centre on VCM, so vT (25 mV) and k vT are a resistor ratio about VCM |
| bias filter | an RC on the master's own taps of BIAS1 and BIAS2 keeps its switching off the filter's lines |

The master stays biased in every mode but PD. k is chosen from the extracted master so that the loop settles at the code where the filter's cutoff at tt is 20 MHz.

## Sequence

One decision takes 8 clock periods (400 ns at 20 MHz). Every phase is a flip-flop output on the rising edge of CLK and passes through identical sg13g2 buffers and up-shifters, so periods 3 and 4 are exactly one clock period each.

| Period | Master | Comparator |
|---|---|---|
| 1, 2 | Cm reset to VCM, outputs on the dummy load, input at centre | idle |
| 3 | input +vT, outputs straight onto Cm | idle |
| 4 | input -vT, outputs crossed onto Cm | idle |
| 5 | Cm held | preamplifier settles |
| 6 | Cm held | latch strobed |
| 7, 8 | Cm held | decision and flag read by the logic |

The comparator's inputs are swapped on every other decision and the logic undoes the swap. A built-in offset after the swap, set by a resistor ratio, then becomes a dead band of about 0.6 to 1.2 mV (0.6 to 1.2 code steps), so a settled loop sees alternating decisions rather than a limit cycle.

## Logic

`rtl/pudrix_tune.sv` runs on CLK at VDDD. It reads RSTN, AUTO, the comparator's decision and flag, and through down-shifters TRIM, PD, a VDD power-on signal and the clock-loss flag.

| State | Behaviour |
|---|---|
| reset | RSTN low or VDD not on: code = 9 TRIM, phases parked (reset on, window off), LOCK low, the selector gives the DAC the pins' code |
| wait | after RSTN, AUTO or PD edges and VDD power-on, 4 decision slots (1.6 us) with the phases parked; after every code change, one slot |
| search | from code 32, one bit a decision, most significant first |
| track | before LOCK, each decision steps the code, the step doubling up to 8 while the direction repeats until the first reversal and halving at each reversal after it; LOCK rises at a reversal with a step of one |
| locked | each decision adds or takes one from an accumulator of range +/- 4, and the code steps by one only when it saturates, after which it is cleared |
| hold | AUTO low or PD high: code held, phases parked, LOCK low; on return the logic waits, then tracks from the held code |

A decision whose flag shows Cm out of swing, or that the clock-loss detector marks, is dropped and the slot repeats.

## Shifters and selector

pudrix_shift holds sg13_hv cross-coupled up-shifters from VDDD to VDD for the code, the phases and the selector line, each with a pull-down that holds it at its parked value when VDDD is absent. The down-shifters are sg13_hv NMOS pulling a VDDD node against a PMOS load, so without VDD they read high, which the logic's inputs treat as VDD not on. A VDDD detector on VDD parks the phases and sets the selector to 9 TRIM when VDDD is below about 0.8 V. The VDD power-on signal rises once the bias block's IE1 line carries current. The clock-loss detector is an up-shifted CLK refreshing a timer of about 100 ns; when it runs out, Cm is reset and a flag is held until the next reset phase.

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
| tune | master, comparator, shifters, bias and logic in d_cosim from RSTN to LOCK, then the filter's AC at the frozen code in both ranges | tuned_f3db_20_mhz, tuned_f3db_10_mhz, lock_us, code |
| spur | the whole IP locked with the input at rest, the largest line from 100 kHz to 40 MHz at the output | spur_uv |
| sequence | VDDD late, VDD late and VDDD absent | code error and cutoff of each |
| function | the whole IP in AUTO mode from a supply ramp, the tones applied once LOCK is high | as before |
| startup | supply current with the tuning running | as before |
