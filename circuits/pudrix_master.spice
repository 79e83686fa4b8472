.subckt pudrix_master CMP CMN PRESET PRESETB WINDOWP WINDOWPB WINDOWN WINDOWNB LEVEL LEVELB
+ VD VB VCM BIAS1 BIAS2 VDD VSS

* Every switch here is an sg13_hv PMOS with its body on VDD, closed by a low gate. The nodes
* they switch all sit near VCM, which leaves an NMOS no overdrive at 3.0 V.

* master transconductor
XGM INPUTP INPUTN OUTP OUTN OUTP OUTN VD VB VCM BIASF1 BIASF2 VDD VSS pudrix_gm

* bias filters
* About 85 ns with the gates on each line, so a 16-code step settles within the one-slot wait,
* while the switching edges coupled through the master's sinks stay off the filter's lines.
XRF1 BIAS1 BIASF1 VSS rppd w=1u l=95.9u ; 25 kohm
XCF1 BIASF1 VSS cap_cmim w=44.7u l=44.7u ; 3 pF
XRF2 BIAS2 BIASF2 VSS rppd w=1u l=76.7u ; 20 kohm
XCF2 BIASF2 VSS cap_cmim w=44.7u l=44.7u

* string centre
* The centre reaches VCM through 20 kohm and is held by 5 pF, because the switch edges that
* reach the string through the preset and input switches kicked VCM by 78 mV on the bias block
* alone. The master's base currents and the string's mismatch move the centre by about 20 mV,
* which is common mode.
XRCENTRE VCM CENTRE VSS rppd w=1u l=77.1u ; 20 kohm
XCCENTRE CENTRE VSS cap_cmim w=57.71u l=57.71u ; 5 pF, 100 ns

* centre precharge
* VCM's follower can sink but sources only its 20 uA, which took 2.5 us to charge Cm and the dummy
* pair after a supply ramp. This follower lifts the centre towards VDD less its threshold, and with
* VCM only 0.9 V below VDD it is off once the tie has brought the centre there. In the function
* bench at tt the centre reached 2.17 V as the 1 us ramp ended and settled 14 mV under VCM. The
* other corners are not run yet.
XMPRECHARGE VDD VDD CENTRE VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=2.4p ad=1.7p ps=12.96u pd=6.68u ; square-law 0.3 mA at 0.5 V overdrive, 32 pF up 2 V in about 0.2 us

* tap string
* One 62.5 ohm unit carries vT / 2 at 200 uA and seven carry k vT / 2, so k is a count of equal
* resistors and holds over temperature. RH sets the two preset levels k vT h apart and leaves
* their mean, which is what the loop locks to, on the units' ratio.
XRUP1 CENTRE VTP VSS rppd w=42.72u l=10u ; 62.5 ohm unit, its 2.6 % of head resistance shared by every unit
XRUP2 VTP UP2 VSS rppd w=42.72u l=10u
XRUP3 UP2 UP3 VSS rppd w=42.72u l=10u
XRUP4 UP3 UP4 VSS rppd w=42.72u l=10u
XRUP5 UP4 UP5 VSS rppd w=42.72u l=10u
XRUP6 UP5 UP6 VSS rppd w=42.72u l=10u
XRUP7 UP6 LOWP VSS rppd w=42.72u l=10u
XRHP LOWP HIGHP VSS rppd w=79u l=0.5u ; 2.5 ohm, 0.51 mV, 0.6 of a code step
XRDOWN1 CENTRE VTN VSS rppd w=42.72u l=10u
XRDOWN2 VTN DOWN2 VSS rppd w=42.72u l=10u
XRDOWN3 DOWN2 DOWN3 VSS rppd w=42.72u l=10u
XRDOWN4 DOWN3 DOWN4 VSS rppd w=42.72u l=10u
XRDOWN5 DOWN4 DOWN5 VSS rppd w=42.72u l=10u
XRDOWN6 DOWN5 DOWN6 VSS rppd w=42.72u l=10u
XRDOWN7 DOWN6 LOWN VSS rppd w=42.72u l=10u
XRHN LOWN HIGHN VSS rppd w=79u l=0.5u

