.subckt pudrix_bias VREF IREF TRIM0 TRIM1 TRIM2 TRIMB0 TRIMB1 TRIMB2 VD VB VCM BIAS1 BIAS2 RAILOUT RAILGATE IE1OUT IE1GATE VDD VSS

* The rail loop and the ie1 loop are the only feedback loops. Each amplifier output and its
* pass gate are separate ports that the level above joins, so a bench can open either loop there.
* Resistor tails bias both amplifiers from VDD alone, so neither loop has a zero-current state.

* rail amplifier
XRrailtail VDD rail_tail VSS rppd w=0.5u l=194.4u ; about 9 uA at 3.3 V
XRrailleft rail_tail rail_left VSS rppd w=0.5u l=97u ; 50 kohm degeneration sets the loop bandwidth
XRrailright rail_tail rail_right VSS rppd w=0.5u l=97u
XMrailleft rail_load VREF rail_left rail_tail sg13_hv_pmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; long for matching
XMrailright RAILOUT rail_sense rail_right rail_tail sg13_hv_pmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMrailload rail_load rail_load VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; long for gain
XMrailout RAILOUT rail_load VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCrail RAILOUT VSS cap_cmim w=36u l=36u ; 2 pF dominant pole, 1 MHz crossover

* rail pass device
XMrailpass gate_vcm RAILGATE rail_source VSS sg13_hv_nmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 20 uA
XRrailpass rail_source VSS VSS rppd w=2u l=193.2u ; 0.5 V, lowers the loop gain

* rail drops
XRdropvd VDD replica_source VSS rppd w=2u l=176.52u ; 0.458 V at 20 uA
XMreplica replica_source gate_vd gate_vd replica_source sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; vgs of the followers at 20 uA a unit
XRdropvb gate_vd gate_vb VSS rppd w=2u l=84.84u ; 0.218 V at 20 uA, Q5 and Q7 equal at 125 C
XRdropvcm gate_vb gate_vcm VSS rppd w=2u l=92.69u ; 0.242 V at 20 uA
Cwgate_vd gate_vd VSS 5f
Cwgate_vb gate_vb VSS 3f
Cwgate_vcm gate_vcm VSS 3f

* rail reference current
XRcopy VDD copy_source VSS rppd w=2u l=176.52u ; equal to the first drop
XMcopy rail_sense gate_vd copy_source copy_source sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; equal to the replica
XRsense rail_sense VSS VSS rppd w=2u l=464.05u ; 60 kohm for 20 uA

* rail followers
XRvd VDD VD VSS rppd w=2u l=54.06u ; 65 uA
XMvd1 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; 20 uA a unit at 5 uA load
XMvd2 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XMvd3 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XRvb VDD VB VSS rppd w=2u l=80.23u ; 65 uA
XMvb1 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; 20 uA a unit at 5 uA load
XMvb2 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XMvb3 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XRvcm VDD VCM VSS rppd w=2u l=354.23u ; sum of the drops, 20 uA
XMvcm VSS gate_vcm VCM VCM sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; one unit, 4 kohm at the pin
CwVD VD VSS 5f
CwVB VB VSS 5f
CwVCM VCM VSS 5f

* ie1 amplifier
XRie1tail VDD ie1_tail VSS rppd w=0.5u l=194.4u ; about 9 uA at 3.3 V
XRie1left ie1_tail ie1_left VSS rppd w=0.5u l=97u ; 50 kohm degeneration sets the loop bandwidth
XRie1right ie1_tail ie1_right VSS rppd w=0.5u l=97u
XMie1left ie1_load VREF ie1_left ie1_tail sg13_hv_pmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; long for matching
XMie1right IE1OUT ie1_sense ie1_right ie1_tail sg13_hv_pmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XMie1load ie1_load ie1_load VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; long for gain
XMie1out IE1OUT ie1_load VSS VSS sg13_hv_nmos w=4u l=8u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XCie1 IE1OUT VSS cap_cmim w=36u l=36u ; 2 pF dominant pole, 1 MHz crossover

* ie1 pass device
XMie1pass ie1_mirror IE1GATE ie1_source VSS sg13_hv_nmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; 25 uA
XRie1pass ie1_source VSS VSS rppd w=2u l=154.5u ; 0.5 V, lowers the loop gain

