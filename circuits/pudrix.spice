.subckt pudrix INP INN OUTP OUTN VCM RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK VDD VSS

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
XCONTROL RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK RANGEON SWITCHON POWERUP
+ VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_control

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

.subckt pudrix_control RANGE TRIM0 TRIM1 TRIM2 PD VREF IREF VDDD CLK RSTN AUTO LOCK RANGEON SWITCHON POWERUP
+ VD VB VCM BIAS1 BIAS2 VDD VSS

* bias and pins
XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP
+ VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD VSS pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON TRIMCODE0 TRIMCODE1 TRIMCODE2 TRIMCODE3 TRIMCODE4 TRIMCODE5
+ TRIMCODEB0 TRIMCODEB1 TRIMCODEB2 TRIMCODEB3 TRIMCODEB4 TRIMCODEB5 POWERDOWN POWERUP BIAS2 VDD VSS pudrix_pins

* tuning loop
XTUNE CLK RSTN AUTO PDL TRIML0 TRIML1 TRIML2 VDDLOWL DECISIONL FLAGL LOSTL
+ CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL LOCK VDDD VSS pudrix_tune
XSHIFT CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL
+ TRIMCODE0 TRIMCODE1 TRIMCODE2 TRIMCODE3 TRIMCODE4 TRIMCODE5 DECISION FLAG POWERDOWN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5
+ PRESET PRESETB WINDOWP WINDOWPB WINDOWN WINDOWNB STROBE STROBEB SWAP SWAPB LEVEL LEVELB
+ DECISIONL FLAGL LOSTL TRIML0 TRIML1 TRIML2 PDL VDDLOWL BIAS2 VDDD VDD VSS pudrix_shift
XMASTER CMP CMN PRESET PRESETB WINDOWP WINDOWPB WINDOWN WINDOWNB LEVEL LEVELB VD VB VCM BIAS1 BIAS2 VDD VSS pudrix_master
XCOMPARATOR CMP CMN SWAP SWAPB STROBE STROBEB DECISION FLAG VCM BIAS2 VDD VSS pudrix_comparator

.ends pudrix_control
