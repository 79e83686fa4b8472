Pudrix supply rejection, 50 mV at 2 MHz on VDD, both ranges, one mismatch sample
.include ../circuits/pudrix.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix

.param code=4 range=0
VDD VDD 0 dc {vdd} ac 50m
VRANGE RANGEDRIVE 0 {vdd*range}
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TRIMDRIVE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TRIMDRIVE2 0 {vdd*floor(code/4)}
VSP SP CM 0
VSN SN CM 0

.control
ac lin 1 2e6 2e6
wrdata psrr_20.txt v(outp,outn)
alterparam range=1
reset
ac lin 1 2e6 2e6
wrdata psrr_10.txt v(outp,outn)
.endc
.end
