.subckt pudrix_bias VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP
+ VD VB VCM BIAS1 BIAS2 RAILOUT RAILGATE IE1OUT IE1GATE VDD VSS

* The rail loop and the ie1 loop are the only feedback loops. Each amplifier output and its
* pass gate are separate ports that the level above joins, so a bench can open either loop there.
* Resistor tails bias both amplifiers from VDD alone, so neither loop has a zero-current state.

* rail amplifier
XMrailon VDD POWERDOWN rail_supply VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; 1 kohm against the 100 kohm tail
XRrailtail rail_supply rail_tail VSS rppd w=0.5u l=194.4u ; about 9 uA at 3.3 V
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
* The chain current is VREF over half rppd and half rsil, so the rppd drops below VD fall by about
* a tenth from 27 C to 125 C, where Q5 and Q7 need the room, and rise by as much at -40 C, where Q1
* does. The rsil drop to VD rises as much as they fall, which holds VCM and the loads' headroom.
XRdropvd VDD replica_source VSS rsil w=0.5u l=1863.2u ; 0.502 V at 20 uA
XMreplica replica_source gate_vd gate_vd replica_source sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; vgs of the followers at 20 uA a unit
XRdropvb gate_vd gate_vb VSS rppd w=2u l=76.73u ; 0.199 V at 20 uA, leaves Q5 0.35 V and Q7 0.41 V at 125 C
XRdropvcm gate_vb gate_vcm VSS rppd w=2u l=83.30u ; 0.216 V at 20 uA
Cwgate_vd gate_vd VSS 5f
Cwgate_vb gate_vb VSS 3f
Cwgate_vcm gate_vcm VSS 3f

* rail reference current
XRcopy VDD copy_source VSS rsil w=0.5u l=1863.2u ; equal to the first drop
XMcopy rail_sense gate_vd copy_source copy_source sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; equal to the replica
XRsense rail_sense sense_join VSS rppd w=2u l=231.88u ; 60 kohm for 20 uA at 27 C
XRsensesil sense_join VSS VSS rsil w=0.5u l=2227.2u

* rail followers
* Each follower's source resistor is rsil where the chain's drop above it is, so every unit runs at
* the replica's current at every temperature.
XRvd VDD VD VSS rsil w=0.5u l=572.4u ; 65 uA
XMvd1 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; 20 uA a unit at 5 uA load
XMvd2 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XMvd3 VSS gate_vd VD VD sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XRvbsil VDD vb_join VSS rsil w=0.5u l=572.4u ; 65 uA
XRvb vb_join VB VSS rppd w=2u l=23.42u
XMvb1 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; 20 uA a unit at 5 uA load
XMvb2 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XMvb3 VSS gate_vb VB VB sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u
XRvcmsil VDD vcm_join VSS rsil w=0.5u l=1863.2u ; sum of the drops, 20 uA
XRvcm vcm_join VCM VSS rppd w=2u l=160.3u
XMvcm VSS gate_vcm VCM VCM sg13_hv_pmos w=50u l=1u ng=5 as=14.4p ad=14.4p ps=62.88u pd=62.88u ; one unit, 4 kohm at the pin
CwVD VD VSS 5f
CwVB VB VSS 5f
CwVCM VCM VSS 5f

* ie1 amplifier
XMie1on VDD POWERDOWN ie1_supply VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XRie1tail ie1_supply ie1_tail VSS rppd w=0.5u l=194.4u ; about 9 uA at 3.3 V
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
XMstring tap63 ie1_mirror string_source string_source sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout1 VDD out_source1 VSS rppd w=2u l=123.55u
XMout1 BIAS1 ie1_mirror out_source1 out_source1 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u ; four for 100 uA
XRout2 VDD out_source2 VSS rppd w=2u l=123.55u
XMout2 BIAS1 ie1_mirror out_source2 out_source2 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout3 VDD out_source3 VSS rppd w=2u l=123.55u
XMout3 BIAS1 ie1_mirror out_source3 out_source3 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XRout4 VDD out_source4 VSS rppd w=2u l=123.55u
XMout4 BIAS1 ie1_mirror out_source4 out_source4 sg13_hv_pmos w=40u l=2u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
Cwie1_mirror ie1_mirror VSS 5f

