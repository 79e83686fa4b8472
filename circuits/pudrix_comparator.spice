.subckt pudrix_comparator CMP CMN SWAP SWAPB STROBE STROBEB DECISION FLAG VCM BIAS2 VDD VSS

* input swap
XSSP CMP SWAP PLUS VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u ; near VCM, so PMOS closed by a low gate
XSSN CMN SWAP MINUS VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSXP CMP SWAPB MINUS VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSXN CMN SWAPB PLUS VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* preamplifier
* The pair sets the offset, 7 mV um over sqrt(640 um2) a device, 0.39 mV sigma for the two. The
* cascodes hold its drains still, so the pair's gate-drain capacitance is not multiplied onto Cm
* by the gain while the plates integrate.
XMPA PREAMPN PLUS TAILPRE VSS sg13_hv_nmos w=160u l=4u ng=16 as=38.4p ad=38.4p ps=167.68u pd=167.68u
XMPB PREAMPP MINUS TAILPRE VSS sg13_hv_nmos w=160u l=4u ng=16 as=38.4p ad=38.4p ps=167.68u pd=167.68u
XMCA OUTN VH PREAMPN VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; gate at VCM + 0.4 V leaves the pair 0.4 V drain to source
XMCB OUTP VH PREAMPP VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XRLA VDD OUTN VSS rppd w=2u l=154u ; 20 kohm, 0.75 V at 37.5 uA, a gain of 8.5
XRLB VDD OUTP VSS rppd w=2u l=154u
XMTAIL TAILPRE BIAS2 STAIL VSS sg13_hv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=25.44u pd=25.44u ; three quarters of a sink unit, 75 uA
XRTAIL STAIL VSS VSS rppd w=1.5u l=14u

* latch
XMLT LATCHTAIL STROBE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.48u pd=8.48u
XMLA LATCHA OUTP LATCHTAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; 2.2 mV sigma, divided by the preamplifier's gain
XMLB LATCHB OUTN LATCHTAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMNA REGENA REGENB LATCHA VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMNB REGENB REGENA LATCHB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMPNA REGENA REGENB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMPNB REGENB REGENA VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMRA REGENA STROBE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMRB REGENB STROBE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMRLA LATCHA STROBE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMRLB LATCHB STROBE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u

* idle
* STROBE and STROBEB are both low only while the shifters hold the loop out of use, and then the
* idle line clears both holds, so that neither has two states in DC. The long series PMOS make
* the line rise slowly, so that the overlap of the two lines at the strobe's falling edge does not
* clear the decision just taken. No transient with the loop running has exercised it yet.
XMIDLEPA IDLEMID STROBE VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XMIDLEPB IDLE STROBEB IDLEMID VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XMIDLENA IDLE STROBE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMIDLENB IDLE STROBEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u

* decision hold
* Equal inverters take the latch outputs, so the hold's state does not load one of them more
* than the other. Loaded straight by NAND gates, the latch always went the hold's way.
XMSAN SETA REGENA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMSAP SETA REGENA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMSBN SETB REGENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMSBP SETB REGENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMHAP HOLDAMID SETB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMHAQ HOLD HOLDB HOLDAMID VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMHAN HOLD SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMHAM HOLD HOLDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMHAR HOLD IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; as the hold's own pull-downs, against one 4 um PMOS with its series device off
XMHBP HOLDBMID SETA VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMHBQ HOLDB HOLD HOLDBMID VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMHBN HOLDB SETA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMHBM HOLDB HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMDN DECISION HOLDB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMDP DECISION HOLDB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMDKN DECISIONB HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; loads HOLD as DECISION loads HOLDB
XMDKP DECISIONB HOLD VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* swing limits
* VH and VL sit 0.4 V either side of VCM on a 5 uA string whose source and sink are equal, so
* VCM carries only their mismatch.
XMFSINK VL BIAS2 SFSINK VSS sg13_hv_nmos w=1.6u l=2u ng=1 as=0.384p ad=0.384p ps=2.08u pd=2.08u ; a twentieth of a sink unit, 5 uA
XRFSINK SFSINK VSS VSS rppd w=0.5u l=70u
XMFREF FMIRROR BIAS2 SFREF VSS sg13_hv_nmos w=1.6u l=2u ng=1 as=0.384p ad=0.384p ps=2.08u pd=2.08u
XRFREF SFREF VSS VSS rppd w=0.5u l=70u
XMFMIRROR FMIRROR FMIRROR VDD VDD sg13_hv_pmos w=16u l=4u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; vov near 0.2 V, so the source stays saturated 0.5 V below VDD
XMFSOURCE VH FMIRROR VDD VDD sg13_hv_pmos w=16u l=4u ng=2 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XRFH VH VCM VSS rppd w=0.5u l=155.4u ; 80 kohm
XRFL VCM VL VSS rppd w=0.5u l=155.4u
XCVH VH VSS cap_cmim w=25.77u l=25.77u ; 1 pF takes the latch's kick through the cascodes, which reached VCM as 10 mV

