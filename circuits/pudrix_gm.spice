.subckt pudrix_gm INP INN OUTP OUTN SENSEP SENSEN VD VB VCM BIAS1 BIAS2 VDD VSS

* input pair
XQ1A C1 INP E1 VSS npn13G2 Nx=1 ; two single-emitter instances, re of 130 ohm against R1, offset down by sqrt 2
XQ1B C1 INP E1 VSS npn13G2 Nx=1
XQ2A C2 INN E2 VSS npn13G2 Nx=1
XQ2B C2 INN E2 VSS npn13G2 Nx=1
XR1A E1 TAIL1 VSS rppd w=2u l=11.34u ; 1.5 kohm, X = 0.30 V at 200 uA
XR1B E2 TAIL1 VSS rppd w=2u l=11.34u
XCE E1 E2 cap_cmim w=3.6u l=3.6u ; 19 fF lead cancels 0.4 degrees of excess phase at 20 MHz

* translinear diodes and output pair
* Each device is 32 independent single-emitter instances, because the kit draws every
* instance's area apart whatever its Nx. Thirty-two leave each cell 1.8 % of area sigma a device,
* which holds the trimmed group delay under 3 % in every mismatch sample; sixteen did not.
XQ3A VDD VD C1 VSS npn13G2 Nx=1
XQ3B VDD VD C1 VSS npn13G2 Nx=1
XQ3C VDD VD C1 VSS npn13G2 Nx=1
XQ3D VDD VD C1 VSS npn13G2 Nx=1
XQ3E VDD VD C1 VSS npn13G2 Nx=1
XQ3F VDD VD C1 VSS npn13G2 Nx=1
XQ3G VDD VD C1 VSS npn13G2 Nx=1
XQ3H VDD VD C1 VSS npn13G2 Nx=1
XQ3I VDD VD C1 VSS npn13G2 Nx=1
XQ3J VDD VD C1 VSS npn13G2 Nx=1
XQ3K VDD VD C1 VSS npn13G2 Nx=1
XQ3L VDD VD C1 VSS npn13G2 Nx=1
XQ3M VDD VD C1 VSS npn13G2 Nx=1
XQ3N VDD VD C1 VSS npn13G2 Nx=1
XQ3O VDD VD C1 VSS npn13G2 Nx=1
XQ3P VDD VD C1 VSS npn13G2 Nx=1
XQ3Q VDD VD C1 VSS npn13G2 Nx=1
XQ3R VDD VD C1 VSS npn13G2 Nx=1
XQ3S VDD VD C1 VSS npn13G2 Nx=1
XQ3T VDD VD C1 VSS npn13G2 Nx=1
XQ3U VDD VD C1 VSS npn13G2 Nx=1
XQ3V VDD VD C1 VSS npn13G2 Nx=1
XQ3W VDD VD C1 VSS npn13G2 Nx=1
XQ3X VDD VD C1 VSS npn13G2 Nx=1
XQ3Y VDD VD C1 VSS npn13G2 Nx=1
XQ3Z VDD VD C1 VSS npn13G2 Nx=1
XQ3AA VDD VD C1 VSS npn13G2 Nx=1
XQ3AB VDD VD C1 VSS npn13G2 Nx=1
XQ3AC VDD VD C1 VSS npn13G2 Nx=1
XQ3AD VDD VD C1 VSS npn13G2 Nx=1
XQ3AE VDD VD C1 VSS npn13G2 Nx=1
XQ3AF VDD VD C1 VSS npn13G2 Nx=1
XQ4A VDD VD C2 VSS npn13G2 Nx=1
XQ4B VDD VD C2 VSS npn13G2 Nx=1
XQ4C VDD VD C2 VSS npn13G2 Nx=1
XQ4D VDD VD C2 VSS npn13G2 Nx=1
XQ4E VDD VD C2 VSS npn13G2 Nx=1
XQ4F VDD VD C2 VSS npn13G2 Nx=1
XQ4G VDD VD C2 VSS npn13G2 Nx=1
XQ4H VDD VD C2 VSS npn13G2 Nx=1
XQ4I VDD VD C2 VSS npn13G2 Nx=1
XQ4J VDD VD C2 VSS npn13G2 Nx=1
XQ4K VDD VD C2 VSS npn13G2 Nx=1
XQ4L VDD VD C2 VSS npn13G2 Nx=1
XQ4M VDD VD C2 VSS npn13G2 Nx=1
XQ4N VDD VD C2 VSS npn13G2 Nx=1
XQ4O VDD VD C2 VSS npn13G2 Nx=1
XQ4P VDD VD C2 VSS npn13G2 Nx=1
XQ4Q VDD VD C2 VSS npn13G2 Nx=1
XQ4R VDD VD C2 VSS npn13G2 Nx=1
XQ4S VDD VD C2 VSS npn13G2 Nx=1
XQ4T VDD VD C2 VSS npn13G2 Nx=1
XQ4U VDD VD C2 VSS npn13G2 Nx=1
XQ4V VDD VD C2 VSS npn13G2 Nx=1
XQ4W VDD VD C2 VSS npn13G2 Nx=1
XQ4X VDD VD C2 VSS npn13G2 Nx=1
XQ4Y VDD VD C2 VSS npn13G2 Nx=1
XQ4Z VDD VD C2 VSS npn13G2 Nx=1
XQ4AA VDD VD C2 VSS npn13G2 Nx=1
XQ4AB VDD VD C2 VSS npn13G2 Nx=1
XQ4AC VDD VD C2 VSS npn13G2 Nx=1
XQ4AD VDD VD C2 VSS npn13G2 Nx=1
XQ4AE VDD VD C2 VSS npn13G2 Nx=1
XQ4AF VDD VD C2 VSS npn13G2 Nx=1
XQ5A K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5B K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5C K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5D K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5E K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5F K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5G K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5H K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5I K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5J K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5K K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5L K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5M K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5N K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5O K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5P K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5Q K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5R K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5S K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5T K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5U K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5V K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5W K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5X K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5Y K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5Z K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AA K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AB K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AC K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AD K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AE K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ5AF K1 C1 TAIL2 VSS npn13G2 Nx=1
XQ6A K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6B K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6C K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6D K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6E K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6F K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6G K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6H K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6I K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6J K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6K K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6L K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6M K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6N K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6O K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6P K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6Q K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6R K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6S K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6T K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6U K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6V K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6W K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6X K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6Y K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6Z K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AA K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AB K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AC K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AD K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AE K2 C2 TAIL2 VSS npn13G2 Nx=1
XQ6AF K2 C2 TAIL2 VSS npn13G2 Nx=1

