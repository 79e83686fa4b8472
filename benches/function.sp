Pudrix function, supply ramp then 2 MHz and 80 MHz tones, 20 MHz range
.include ../circuits/pudrix.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix

.param code=4
VDD VDD 0 pwl(0 0 1u {vdd})
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
VTRIM1 TRIMDRIVE1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIMDRIVE2 0 pwl(0 0 1u {vdd*floor(code/4)})

* two tones of 100 mVpp differential each
VTONEP SP TP sin(0 25m 2e6)
VHIGHP TP CM sin(0 25m 80e6)
VTONEN SN TN sin(0 -25m 2e6)
VHIGHN TN CM sin(0 -25m 80e6)

* The 80 MHz tone gets 25 points a period, and the gains settle 1 us after the ramp, so the
* record ends after two periods of 2 MHz in the settled filter. Only the four nodes that the
* post reads are kept.
.control
save v(outp) v(outn) v(sp) v(sn)
tran 0.5n 2.5u 0 0.5n uic
linearize v(outp) v(outn) v(sp) v(sn)
wrdata function.txt v(outp)-v(outn) v(sp)-v(sn) v(outp)+v(outn)
.endc
.end