* tuning DAC string
* Every segment carries the same 9 % share of rsil, not only the bottom one, so the tap
* ratios stay exact when rsil drifts against rppd over temperature and process.
XRsil0 VSS join0 VSS rsil w=0.5u l=270.13u ; 9 % of the segment
XRpoly0 join0 tap0 VSS rppd w=2u l=285.64u ; 40.6 kohm to tap 0, code 0

* Segment k is 40.6 kohm (ratio - 1) ratio^(k - 1), each tap the ratio above the one below,
* so that 63 steps span 0.85 to 1.15. Lengths take the kit's heads at 27 C into account:
* rppd of 2 um is 129.2 ohm/um with 35 ohm of heads, rsil of 2 um 3.47 ohm/um with 4.5 ohm.
.param ratio=1.0048096
.func segment(k) {40601*(ratio-1)*ratio**(k-1)}
.func polylength(k) {1e-6*(0.91*segment(k)-35)/129.225}
.func silicidelength(k) {1e-6*(0.09*segment(k)-4.5)/3.4653}
XRsil1 tap0 join1 VSS rsil w=2u l={silicidelength(1)}
XRpoly1 join1 tap1 VSS rppd w=2u l={polylength(1)}
XRsil2 tap1 join2 VSS rsil w=2u l={silicidelength(2)}
XRpoly2 join2 tap2 VSS rppd w=2u l={polylength(2)}
XRsil3 tap2 join3 VSS rsil w=2u l={silicidelength(3)}
XRpoly3 join3 tap3 VSS rppd w=2u l={polylength(3)}
XRsil4 tap3 join4 VSS rsil w=2u l={silicidelength(4)}
XRpoly4 join4 tap4 VSS rppd w=2u l={polylength(4)}
XRsil5 tap4 join5 VSS rsil w=2u l={silicidelength(5)}
XRpoly5 join5 tap5 VSS rppd w=2u l={polylength(5)}
XRsil6 tap5 join6 VSS rsil w=2u l={silicidelength(6)}
XRpoly6 join6 tap6 VSS rppd w=2u l={polylength(6)}
XRsil7 tap6 join7 VSS rsil w=2u l={silicidelength(7)}
XRpoly7 join7 tap7 VSS rppd w=2u l={polylength(7)}
XRsil8 tap7 join8 VSS rsil w=2u l={silicidelength(8)}
XRpoly8 join8 tap8 VSS rppd w=2u l={polylength(8)}
XRsil9 tap8 join9 VSS rsil w=2u l={silicidelength(9)}
XRpoly9 join9 tap9 VSS rppd w=2u l={polylength(9)}
XRsil10 tap9 join10 VSS rsil w=2u l={silicidelength(10)}
XRpoly10 join10 tap10 VSS rppd w=2u l={polylength(10)}
XRsil11 tap10 join11 VSS rsil w=2u l={silicidelength(11)}
XRpoly11 join11 tap11 VSS rppd w=2u l={polylength(11)}
XRsil12 tap11 join12 VSS rsil w=2u l={silicidelength(12)}
XRpoly12 join12 tap12 VSS rppd w=2u l={polylength(12)}
XRsil13 tap12 join13 VSS rsil w=2u l={silicidelength(13)}
XRpoly13 join13 tap13 VSS rppd w=2u l={polylength(13)}
XRsil14 tap13 join14 VSS rsil w=2u l={silicidelength(14)}
XRpoly14 join14 tap14 VSS rppd w=2u l={polylength(14)}
XRsil15 tap14 join15 VSS rsil w=2u l={silicidelength(15)}
XRpoly15 join15 tap15 VSS rppd w=2u l={polylength(15)}
XRsil16 tap15 join16 VSS rsil w=2u l={silicidelength(16)}
XRpoly16 join16 tap16 VSS rppd w=2u l={polylength(16)}
XRsil17 tap16 join17 VSS rsil w=2u l={silicidelength(17)}
XRpoly17 join17 tap17 VSS rppd w=2u l={polylength(17)}
XRsil18 tap17 join18 VSS rsil w=2u l={silicidelength(18)}
XRpoly18 join18 tap18 VSS rppd w=2u l={polylength(18)}
XRsil19 tap18 join19 VSS rsil w=2u l={silicidelength(19)}
XRpoly19 join19 tap19 VSS rppd w=2u l={polylength(19)}
XRsil20 tap19 join20 VSS rsil w=2u l={silicidelength(20)}
XRpoly20 join20 tap20 VSS rppd w=2u l={polylength(20)}
XRsil21 tap20 join21 VSS rsil w=2u l={silicidelength(21)}
XRpoly21 join21 tap21 VSS rppd w=2u l={polylength(21)}
XRsil22 tap21 join22 VSS rsil w=2u l={silicidelength(22)}
XRpoly22 join22 tap22 VSS rppd w=2u l={polylength(22)}
XRsil23 tap22 join23 VSS rsil w=2u l={silicidelength(23)}
XRpoly23 join23 tap23 VSS rppd w=2u l={polylength(23)}
XRsil24 tap23 join24 VSS rsil w=2u l={silicidelength(24)}
XRpoly24 join24 tap24 VSS rppd w=2u l={polylength(24)}
XRsil25 tap24 join25 VSS rsil w=2u l={silicidelength(25)}
XRpoly25 join25 tap25 VSS rppd w=2u l={polylength(25)}
XRsil26 tap25 join26 VSS rsil w=2u l={silicidelength(26)}
XRpoly26 join26 tap26 VSS rppd w=2u l={polylength(26)}
XRsil27 tap26 join27 VSS rsil w=2u l={silicidelength(27)}
XRpoly27 join27 tap27 VSS rppd w=2u l={polylength(27)}
XRsil28 tap27 join28 VSS rsil w=2u l={silicidelength(28)}
XRpoly28 join28 tap28 VSS rppd w=2u l={polylength(28)}
XRsil29 tap28 join29 VSS rsil w=2u l={silicidelength(29)}
XRpoly29 join29 tap29 VSS rppd w=2u l={polylength(29)}
XRsil30 tap29 join30 VSS rsil w=2u l={silicidelength(30)}
XRpoly30 join30 tap30 VSS rppd w=2u l={polylength(30)}
XRsil31 tap30 join31 VSS rsil w=2u l={silicidelength(31)}
XRpoly31 join31 tap31 VSS rppd w=2u l={polylength(31)}
XRsil32 tap31 join32 VSS rsil w=2u l={silicidelength(32)}
XRpoly32 join32 tap32 VSS rppd w=2u l={polylength(32)}
XRsil33 tap32 join33 VSS rsil w=2u l={silicidelength(33)}
XRpoly33 join33 tap33 VSS rppd w=2u l={polylength(33)}
XRsil34 tap33 join34 VSS rsil w=2u l={silicidelength(34)}
XRpoly34 join34 tap34 VSS rppd w=2u l={polylength(34)}
XRsil35 tap34 join35 VSS rsil w=2u l={silicidelength(35)}
XRpoly35 join35 tap35 VSS rppd w=2u l={polylength(35)}
XRsil36 tap35 join36 VSS rsil w=2u l={silicidelength(36)}
XRpoly36 join36 tap36 VSS rppd w=2u l={polylength(36)}
XRsil37 tap36 join37 VSS rsil w=2u l={silicidelength(37)}
XRpoly37 join37 tap37 VSS rppd w=2u l={polylength(37)}
XRsil38 tap37 join38 VSS rsil w=2u l={silicidelength(38)}
XRpoly38 join38 tap38 VSS rppd w=2u l={polylength(38)}
XRsil39 tap38 join39 VSS rsil w=2u l={silicidelength(39)}
XRpoly39 join39 tap39 VSS rppd w=2u l={polylength(39)}
XRsil40 tap39 join40 VSS rsil w=2u l={silicidelength(40)}
XRpoly40 join40 tap40 VSS rppd w=2u l={polylength(40)}
XRsil41 tap40 join41 VSS rsil w=2u l={silicidelength(41)}
XRpoly41 join41 tap41 VSS rppd w=2u l={polylength(41)}
XRsil42 tap41 join42 VSS rsil w=2u l={silicidelength(42)}
XRpoly42 join42 tap42 VSS rppd w=2u l={polylength(42)}
XRsil43 tap42 join43 VSS rsil w=2u l={silicidelength(43)}
XRpoly43 join43 tap43 VSS rppd w=2u l={polylength(43)}
XRsil44 tap43 join44 VSS rsil w=2u l={silicidelength(44)}
XRpoly44 join44 tap44 VSS rppd w=2u l={polylength(44)}
XRsil45 tap44 join45 VSS rsil w=2u l={silicidelength(45)}
XRpoly45 join45 tap45 VSS rppd w=2u l={polylength(45)}
XRsil46 tap45 join46 VSS rsil w=2u l={silicidelength(46)}
XRpoly46 join46 tap46 VSS rppd w=2u l={polylength(46)}
XRsil47 tap46 join47 VSS rsil w=2u l={silicidelength(47)}
XRpoly47 join47 tap47 VSS rppd w=2u l={polylength(47)}
XRsil48 tap47 join48 VSS rsil w=2u l={silicidelength(48)}
XRpoly48 join48 tap48 VSS rppd w=2u l={polylength(48)}
XRsil49 tap48 join49 VSS rsil w=2u l={silicidelength(49)}
XRpoly49 join49 tap49 VSS rppd w=2u l={polylength(49)}
XRsil50 tap49 join50 VSS rsil w=2u l={silicidelength(50)}
XRpoly50 join50 tap50 VSS rppd w=2u l={polylength(50)}
XRsil51 tap50 join51 VSS rsil w=2u l={silicidelength(51)}
XRpoly51 join51 tap51 VSS rppd w=2u l={polylength(51)}
XRsil52 tap51 join52 VSS rsil w=2u l={silicidelength(52)}
XRpoly52 join52 tap52 VSS rppd w=2u l={polylength(52)}
XRsil53 tap52 join53 VSS rsil w=2u l={silicidelength(53)}
XRpoly53 join53 tap53 VSS rppd w=2u l={polylength(53)}
XRsil54 tap53 join54 VSS rsil w=2u l={silicidelength(54)}
XRpoly54 join54 tap54 VSS rppd w=2u l={polylength(54)}
XRsil55 tap54 join55 VSS rsil w=2u l={silicidelength(55)}
XRpoly55 join55 tap55 VSS rppd w=2u l={polylength(55)}
XRsil56 tap55 join56 VSS rsil w=2u l={silicidelength(56)}
XRpoly56 join56 tap56 VSS rppd w=2u l={polylength(56)}
XRsil57 tap56 join57 VSS rsil w=2u l={silicidelength(57)}
XRpoly57 join57 tap57 VSS rppd w=2u l={polylength(57)}
XRsil58 tap57 join58 VSS rsil w=2u l={silicidelength(58)}
XRpoly58 join58 tap58 VSS rppd w=2u l={polylength(58)}
XRsil59 tap58 join59 VSS rsil w=2u l={silicidelength(59)}
XRpoly59 join59 tap59 VSS rppd w=2u l={polylength(59)}
XRsil60 tap59 join60 VSS rsil w=2u l={silicidelength(60)}
XRpoly60 join60 tap60 VSS rppd w=2u l={polylength(60)}
XRsil61 tap60 join61 VSS rsil w=2u l={silicidelength(61)}
XRpoly61 join61 tap61 VSS rppd w=2u l={polylength(61)}
XRsil62 tap61 join62 VSS rsil w=2u l={silicidelength(62)}
XRpoly62 join62 tap62 VSS rppd w=2u l={polylength(62)}
XRsil63 tap62 join63 VSS rsil w=2u l={silicidelength(63)}
XRpoly63 join63 tap63 VSS rppd w=2u l={polylength(63)}
Cwtap63 tap63 VSS 20f