* ie1 mirror
XRmirror VDD mirror_source VSS rppd w=2u l=123.55u ; 0.4 V degeneration for matching
XMmirror ie1_mirror ie1_mirror mirror_source mirror_source sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u ; 25 uA
XRstring VDD string_source VSS rppd w=2u l=123.55u
XMstring tap7 ie1_mirror string_source string_source sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout1 VDD out_source1 VSS rppd w=2u l=123.55u
XMout1 BIAS1 ie1_mirror out_source1 out_source1 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u ; four for 100 uA
XRout2 VDD out_source2 VSS rppd w=2u l=123.55u
XMout2 BIAS1 ie1_mirror out_source2 out_source2 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout3 VDD out_source3 VSS rppd w=2u l=123.55u
XMout3 BIAS1 ie1_mirror out_source3 out_source3 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout4 VDD out_source4 VSS rppd w=2u l=123.55u
XMout4 BIAS1 ie1_mirror out_source4 out_source4 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
Cwie1_mirror ie1_mirror VSS 5f

* trim string
* Every segment carries the same 9 % share of rsil, not only the bottom one, so the tap
* ratios stay exact when rsil drifts against rppd over temperature and process.
XRsil0 VSS join0 VSS rsil w=0.5u l=270.13u ; 9 % of the segment
XRpoly0 join0 tap0 VSS rppd w=2u l=285.64u ; 40.6 kohm to tap 0, code 0
XRsil1 tap0 join1 VSS rsil w=0.5u l=10.64u
XRpoly1 join1 tap1 VSS rppd w=2u l=12.35u ; each tap 1.0441 times the one below
XRsil2 tap1 join2 VSS rsil w=0.5u l=11.17u
XRpoly2 join2 tap2 VSS rppd w=2u l=12.90u
XRsil3 tap2 join3 VSS rsil w=0.5u l=11.72u
XRpoly3 join3 tap3 VSS rppd w=2u l=13.48u
XRsil4 tap3 join4 VSS rsil w=0.5u l=12.30u
XRpoly4 join4 tap4 VSS rppd w=2u l=14.09u
XRsil5 tap4 join5 VSS rsil w=0.5u l=12.90u
XRpoly5 join5 tap5 VSS rppd w=2u l=14.73u
XRsil6 tap5 join6 VSS rsil w=0.5u l=13.53u
XRpoly6 join6 tap6 VSS rppd w=2u l=15.39u
XRsil7 tap6 join7 VSS rsil w=0.5u l=14.19u
XRpoly7 join7 tap7 VSS rppd w=2u l=16.08u
Cwtap7 tap7 VSS 5f

* tap select, bit 0
XMpick0 tap0 TRIMB0 pick0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; minimum, carries no current
XMpick1 tap1 TRIM0 pick0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick2 tap2 TRIMB0 pick1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick3 tap3 TRIM0 pick1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick4 tap4 TRIMB0 pick2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick5 tap5 TRIM0 pick2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick6 tap6 TRIMB0 pick3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpick7 tap7 TRIM0 pick3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 1
XMpair0 pick0 TRIMB1 pair0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpair1 pick1 TRIM1 pair0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpair2 pick2 TRIMB1 pair1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMpair3 pick3 TRIM1 pair1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 2
XMhalf0 pair0 TRIMB2 ie1_sense VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMhalf1 pair1 TRIM2 ie1_sense VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
Cwie1_sense ie1_sense VSS 3f

* bias1 line
XMbias1 BIAS1 BIAS1 bias1_source VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit
XRbias1 bias1_source VSS VSS rppd w=2u l=14u
CwBIAS1 BIAS1 VSS 5f

* bias2 line
* Two sink units stacked at 50 uA need the gate voltage of one unit at 100 uA.
XMiref1 IREF IREF iref_middle VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit
XMiref2 iref_middle IREF iref_source VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRiref1 iref_source iref_lower VSS rppd w=2u l=14u
XRiref2 iref_lower VSS VSS rppd w=2u l=14u
XRbias2 IREF BIAS2 VSS rppd w=2u l=77.12u ; 10 kohm, filters the pin with the gate load
CwBIAS2 BIAS2 VSS 5f

.ends pudrix_bias
