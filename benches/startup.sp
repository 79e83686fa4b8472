Pudrix start-up, VDD from 0 in 10 us, then the tuning released
.include ../circuits/pudrix.spice
.include ../circuits/pudrix_tune.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK VDD 0 pudrix

.param code=4
VDD VDD 0 pwl(0 0 10u {vdd})
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0

* The IP starts in the trim mode, and at 30 us the controller starts its clock and releases
* RSTN and AUTO, so the current at the end is taken with the master and comparator running.
VVDDD VDDD 0 {vddd}
VCLK CLKDRIVE 0 pulse(0 {vddd} 30u 0.5n 0.5n 24.5n 50n)
VRSTN RSTNDRIVE 0 pwl(0 0 30u 0 30.001u {vddd})
VAUTO AUTODRIVE 0 pwl(0 0 30u 0 30.001u {vddd})
VTRIM0 TRIMDRIVE0 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
VTRIM1 TRIMDRIVE1 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIMDRIVE2 0 pwl(0 0 10u {vdd*floor(code/4)})
VSP SP CM 0
VSN SN CM 0

.control
tran 10n 33.2u 0 20n uic
wrdata startup.txt v(vdd) v(outp)+v(outn) i(vdd) v(rstn)
.endc
.end
