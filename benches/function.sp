Pudrix function, supply ramp, automatic tuning, then 2 MHz and 80 MHz tones once LOCK is high, 20 MHz range
.include ../circuits/pudrix.spice
.include ../circuits/pudrix_tune.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK VDD 0 pudrix

.param code=4
VDD VDD 0 pwl(0 0 1u {vdd})
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
VTRIM1 TRIMDRIVE1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIMDRIVE2 0 pwl(0 0 1u {vdd*floor(code/4)})

* the controller releases RSTN and AUTO once VDD is up, with its 20 MHz clock running
VVDDD VDDD 0 {vddd}
VCLK CLKDRIVE 0 pulse(0 {vddd} 0 0.5n 0.5n 24.5n 50n)
VRSTN RSTNDRIVE 0 pwl(0 0 1.5u 0 1.501u {vddd})
VAUTO AUTODRIVE 0 pwl(0 0 1.5u 0 1.501u {vddd})

* two tones of 100 mVpp differential each, from the moment LOCK rises
BTONEP SP CM V=(v(lock) > 0.6) * (25m*sin(2*pi*2e6*time) + 25m*sin(2*pi*80e6*time))
BTONEN SN CM V=-(v(lock) > 0.6) * (25m*sin(2*pi*2e6*time) + 25m*sin(2*pi*80e6*time))

* The run stops when LOCK rises and then goes on for 1.6 us, whose last microsecond the post
* fits. The tones hold the step near 0.4 ns through the filter's own truncation error, while
* the search before them runs at up to 10 ns between the clock's edges.
.control
save v(outp) v(outn) v(sp) v(sn) v(lock)
stop when v(lock) > 0.6
tran 0.5n 30u 0 10n uic
delete all
let finish = time[length(time) - 1] + 1.6u
stop when time > $&finish
resume
linearize v(outp) v(outn) v(sp) v(sn)
wrdata function.txt v(outp)-v(outn) v(sp)-v(sn) v(outp)+v(outn)
.endc
.end
