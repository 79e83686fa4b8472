.subckt pudrix_pins RANGE TRIM0 TRIM1 TRIM2 PD RANGEON SWITCHON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP BIAS2 VDD VSS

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

* trim inputs
XMT0N TRIMB0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; long channel keeps the crossover current small
XMT0P TRIMB0 TRIM0 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u ; threshold near half supply
XMT1N TRIMB1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMT1P TRIMB1 TRIM1 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMT2N TRIMB2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMT2P TRIMB2 TRIM2 VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* code 9 TRIM
* Nine times a 3-bit code is the code repeated in both halves of the 6-bit word, so trim bit k
* drives code bits k and k + 3, each through a buffer of its own.
XMC0N CODE0 TRIMB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; drives 32 switch gates of the DAC tree
XMC0P CODE0 TRIMB0 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB0N CODEB0 CODE0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB0P CODEB0 CODE0 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMC1N CODE1 TRIMB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMC1P CODE1 TRIMB1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB1N CODEB1 CODE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB1P CODEB1 CODE1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMC2N CODE2 TRIMB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMC2P CODE2 TRIMB2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB2N CODEB2 CODE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB2P CODEB2 CODE2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMC3N CODE3 TRIMB0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMC3P CODE3 TRIMB0 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB3N CODEB3 CODE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB3P CODEB3 CODE3 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMC4N CODE4 TRIMB1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMC4P CODE4 TRIMB1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB4N CODEB4 CODE4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB4P CODEB4 CODE4 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMC5N CODE5 TRIMB2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMC5P CODE5 TRIMB2 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMB5N CODEB5 CODE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMB5P CODEB5 CODE5 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

* power-down input
XMPDN PDB PD VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; long channel keeps the crossover current small
XMPDP PDB PD VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMDOWNN POWERDOWN PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u ; gates of the bias block's switches
XMDOWNP POWERDOWN PDB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u
XMUPN POWERUP POWERDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.48u pd=1.48u
XMUPP POWERUP POWERDOWN VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=0.72p ad=0.72p ps=3.48u pd=3.48u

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
CwTRIMB0 TRIMB0 VSS 3f
CwTRIMB1 TRIMB1 VSS 3f
CwTRIMB2 TRIMB2 VSS 3f
CwCODE0 CODE0 VSS 10f
CwCODEB0 CODEB0 VSS 10f
CwCODE1 CODE1 VSS 10f
CwCODEB1 CODEB1 VSS 10f
CwCODE2 CODE2 VSS 5f
CwCODEB2 CODEB2 VSS 5f
CwCODE3 CODE3 VSS 5f
CwCODEB3 CODEB3 VSS 5f
CwCODE4 CODE4 VSS 5f
CwCODEB4 CODEB4 VSS 5f
CwCODE5 CODE5 VSS 5f
CwCODEB5 CODEB5 VSS 5f
CwPD PD VSS 3f
CwPDB PDB VSS 3f
CwPOWERDOWN POWERDOWN VSS 10f ; line to the bias block
CwPOWERUP POWERUP VSS 10f ; line to the bias block and the buffer

.ends pudrix_pins
