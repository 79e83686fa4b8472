Pudrix start-up, VDD from 0 in 10 us
.include ../circuits/pudrix.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix

.param code=4
VDD VDD 0 pwl(0 0 10u {vdd})
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
VTRIM1 TRIMDRIVE1 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIMDRIVE2 0 pwl(0 0 10u {vdd*floor(code/4)})
VSP SP CM 0
VSN SN CM 0

.control
tran 10n 40u 0 20n uic
wrdata startup.txt v(vdd) v(outp)+v(outn) i(vdd)
.endc
.end
