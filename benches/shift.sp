Pudrix shifters, detectors and selector
.include ../circuits/pudrix_shift.spice

XDUT CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL
+ TRIMCODE0 TRIMCODE1 TRIMCODE2 TRIMCODE3 TRIMCODE4 TRIMCODE5 DECISION FLAG POWERDOWN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5
+ PRESET PRESETB WINDOWP WINDOWPB WINDOWN WINDOWNB STROBE STROBEB SWAP SWAPB LEVEL LEVELB
+ DECISIONL FLAGL LOSTL TRIML0 TRIML1 TRIML2 PDL VDDLOWL BIAS2 VDDD VDD 0 pudrix_shift

* The detectors' thresholds come from slow DC sweeps. The transient runs one timeline, in which VDD
* rises alone, then VDDD, then the phases run seven slots and stop with the preset low, then
* power-down, then VDDD falls and returns, then VDD falls.
.param ramp=10u
.param vddup={ramp} vdddstart=14u vdddup={vdddstart+ramp}
.param start=27u finish=29.6u
.param sleep=31u wake=40u
.param vdddfall=42u vdddgone={vdddfall+ramp} vdddback=55u
.param vddfall=59u vddgone={vddfall+ramp} end=72u
.param period=50n edge=0.1n lag=0.5n slot={8*period}

* supplies
VVDD VDD 0 dc {vdd} pwl(0 0 {vddup} {vdd} {vddfall} {vdd} {vddgone} 0 {end} 0)
VVDDD VDDD 0 dc 0 pwl(0 0 {vdddstart} 0 {vdddup} {vddd} {vdddfall} {vddd} {vdddgone} 0 {vdddback} 0 {vdddback+1u} {vddd} {end} {vddd})

* bias2 line, to VSS in power-down
IBIAS 0 BIAS2 10u
XMBIAS BIAS2 BIAS2 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
SBIAS BIAS2 0 POWERDOWN 0 bias_switch
.model bias_switch sw(vt={vdd/2} vh=0.1 ron=100 roff=1e12)

* phases of the sequence, each changing just after a rising clock edge
VPRESET PRESETL 0 pulse(0 {vddd} {start+lag} {edge} {edge} {2*period-edge} {slot} 7)
VWINDOWP WINDOWPL 0 pulse(0 {vddd} {start+2*period+lag} {edge} {edge} {period-edge} {slot} 7)
VWINDOWN WINDOWNL 0 pulse(0 {vddd} {start+3*period+lag} {edge} {edge} {period-edge} {slot} 7)
VSTROBE STROBEL 0 pulse(0 {vddd} {start+5*period+lag} {edge} {edge} {period-edge} {slot} 7)
VSWAP SWAPL 0 pulse(0 {vddd} {start+lag} {edge} {edge} {slot-edge} {2*slot} 4)
VLEVEL LEVELL 0 pulse(0 {vddd} {start+lag} {edge} {edge} {2*slot-edge} {4*slot} 2)
VSELECT SELECTL 0 pulse(0 {vddd} {start+lag} {edge} {edge} {finish-start-edge} {end} 1)

* shifted code 36 with bit 0 toggling
VCODE0 CODEL0 0 pulse(0 {vddd} {start+4*period+lag} {edge} {edge} {2*period-edge} {4*period} 14)
VCODE1 CODEL1 0 0
VCODE2 CODEL2 0 pwl(0 0 {start} 0 {start+edge} {vddd} {finish} {vddd} {finish+edge} 0)
VCODE3 CODEL3 0 0
VCODE4 CODEL4 0 0
VCODE5 CODEL5 0 pwl(0 0 {start} 0 {start+edge} {vddd} {finish} {vddd} {finish+edge} 0)

* code 45 from the pins, which is 9 TRIM at trim code 5
BTRIM0 TRIMCODE0 0 v=v(VDD)
BTRIM1 TRIMCODE1 0 v=0
BTRIM2 TRIMCODE2 0 v=v(VDD)
BTRIM3 TRIMCODE3 0 v=v(VDD)
BTRIM4 TRIMCODE4 0 v=0
BTRIM5 TRIMCODE5 0 v=v(VDD)