* string currents
* The source is mirrored from sink units equal to those at the bottom, so the string returns
* to the centre only their mismatch, about 1 uA. 200 uA keeps the string low enough in
* resistance for a preset to settle to 0.1 mV in the two periods at slow_cold.
XMSINKA HIGHN BIASF2 SSINKA VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit, 100 uA
XRSINKA SSINKA VSS VSS rppd w=2u l=14u
XMSINKB HIGHN BIASF2 SSINKB VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRSINKB SSINKB VSS VSS rppd w=2u l=14u
XMREFA MIRROR BIASF2 SREFA VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRREFA SREFA VSS VSS rppd w=2u l=14u
XMREFB MIRROR BIASF2 SREFB VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRREFB SREFB VSS VSS rppd w=2u l=14u
XMMIRRORA MIRROR MIRROR SMIRRORA VDD sg13_hv_pmos w=80u l=2u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u ; vov near 0.3 V, leaves the source 0.3 V of room under HIGHP
XRMIRRORA VDD SMIRRORA VSS rppd w=2u l=15.16u ; 2 kohm, 0.2 V of degeneration for matching
XMMIRRORB MIRROR MIRROR SMIRRORB VDD sg13_hv_pmos w=80u l=2u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XRMIRRORB VDD SMIRRORB VSS rppd w=2u l=15.16u
XMSOURCEA HIGHP MIRROR SSOURCEA VDD sg13_hv_pmos w=80u l=2u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XRSOURCEA VDD SSOURCEA VSS rppd w=2u l=15.16u
XMSOURCEB HIGHP MIRROR SSOURCEB VDD sg13_hv_pmos w=80u l=2u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XRSOURCEB VDD SSOURCEB VSS rppd w=2u l=15.16u

* input chopper
XSIP3 INPUTP WINDOWPB VTP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u ; carries only the base current
XSIP4 INPUTP WINDOWNB VTN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSIN3 INPUTN WINDOWPB VTN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSIN4 INPUTN WINDOWNB VTP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* inputs at the centre outside the window
* Each path is two PMOS in series, one on each window line, so it closes only while both are low.
XSCP1 INPUTP WINDOWP MIDDLEP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSCP2 MIDDLEP WINDOWN CENTRE VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSCN1 INPUTN WINDOWP MIDDLEN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSCN2 MIDDLEN WINDOWN CENTRE VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* output chopper
XSOP3 OUTP WINDOWPB CMP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u ; in series with a current source, small for the least charge
XSON3 OUTN WINDOWPB CMN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSOP4 OUTP WINDOWNB CMN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSON4 OUTN WINDOWNB CMP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u

* dummy load outside the window, a pair like Cm with the outputs shorted
XSDP1 OUTP WINDOWP DUMMYMIDP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSDP2 DUMMYMIDP WINDOWN DUMMYP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSDN1 OUTN WINDOWP DUMMYMIDN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSDN2 DUMMYMIDN WINDOWN DUMMYN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSSHORT1 OUTP WINDOWP SHORTMID VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XSSHORT2 SHORTMID WINDOWN OUTN VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
XCDP DUMMYP VSS cap_cmim w=66.37u l=66.37u
XCDN DUMMYN VSS cap_cmim w=66.37u l=66.37u

* Cm
* 6.62 pF a side, aimed at a crossing at code 36.5 at tt, where the filter's cutoff is 20 MHz, with
* the phases that the logic, its buffers and the shifters give. With those phases the extracted
* master crossed at code 43.1 with 6.86 pF and at 38.2 with 6.68 pF, and 6.62 pF extrapolates the
* two, not yet run. The master bench's ideal phases cross at code 30.1 with it. A step of Cm moved
* the crossing as a plate load of about 9.6 pF would, so the comparator's inputs, the preset
* switches and the chopper's charge weigh more than their size suggests.
XCMP CMP VSS cap_cmim w=66.37u l=66.37u
XCMN CMN VSS cap_cmim w=66.37u l=66.37u

* preset
XSPP CMP PRESETB PRESETP VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u ; 0.14 kohm at slow_cold, a quarter of the preset loop's resistance
XSPN CMN PRESETB PRESETN VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XSHP PRESETP LEVELB HIGHN VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XSLP PRESETP LEVEL LOWN VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XSHN PRESETN LEVELB HIGHP VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
XSLN PRESETN LEVEL LOWP VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u

* preset charge compensation
* A half-size PMOS with drain and source on the plate, switched the other way, takes up about
* half the channel charge that the preset switch leaves on Cm when it opens.
XSCOMPP CMP PRESET CMP VDD sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u
XSCOMPN CMN PRESET CMN VDD sg13_hv_pmos w=40u l=0.45u ng=4 as=9.6p ad=9.6p ps=41.92u pd=41.92u

* wire loads
CwCMP CMP VSS 20f
CwCMN CMN VSS 20f
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
CwINPUTP INPUTP VSS 5f
CwINPUTN INPUTN VSS 5f

.ends pudrix_master
