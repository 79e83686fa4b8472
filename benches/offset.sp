Pudrix differential output offset, inputs at the common mode, 20 MHz range, code 4
.include ../circuits/pudrix.spice
.include harness.spice
XDUT INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD 0 pudrix

.param code=4
VDD VDD 0 {vdd}
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TRIMDRIVE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TRIMDRIVE2 0 {vdd*floor(code/4)}
VSP SP CM 0
VSN SN CM 0

.control
op
let offset = 1000*(v(outp)-v(outn))
let magnitude = abs(offset)
echo offset_mv = $&offset
echo offset_abs_mv = $&magnitude
.endc
.end
