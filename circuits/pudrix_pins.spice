.subckt pudrix_pins RANGE TRIM0 TRIM1 TRIM2 RANGEON TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 VDD VSS

* range input
XMRN RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; long channel keeps the crossover current small
XMRP RANGEB RANGE VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u ; threshold near half supply

* range driver
XMDN RANGEON RANGEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; 2 pF of switch gates in 7 ns
XMDP RANGEON RANGEB VDD VDD sg13_hv_pmos w=6u l=0.45u ng=1 as=1.44p ad=1.44p ps=6.48u pd=6.48u

* trim bit 0
XMT0N TRIMB0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMT0P TRIMB0 TRIM0 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMQ0N TRIMQ0 TRIMB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMQ0P TRIMQ0 TRIMB0 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* trim bit 1
XMT1N TRIMB1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMT1P TRIMB1 TRIM1 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMQ1N TRIMQ1 TRIMB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMQ1P TRIMQ1 TRIMB1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* trim bit 2
XMT2N TRIMB2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMT2P TRIMB2 TRIM2 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMQ2N TRIMQ2 TRIMB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMQ2P TRIMQ2 TRIMB2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* wire loads
CwRANGE RANGE VSS 3f
CwTRIM0 TRIM0 VSS 3f
CwTRIM1 TRIM1 VSS 3f
CwTRIM2 TRIM2 VSS 3f
CwTRIMQ0 TRIMQ0 VSS 5f
CwTRIMQ1 TRIMQ1 VSS 5f
CwTRIMQ2 TRIMQ2 VSS 5f
CwTRIMB0 TRIMB0 VSS 5f
CwTRIMB1 TRIMB1 VSS 5f
CwTRIMB2 TRIMB2 VSS 5f

.ends pudrix_pins