* comparator and power-down lines on VDD
VDECISIONRAW decision_raw 0 pulse(0 1 {start+6*period} {edge} {edge} {period-edge} {slot} 7)
BDECISION DECISION 0 v=v(VDD)*v(decision_raw)
BFLAG FLAG 0 v=0
VPDRAW pd_raw 0 pwl(0 0 {sleep} 0 {sleep+edge} 1 {wake} 1 {wake+edge} 0)
BPD POWERDOWN 0 v=v(VDD)*v(pd_raw)

* switch gates on the phases, 32 DAC gates on each code line, logic inputs on VDDD
CPRESET PRESET 0 0.2p
CPRESETB PRESETB 0 0.2p
CWINDOWP WINDOWP 0 0.2p
CWINDOWPB WINDOWPB 0 0.2p
CWINDOWN WINDOWN 0 0.2p
CWINDOWNB WINDOWNB 0 0.2p
CSTROBE STROBE 0 0.2p
CSTROBEB STROBEB 0 0.2p
CSWAP SWAP 0 0.2p
CSWAPB SWAPB 0 0.2p
CLEVEL LEVEL 0 0.2p
CLEVELB LEVELB 0 0.2p
CCODE0 CODE0 0 0.1p
CCODE1 CODE1 0 0.1p
CCODE2 CODE2 0 0.1p
CCODE3 CODE3 0 0.1p
CCODE4 CODE4 0 0.1p
CCODE5 CODE5 0 0.1p
CCODEB0 CODEB0 0 0.1p
CCODEB1 CODEB1 0 0.1p
CCODEB2 CODEB2 0 0.1p
CCODEB3 CODEB3 0 0.1p
CCODEB4 CODEB4 0 0.1p
CCODEB5 CODEB5 0 0.1p
CDECISIONL DECISIONL 0 5f
CFLAGL FLAGL 0 5f
CLOSTL LOSTL 0 5f
CTRIML0 TRIML0 0 5f
CTRIML1 TRIML1 0 5f
CTRIML2 TRIML2 0 5f
CPDL PDL 0 5f
CVDDLOWL VDDLOWL 0 5f

.options num_threads=1
.control
save v(VDD) v(VDDD) i(VVDD) v(xdut.vdddok) v(xdut.poweron_low)
dc VVDDD 0 1.32 2m
wrdata shift_vddd_up.txt v(xdut.vdddok)
dc VVDDD 1.32 0 -2m
wrdata shift_vddd_down.txt v(xdut.vdddok)
dc VVDD 0 3.6 5m
wrdata shift_vdd_up.txt v(xdut.poweron_low)
dc VVDD 3.6 0 -5m
wrdata shift_vdd_down.txt v(xdut.poweron_low)

save v(VDD) v(VDDD) i(VVDD) v(WINDOWPL)
+ v(WINDOWP) v(WINDOWN) v(PRESETL) v(CODEL0) v(CODE0) v(DECISION) v(DECISIONL) v(LOSTL)
+ v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODEB0) v(CODEB1) v(CODEB2) v(CODEB3) v(CODEB4) v(CODEB5)
+ v(PRESET) v(PRESETB) v(WINDOWPB) v(WINDOWNB) v(STROBE) v(STROBEB) v(SWAP) v(SWAPB) v(LEVEL) v(LEVELB)
+ v(FLAGL) v(TRIML0) v(TRIML1) v(TRIML2) v(PDL) v(VDDLOWL)
tran 0.05n 72u 0 20n
let supply_current = -i(VVDD)
wrdata shift_timing.txt v(WINDOWPL) v(WINDOWP) v(WINDOWN) v(PRESETL) v(CODEL0) v(CODE0) v(DECISION) v(DECISIONL) v(LOSTL) v(VDD) v(VDDD)
wrdata shift_supply.txt v(VDD) supply_current
wrdata shift_levels.txt v(VDD) v(VDDD) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODEB0) v(CODEB1) v(CODEB2) v(CODEB3) v(CODEB4) v(CODEB5) v(PRESET) v(PRESETB) v(WINDOWP) v(WINDOWPB) v(WINDOWN) v(WINDOWNB) v(STROBE) v(STROBEB) v(SWAP) v(SWAPB) v(LEVEL) v(LEVELB) v(DECISIONL) v(FLAGL) v(LOSTL) v(TRIML0) v(TRIML1) v(TRIML2) v(PDL) v(VDDLOWL)
.endc
.end
