.subckt pudrix_caps V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD VSS

* capacitance per side, from python3 -m pudrix.capacitors on the drawn cell's extraction
* Each bank a brings its node to the ladder's value at 306 uS, less the 0.4 pF or so that the
* cells, the off bank with its tie and walk, and the wiring add, and scaled by the whole filter's
* measured cutoff. Bank b is scaled the same way in the 10 MHz range, which takes in the switch
* zero at 1.9 GHz.
.param c1a=6.760p c1b=7.181p
.param c2a=3.740p c2b=4.138p
.param c3a=1.044p c3b=1.451p

* square side of one cap_cmim at 1.5 fF/um2 and 40 aF/um
.param side1a={1e-6*(sqrt(0.0256+6e15*c1a/5)-0.16)/3}
.param side1b={1e-6*(sqrt(0.0256+6e15*c1b/5)-0.16)/3}
.param side2a={1e-6*(sqrt(0.0256+6e15*c2a/3)-0.16)/3}
.param side2b={1e-6*(sqrt(0.0256+6e15*c2b/3)-0.16)/3}
.param side3a={1e-6*(sqrt(0.0256+6e15*c3a)-0.16)/3}
.param side3b={1e-6*(sqrt(0.0256+6e15*c3b)-0.16)/3}

* switch width in proportion to its bank
.param width_per_cap=2.35e7 ; zero at 1.05 GHz at ss, 125 C and 3.0 V with wcs MIM
.param width1={width_per_cap*c1b}
.param width2={width_per_cap*c2b}
.param width3={2*width_per_cap*c3b}

* metal5 bottom plate to substrate
.param plate1={5*(7.1e-18*(side1b*1e6+1.2)**2+110e-18*(side1b*1e6+1.2))}
.param plate2={3*(7.1e-18*(side2b*1e6+1.2)**2+110e-18*(side2b*1e6+1.2))}
.param plate3={7.1e-18*(side3b*1e6+1.2)**2+110e-18*(side3b*1e6+1.2)}

* node 1 bank a
XC1AP1 V1P VSS cap_cmim w={side1a} l={side1a} ; five squares near 1.4 pF like the other nodes
XC1AP2 V1P VSS cap_cmim w={side1a} l={side1a}
XC1AP3 V1P VSS cap_cmim w={side1a} l={side1a}
XC1AP4 V1P VSS cap_cmim w={side1a} l={side1a}
XC1AP5 V1P VSS cap_cmim w={side1a} l={side1a}
XC1AN1 V1N VSS cap_cmim w={side1a} l={side1a}
XC1AN2 V1N VSS cap_cmim w={side1a} l={side1a}
XC1AN3 V1N VSS cap_cmim w={side1a} l={side1a}
XC1AN4 V1N VSS cap_cmim w={side1a} l={side1a}
XC1AN5 V1N VSS cap_cmim w={side1a} l={side1a}

* node 1 bank b
XC1BP1 V1P PLATE1P cap_cmim w={side1b} l={side1b}
XC1BP2 V1P PLATE1P cap_cmim w={side1b} l={side1b}
XC1BP3 V1P PLATE1P cap_cmim w={side1b} l={side1b}
XC1BP4 V1P PLATE1P cap_cmim w={side1b} l={side1b}
XC1BP5 V1P PLATE1P cap_cmim w={side1b} l={side1b}
XC1BN1 V1N PLATE1N cap_cmim w={side1b} l={side1b}
XC1BN2 V1N PLATE1N cap_cmim w={side1b} l={side1b}
XC1BN3 V1N PLATE1N cap_cmim w={side1b} l={side1b}
XC1BN4 V1N PLATE1N cap_cmim w={side1b} l={side1b}
XC1BN5 V1N PLATE1N cap_cmim w={side1b} l={side1b}
XS1P PLATE1P SWITCHON VSS VSS sg13_hv_nmos w={width1} l=0.65u ng=18 as={0.24e-6*width1} ad={0.24e-6*width1} ps={width1+8.64e-6} pd={width1+8.64e-6} ; l at the best on to off ratio, fingers at the kit's 10 um
XS1N PLATE1N SWITCHON VSS VSS sg13_hv_nmos w={width1} l=0.65u ng=18 as={0.24e-6*width1} ad={0.24e-6*width1} ps={width1+8.64e-6} pd={width1+8.64e-6}