* tap select, a binary tree with one level for each code bit
* bit 0
XMselect0_0 tap0 CODEB0 select0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; minimum, carries no current
XMselect0_1 tap1 CODE0 select0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_2 tap2 CODEB0 select0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_3 tap3 CODE0 select0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_4 tap4 CODEB0 select0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_5 tap5 CODE0 select0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_6 tap6 CODEB0 select0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_7 tap7 CODE0 select0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_8 tap8 CODEB0 select0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_9 tap9 CODE0 select0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_10 tap10 CODEB0 select0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_11 tap11 CODE0 select0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_12 tap12 CODEB0 select0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_13 tap13 CODE0 select0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_14 tap14 CODEB0 select0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_15 tap15 CODE0 select0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_16 tap16 CODEB0 select0_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_17 tap17 CODE0 select0_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_18 tap18 CODEB0 select0_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_19 tap19 CODE0 select0_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_20 tap20 CODEB0 select0_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_21 tap21 CODE0 select0_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_22 tap22 CODEB0 select0_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_23 tap23 CODE0 select0_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_24 tap24 CODEB0 select0_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_25 tap25 CODE0 select0_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_26 tap26 CODEB0 select0_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_27 tap27 CODE0 select0_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_28 tap28 CODEB0 select0_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_29 tap29 CODE0 select0_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_30 tap30 CODEB0 select0_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_31 tap31 CODE0 select0_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_32 tap32 CODEB0 select0_16 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_33 tap33 CODE0 select0_16 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_34 tap34 CODEB0 select0_17 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_35 tap35 CODE0 select0_17 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_36 tap36 CODEB0 select0_18 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_37 tap37 CODE0 select0_18 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_38 tap38 CODEB0 select0_19 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_39 tap39 CODE0 select0_19 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_40 tap40 CODEB0 select0_20 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_41 tap41 CODE0 select0_20 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_42 tap42 CODEB0 select0_21 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_43 tap43 CODE0 select0_21 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_44 tap44 CODEB0 select0_22 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_45 tap45 CODE0 select0_22 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_46 tap46 CODEB0 select0_23 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_47 tap47 CODE0 select0_23 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_48 tap48 CODEB0 select0_24 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_49 tap49 CODE0 select0_24 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_50 tap50 CODEB0 select0_25 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_51 tap51 CODE0 select0_25 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_52 tap52 CODEB0 select0_26 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_53 tap53 CODE0 select0_26 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_54 tap54 CODEB0 select0_27 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_55 tap55 CODE0 select0_27 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_56 tap56 CODEB0 select0_28 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_57 tap57 CODE0 select0_28 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_58 tap58 CODEB0 select0_29 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_59 tap59 CODE0 select0_29 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_60 tap60 CODEB0 select0_30 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_61 tap61 CODE0 select0_30 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_62 tap62 CODEB0 select0_31 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect0_63 tap63 CODE0 select0_31 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 1
XMselect1_0 select0_0 CODEB1 select1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_1 select0_1 CODE1 select1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_2 select0_2 CODEB1 select1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_3 select0_3 CODE1 select1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_4 select0_4 CODEB1 select1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_5 select0_5 CODE1 select1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_6 select0_6 CODEB1 select1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_7 select0_7 CODE1 select1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_8 select0_8 CODEB1 select1_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_9 select0_9 CODE1 select1_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_10 select0_10 CODEB1 select1_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_11 select0_11 CODE1 select1_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_12 select0_12 CODEB1 select1_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_13 select0_13 CODE1 select1_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_14 select0_14 CODEB1 select1_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_15 select0_15 CODE1 select1_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_16 select0_16 CODEB1 select1_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_17 select0_17 CODE1 select1_8 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_18 select0_18 CODEB1 select1_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_19 select0_19 CODE1 select1_9 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_20 select0_20 CODEB1 select1_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_21 select0_21 CODE1 select1_10 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_22 select0_22 CODEB1 select1_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_23 select0_23 CODE1 select1_11 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_24 select0_24 CODEB1 select1_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_25 select0_25 CODE1 select1_12 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_26 select0_26 CODEB1 select1_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_27 select0_27 CODE1 select1_13 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_28 select0_28 CODEB1 select1_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_29 select0_29 CODE1 select1_14 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_30 select0_30 CODEB1 select1_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect1_31 select0_31 CODE1 select1_15 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 2
XMselect2_0 select1_0 CODEB2 select2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_1 select1_1 CODE2 select2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_2 select1_2 CODEB2 select2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_3 select1_3 CODE2 select2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_4 select1_4 CODEB2 select2_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_5 select1_5 CODE2 select2_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_6 select1_6 CODEB2 select2_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_7 select1_7 CODE2 select2_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_8 select1_8 CODEB2 select2_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_9 select1_9 CODE2 select2_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_10 select1_10 CODEB2 select2_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_11 select1_11 CODE2 select2_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_12 select1_12 CODEB2 select2_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_13 select1_13 CODE2 select2_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_14 select1_14 CODEB2 select2_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect2_15 select1_15 CODE2 select2_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 3
XMselect3_0 select2_0 CODEB3 select3_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_1 select2_1 CODE3 select3_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_2 select2_2 CODEB3 select3_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_3 select2_3 CODE3 select3_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_4 select2_4 CODEB3 select3_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_5 select2_5 CODE3 select3_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_6 select2_6 CODEB3 select3_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect3_7 select2_7 CODE3 select3_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 4
XMselect4_0 select3_0 CODEB4 select4_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect4_1 select3_1 CODE4 select4_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect4_2 select3_2 CODEB4 select4_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect4_3 select3_3 CODE4 select4_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 5
XMselect5_0 select4_0 CODEB5 ie1_sense VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMselect5_1 select4_1 CODE5 ie1_sense VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

Cwie1_sense ie1_sense VSS 10f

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
XRbias2 IREF bias2_filter VSS rppd w=2u l=77.12u ; 10 kohm, filters the pin with the gate load
XMbias2on bias2_filter POWERUP BIAS2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; carries no current, opens the line in power-down
CwBIAS2 BIAS2 VSS 5f

* power-down
* The IREF pin keeps its own diodes, so an outside reference current still has a path to VSS.
* Both amplifier tails open, both pass gates close, and the rail chain and the IE1 mirror are
* pulled off at their gates, so the followers stop and their resistors hold VD, VB and VCM at VDD
* with no current. The bias lines go to VSS. Every HBT then rests near VDD, which keeps each
* collector-emitter voltage under 1.5 V, and nothing in the IP gives the cells' leakage a path to VSS.
XMrailoff RAILOUT POWERDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; discharges 2 pF in tens of ns
XMie1off IE1OUT POWERDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMrailsleep gate_vd POWERUP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; the followers and the copy see no gate drive
XMmirrorsleep ie1_mirror POWERUP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbias1off BIAS1 POWERDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMbias2off BIAS2 POWERDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
Cwbias2_filter bias2_filter VSS 2f

.ends pudrix_bias
