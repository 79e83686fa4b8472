Pudrix power-down, supply current with PD high, then wake from PD low
.include ../circuits/pudrix.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix

.param code=4
VDD VDD 0 pwl(0 0 2u {vdd})
VRANGE RANGEDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 pwl(0 0 2u {vdd*(code-2*floor(code/2))})
VTRIM1 TRIMDRIVE1 0 pwl(0 0 2u {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 TRIMDRIVE2 0 pwl(0 0 2u {vdd*floor(code/4)})
VSP SP CM 0
VSN SN CM 0

* The IP starts up, PD rises at 4 us and falls at 9 us. The post takes the current over the
* last 2 us of power-down and the wake from the falling edge.
VPD PDDRIVE 0 pwl(0 0 4u 0 4.005u {vdd} 9u {vdd} 9.005u 0)

.control
save v(pddrive) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n) v(outp) v(outn)
tran 10n 16u 0 10n uic
wrdata pd.txt v(pddrive) i(vdd) v(xdut.v1p)+v(xdut.v1n) v(xdut.v2p)+v(xdut.v2n) v(xdut.v3p)+v(xdut.v3n) v(outp)+v(outn) v(outp)-v(outn)
.endc
.end