* node 1 plate ties and walk
* An off bottom plate is tied to its own node, so the bank carries no signal charge at any
* frequency. When RANGE rises the walk takes the plate to VSS on a BIAS2 current in about 2 us,
* and only then does pudrix_pins close the switch, so the node's charge moves slowly.
XTIE1P PLATE1P RANGEON V1P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; least area, 60000 times the off switch at ff and 125 C
XWALK1P PLATE1P RANGEON WALK1P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; least area, under 10 kohm on
XSINK1P WALK1P BIAS2 VSS VSS sg13_hv_nmos w=2.2u l=4u ng=1 as=0.528p ad=0.528p ps=2.68u pd=2.68u ; 10 uA at 4.5 uA/um, walks 7.3 pF down in 1.8 us
XTIE1N PLATE1N RANGEON V1N VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK1N PLATE1N RANGEON WALK1N VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK1N WALK1N BIAS2 VSS VSS sg13_hv_nmos w=2.2u l=4u ng=1 as=0.528p ad=0.528p ps=2.68u pd=2.68u

* node 2 bank a
XC2AP1 V2P VSS cap_cmim w={side2a} l={side2a}
XC2AP2 V2P VSS cap_cmim w={side2a} l={side2a}
XC2AP3 V2P VSS cap_cmim w={side2a} l={side2a}
XC2AN1 V2N VSS cap_cmim w={side2a} l={side2a}
XC2AN2 V2N VSS cap_cmim w={side2a} l={side2a}
XC2AN3 V2N VSS cap_cmim w={side2a} l={side2a}

* node 2 bank b
XC2BP1 V2P PLATE2P cap_cmim w={side2b} l={side2b}
XC2BP2 V2P PLATE2P cap_cmim w={side2b} l={side2b}
XC2BP3 V2P PLATE2P cap_cmim w={side2b} l={side2b}
XC2BN1 V2N PLATE2N cap_cmim w={side2b} l={side2b}
XC2BN2 V2N PLATE2N cap_cmim w={side2b} l={side2b}
XC2BN3 V2N PLATE2N cap_cmim w={side2b} l={side2b}
XS2P PLATE2P SWITCHON VSS VSS sg13_hv_nmos w={width2} l=0.65u ng=10 as={0.24e-6*width2} ad={0.24e-6*width2} ps={width2+4.8e-6} pd={width2+4.8e-6}
XS2N PLATE2N SWITCHON VSS VSS sg13_hv_nmos w={width2} l=0.65u ng=10 as={0.24e-6*width2} ad={0.24e-6*width2} ps={width2+4.8e-6} pd={width2+4.8e-6}

* node 2 plate ties and walk
XTIE2P PLATE2P RANGEON V2P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK2P PLATE2P RANGEON WALK2P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK2P WALK2P BIAS2 VSS VSS sg13_hv_nmos w=1.4u l=4u ng=1 as=0.336p ad=0.336p ps=1.88u pd=1.88u ; faster than node 1, which sets the delay
XTIE2N PLATE2N RANGEON V2N VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK2N PLATE2N RANGEON WALK2N VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK2N WALK2N BIAS2 VSS VSS sg13_hv_nmos w=1.4u l=4u ng=1 as=0.336p ad=0.336p ps=1.88u pd=1.88u

* node 3 bank a
XC3AP V3P VSS cap_cmim w={side3a} l={side3a}
XC3AN V3N VSS cap_cmim w={side3a} l={side3a}

* node 3 bank b
XC3BP V3P PLATE3P cap_cmim w={side3b} l={side3b}
XC3BN V3N PLATE3N cap_cmim w={side3b} l={side3b}

* The node 3 switch is a series pair at twice the width, which halves its off
* conductance for the same on-resistance.
XS3P PLATE3P SWITCHON MIDDLE3P VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3P MIDDLE3P SWITCHON VSS VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XS3N PLATE3N SWITCHON MIDDLE3N VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3N MIDDLE3N SWITCHON VSS VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}

* node 3 plate ties and walk
XTIE3P PLATE3P RANGEON V3P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK3P PLATE3P RANGEON WALK3P VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK3P WALK3P BIAS2 VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u ; least width
XTIE3N PLATE3N RANGEON V3N VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK3N PLATE3N RANGEON WALK3N VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK3N WALK3N BIAS2 VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u

* wire loads
CwV1P V1P VSS 5f
CwV1N V1N VSS 5f
CwV2P V2P VSS 5f
CwV2N V2N VSS 5f
CwV3P V3P VSS 5f
CwV3N V3N VSS 5f
CwPLATE1P PLATE1P VSS {plate1}
CwPLATE1N PLATE1N VSS {plate1}
CwPLATE2P PLATE2P VSS {plate2}
CwPLATE2N PLATE2N VSS {plate2}
CwPLATE3P PLATE3P VSS {plate3}
CwPLATE3N PLATE3N VSS {plate3}
CwWALK1P WALK1P VSS 1f
CwWALK1N WALK1N VSS 1f
CwWALK2P WALK2P VSS 1f
CwWALK2N WALK2N VSS 1f
CwWALK3P WALK3P VSS 1f
CwWALK3N WALK3N VSS 1f
CwRANGEON RANGEON VSS 20f ; gate line along the ties and walks
CwSWITCHON SWITCHON VSS 20f ; gate line along six switches

.ends pudrix_caps
