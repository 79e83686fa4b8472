.subckt pudrix_caps V1P V1N V2P V2N V3P V3N RANGEON VSS

* capacitance per side, from python3 -m pudrix.capacitors
* Each bank a brings its node to the ladder's value at 306 uS, less the 0.4 pF or so that the
* cells, the off bank and the wiring add, and scaled by the whole filter's measured cutoff. Bank b
* is scaled the same way in the 10 MHz range, which takes in the switch zero at 1.8 GHz.
.param c1a=6.604p c1b=7.173p
.param c2a=3.658p c2b=4.132p
.param c3a=1.026p c3b=1.451p

* square side of one cap_cmim at 1.5 fF/um2 and 40 aF/um
.param side1a={1e-6*(sqrt(0.0256+6e15*c1a/5)-0.16)/3}
.param side1b={1e-6*(sqrt(0.0256+6e15*c1b/5)-0.16)/3}
.param side2a={1e-6*(sqrt(0.0256+6e15*c2a/3)-0.16)/3}
.param side2b={1e-6*(sqrt(0.0256+6e15*c2b/3)-0.16)/3}
.param side3a={1e-6*(sqrt(0.0256+6e15*c3a)-0.16)/3}
.param side3b={1e-6*(sqrt(0.0256+6e15*c3b)-0.16)/3}

* switch width in proportion to its bank
.param width_per_cap=2.203e7 ; zero at 1.1 GHz at ss, 125 C and 3.0 V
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
XS1P PLATE1P RANGEON VSS VSS sg13_hv_nmos w={width1} l=0.65u ng=16 as={0.24e-6*width1} ad={0.24e-6*width1} ps={width1+7.68e-6} pd={width1+7.68e-6} ; l at the best on to off ratio, fingers at the kit's 10 um
XS1N PLATE1N RANGEON VSS VSS sg13_hv_nmos w={width1} l=0.65u ng=16 as={0.24e-6*width1} ad={0.24e-6*width1} ps={width1+7.68e-6} pd={width1+7.68e-6}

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
XS2P PLATE2P RANGEON VSS VSS sg13_hv_nmos w={width2} l=0.65u ng=10 as={0.24e-6*width2} ad={0.24e-6*width2} ps={width2+4.8e-6} pd={width2+4.8e-6}
XS2N PLATE2N RANGEON VSS VSS sg13_hv_nmos w={width2} l=0.65u ng=10 as={0.24e-6*width2} ad={0.24e-6*width2} ps={width2+4.8e-6} pd={width2+4.8e-6}

* node 3 bank a
XC3AP V3P VSS cap_cmim w={side3a} l={side3a}
XC3AN V3N VSS cap_cmim w={side3a} l={side3a}

* node 3 bank b
XC3BP V3P PLATE3P cap_cmim w={side3b} l={side3b}
XC3BN V3N PLATE3N cap_cmim w={side3b} l={side3b}

* The node 3 switch is a series pair at twice the width, which halves its off
* conductance for the same on-resistance.
XS3P PLATE3P RANGEON MIDDLE3P VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3P MIDDLE3P RANGEON VSS VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XS3N PLATE3N RANGEON MIDDLE3N VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3N MIDDLE3N RANGEON VSS VSS sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}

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
CwRANGEON RANGEON VSS 20f ; gate line along six switches

.ends pudrix_caps