* swing comparators
* Each output rises to VDD when its plate is out of swing and falls towards the pair's tail
* otherwise. The PMOS after it turns that into a logic level against a 2 uA sink.
XMWAA WINDOWDA VL WINDOWTA VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; CMP below VL
XMWAB WINDOWA CMP WINDOWTA VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWAD WINDOWDA WINDOWDA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWAM WINDOWA WINDOWDA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWAT WINDOWTA BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; about 2 uA
XMWAS INSWINGA WINDOWA VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWAK INSWINGA BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWBA WINDOWDB VL WINDOWTB VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; CMN below VL
XMWBB WINDOWB CMN WINDOWTB VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWBD WINDOWDB WINDOWDB VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWBM WINDOWB WINDOWDB VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWBT WINDOWTB BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWBS INSWINGB WINDOWB VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWBK INSWINGB BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWCA WINDOWDC CMP WINDOWTC VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; CMP above VH
XMWCB WINDOWC VH WINDOWTC VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWCD WINDOWDC WINDOWDC VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWCM WINDOWC WINDOWDC VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWCT WINDOWTC BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWCS INSWINGC WINDOWC VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWCK INSWINGC BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWDA WINDOWDD CMN WINDOWTD VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; CMN above VH
XMWDB WINDOWD VH WINDOWTD VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWDD WINDOWDD WINDOWDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWDM WINDOWD WINDOWDD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWDT WINDOWTD BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWDS INSWINGD WINDOWD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWDK INSWINGD BIAS2 VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u

* out of swing
XMOPA OUTSWING INSWINGA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMOPB OUTSWING INSWINGB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMOPC OUTSWING INSWINGC VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMOPD OUTSWING INSWINGD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMONA OUTSWING INSWINGA SWINGAB VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMONB SWINGAB INSWINGB SWINGBC VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMONC SWINGBC INSWINGC SWINGCD VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XMOND SWINGCD INSWINGD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* flag hold, open while STROBE is high
XMFIN OUTSWING STROBE FLAGHOLD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMFIP OUTSWING STROBEB FLAGHOLD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMFAN FLAGHOLDB FLAGHOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMFAP FLAGHOLDB FLAGHOLD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMFBN FLAGBACK FLAGHOLDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMFBP FLAGBACK FLAGHOLDB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMFKN FLAGBACK STROBEB FLAGHOLD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMFKP FLAGBACK STROBE FLAGHOLD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMFR FLAGHOLD IDLE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; overcomes the two PMOS halves of the gates, both on while idle
XMFON FLAG FLAGHOLDB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMFOP FLAG FLAGHOLDB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* wire loads
CwPLUS PLUS VSS 5f
CwMINUS MINUS VSS 5f
CwOUTP OUTP VSS 5f
CwOUTN OUTN VSS 5f

.ends pudrix_comparator
