Pudrix bias loop gains, each loop broken in turn with the six cells connected, DAC codes 0 and 63
.include harness.spice

* the filter from its blocks, with the bias block's two loops on breaks
XGIN INP INN V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG21 V2N V2P V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG12 V1P V1N V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG32 V3N V3P V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG23 V2P V2N V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 V3N V3P V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD 0 pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 POWERUP VDD 0 pudrix_buffer
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILOUT RAILGATE IE1OUT IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD 0 pudrix_pins

.param loop=1 code=0
LBREAKRAIL RAILOUT RAILGATE 1G
CBREAKRAIL TESTRAIL RAILGATE 1
VTESTRAIL TESTRAIL 0 dc 0 ac {loop==1}
LBREAKIE1 IE1OUT IE1GATE 1G
CBREAKIE1 TESTIE1 IE1GATE 1
VTESTIE1 TESTIE1 0 dc 0 ac {loop==2}

VDD VDD 0 {vdd}
VRANGE RANGEDRIVE 0 0
VPD PDDRIVE 0 0
VTRIM0 TRIMDRIVE0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TRIMDRIVE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TRIMDRIVE2 0 {vdd*floor(code/4)}
VSP SP CM 0
VSN SN CM 0

* the post reads the four sweeps in this order
.control
set appendwrite
foreach code 0 7
  foreach loop 1 2
    alterparam code = $code
    alterparam loop = $loop
    reset
    ac dec 20 1k 1G
    wrdata biasloop.txt v(railout) v(ie1out)
  end
end
.endc
.end
