Pudrix integrator DC gain of each node, every transconductor input held at VCM but one
.include harness.spice

* the filter from its blocks, with no loop closed through a transconductor
XGIN INP INN V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG21 CM CM V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG12 TEST2P TEST2N V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG32 CM CM V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG23 TEST3P TEST3N V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 CM CM V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD 0 pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 POWERUP VDD 0 pudrix_buffer
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD 0 pudrix_pins

.param code=4
VDD VDD 0 {vdd}
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TRIMDRIVE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TRIMDRIVE2 0 {vdd*floor(code/4)}

* the three nodes are independent here, so one sweep serves all
VSP SP CM dc 0 ac 0.5
VSN SN CM dc 0 ac -0.5
VTEST2P TEST2P CM dc 0 ac 0.5
VTEST2N TEST2N CM dc 0 ac -0.5
VTEST3P TEST3P CM dc 0 ac 0.5
VTEST3N TEST3N CM dc 0 ac -0.5

.control
ac lin 1 100 100
wrdata integrator.txt v(v1p,v1n) v(v2p,v2n) v(v3p,v3n)
.endc
.end
