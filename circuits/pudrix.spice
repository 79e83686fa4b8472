.subckt pudrix INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDD VSS

* node 1
XGIN INP INN V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XG21 V2N V2P V1P V1N V1P V1N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm

* node 2
XG12 V1P V1N V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XG32 V3N V3P V2P V2N V2P V2N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm

* node 3
XG23 V2P V2N V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm
XGT3 V3N V3P V3P V3N V3P V3N VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_gm

XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD VSS pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 POWERUP VDD VSS pudrix_buffer
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD VSS pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD VSS pudrix_pins

* wire loads of the filter nodes and rails
CWV1P V1P VSS 20f
CWV1N V1N VSS 20f
CWV2P V2P VSS 20f
CWV2N V2N VSS 20f
CWV3P V3P VSS 30f
CWV3N V3N VSS 30f
CWVD VD VSS 60f
CWVB VB VSS 60f
CWVCM VCM VSS 60f
CWBIAS1 BIAS1 VSS 80f
CWBIAS2 BIAS2 VSS 100f

.ends pudrix
