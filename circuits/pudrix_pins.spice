.subckt pudrix_pins RANGE TRIM0 TRIM1 TRIM2 RANGEON SWITCHON TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 BIAS2 VDD VSS

* range input
XMRN RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; long channel keeps the crossover current small
XMRP RANGEB RANGE VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u ; threshold near half supply

* range driver
* RANGEON is the NAND of RANGEB and SWITCHOFF, so it stays high until the bank switches are
* open. A tie that turned on first would pull its node towards VSS through a closed switch.
XMDN RANGEON RANGEB NAND VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; 0.1 pF of tie, walk and delay gates
XMDM NAND SWITCHOFF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMDP RANGEON RANGEB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMDQ RANGEON SWITCHOFF VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMDK NAND RANGEB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; holds the stack node while RANGE is high, where both NMOS are off

* switch delay
* DELAY is held at VDD while RANGEON is low and falls on a BIAS2 current once it rises, so the bank
* switches close only after the walks, which run on the same current, have taken the plates down.
XMHOLD DELAY RANGEON VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; resets DELAY in about 40 ns
XMSTART DELAY RANGEON TIMER VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XMTIMER TIMER BIAS2 VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; 0.8 uA, the table's 9 uA/um at 2 um and 1.2 V scaled to 10 um
XMLATCH TIMER DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; takes DELAY down once it crosses, so the slow edge cannot chatter
XCDELAY DELAY VSS cap_cmim w=27u l=27u ; 1.1 pF for 2.5 us to half supply
XMSN DONE DELAY VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; long channel keeps the crossover current of the slow edge small
XMSP DONE DELAY VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMEN DONEB DONE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMEP DONEB DONE VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* switch driver
* SWITCHON is the NOR of RANGEB and DONEB, so RANGE going low opens the switches at once.
XMWN SWITCHON RANGEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; opens 2 pF of switch gates in 7 ns
XMWM SWITCHON DONEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u
XMWP STACK RANGEB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; closes in about 100 ns, so the gate edge does not kick the plates
XMWQ SWITCHON DONEB STACK VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMWK STACK RANGEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; holds the stack node while RANGE is low, where both PMOS are off
XMON SWITCHOFF SWITCHON VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.48u pd=2.48u ; threshold near 0.9 V, so RANGEON falls only once the switches are off
XMOP SWITCHOFF SWITCHON VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u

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
CwDELAY DELAY VSS 3f
CwTIMER TIMER VSS 1f
CwDONE DONE VSS 3f
CwDONEB DONEB VSS 3f
CwSWITCHOFF SWITCHOFF VSS 3f
CwNAND NAND VSS 1f
CwSTACK STACK VSS 1f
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
