* the filter from its blocks, each node's sense inputs on a loop break
XGIN INP INN V1P V1N S1P S1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG21 V2N V2P V1P V1N S1P S1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG12 V1P V1N V2P V2N S2P S2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG32 V3N V3P V2P V2N S2P S2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG23 V2P V2N V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 V3N V3P V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD 0 pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 POWERUP VDD 0 pudrix_buffer
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD 0 pudrix_pins

LBREAK1P V1P S1P 1G
LBREAK1N V1N S1N 1G
CBREAK1P TEST1 S1P 1
CBREAK1N TEST1 S1N 1
VTEST1 TEST1 0 dc 0 ac 0
LBREAK2P V2P S2P 1G
LBREAK2N V2N S2N 1G
CBREAK2P TEST2 S2P 1
CBREAK2N TEST2 S2N 1
VTEST2 TEST2 0 dc 0 ac 0
LBREAK3P V3P S3P 1G
LBREAK3N V3N S3N 1G
CBREAK3P TEST3 S3P 1
CBREAK3N TEST3 S3N 1
VTEST3 TEST3 0 dc 0 ac 0

VSP SP CM 0
VSN SN CM 0