* cascode
XQ7 OUTP VB K1 VSS npn13G2 Nx=8 ; eight units leave Q5 about 0.45 V
XQ8 OUTN VB K2 VSS npn13G2 Nx=8

* tails
XMT1A TAIL1 BIAS1 ST1A VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit, four make IE1
XRT1A ST1A VSS VSS rppd w=2u l=14u
XMT1B TAIL1 BIAS1 ST1B VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT1B ST1B VSS VSS rppd w=2u l=14u
XMT1C TAIL1 BIAS1 ST1C VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT1C ST1C VSS VSS rppd w=2u l=14u
XMT1D TAIL1 BIAS1 ST1D VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT1D ST1D VSS VSS rppd w=2u l=14u
XMT2A TAIL2 BIAS2 ST2A VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit, four make IE2
XRT2A ST2A VSS VSS rppd w=2u l=14u
XMT2B TAIL2 BIAS2 ST2B VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT2B ST2B VSS VSS rppd w=2u l=14u
XMT2C TAIL2 BIAS2 ST2C VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT2C ST2C VSS VSS rppd w=2u l=14u
XMT2D TAIL2 BIAS2 ST2D VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRT2D ST2D VSS VSS rppd w=2u l=14u

* loads, four units a side
XMLP1 OUTP PG SLP1 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u ; 50 uA unit, 1 um for output resistance
XRLP1 VDD SLP1 VSS rppd w=2u l=46.2u ; 6 kohm, 0.3 V of degeneration for noise
XMLP2 OUTP PG SLP2 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLP2 VDD SLP2 VSS rppd w=2u l=46.2u
XMLP3 OUTP PG SLP3 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLP3 VDD SLP3 VSS rppd w=2u l=46.2u
XMLP4 OUTP PG SLP4 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLP4 VDD SLP4 VSS rppd w=2u l=46.2u
XMLN1 OUTN PG SLN1 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLN1 VDD SLN1 VSS rppd w=2u l=46.2u
XMLN2 OUTN PG SLN2 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLN2 VDD SLN2 VSS rppd w=2u l=46.2u
XMLN3 OUTN PG SLN3 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLN3 VDD SLN3 VSS rppd w=2u l=46.2u
XMLN4 OUTN PG SLN4 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u
XRLN4 VDD SLN4 VSS rppd w=2u l=46.2u

* common-mode sense
XRSP SENSEP SENSE VSS rhigh w=0.5u l=310u ; 1 Mohm keeps the node loss under 1 % of gm
XRSN SENSEN SENSE VSS rhigh w=0.5u l=310u
XCSP SENSEP SENSE cap_cmim w=8u l=8u ; 96 fF holds the sense divider above the loop crossover
XCSN SENSEN SENSE cap_cmim w=8u l=8u

* common-mode amplifier
XM9 DSENSE SENSE SC9 VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.4p ad=4.8p ps=26u pd=22u ; wide enough to keep the tail sink saturated at slow_cold
XM10 PG VCM SC10 VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.4p ad=4.8p ps=26u pd=22u
XRC9 SC9 TAILC VSS rppd w=2u l=61.6u ; 8 kohm sets the loop crossover
XRC10 SC10 TAILC VSS rppd w=2u l=61.6u
XCC SC9 SC10 cap_cmim w=14u l=14u ; 0.3 pF across the degeneration, a lead zero near 33 MHz for the loop's phase
XMTC TAILC BIAS2 STC VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u ; sink unit, 100 uA
XRTC STC VSS VSS rppd w=2u l=14u
XM11 DSENSE DSENSE SD11 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u ; load unit as a diode, balances M12
XRD11 VDD SD11 VSS rppd w=2u l=46.2u
XM12 PG PG SD12 VDD sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4p ps=20u pd=17u ; load unit as a diode, 1:4 to each side's loads
XRD12 VDD SD12 VSS rppd w=2u l=46.2u

.ends pudrix_gm
