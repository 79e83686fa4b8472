Pudrix common-mode loop of the drawn transconductor, the third node's two cells broken together, both ranges, codes 0 and 7

* Every cell that a bench of the drawn configuration simulates must have its layout, and only
* pudrix_gm is drawn, so the node's capacitors and the bias lines are built here from kit devices
* and ideal references.

.param range=0 code=0

* A 1 Tohm shunt on every node keeps the operating point at -40 C from a singular matrix in an
* npn's inner base, after which gmin and source stepping fail.
.options rshunt=1e12

* the third node as the filter has it, its input cell fed from the common mode
XG23 VCM VCM V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 V3N V3P V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm

* node 3 of pudrix_caps, bank b behind its series switch pair, plate ties and walks, every gate on RANGEON
.param c3a=1.044p c3b=1.451p
.param side3a={1e-6*(sqrt(0.0256+6e15*c3a)-0.16)/3}
.param side3b={1e-6*(sqrt(0.0256+6e15*c3b)-0.16)/3}
.param width3={2*2.35e7*c3b}
.param plate3={7.1e-18*(side3b*1e6+1.2)**2+110e-18*(side3b*1e6+1.2)}
XC3AP V3P 0 cap_cmim w={side3a} l={side3a}
XC3AN V3N 0 cap_cmim w={side3a} l={side3a}
XC3BP V3P PLATE3P cap_cmim w={side3b} l={side3b}
XC3BN V3N PLATE3N cap_cmim w={side3b} l={side3b}
XS3P PLATE3P RANGEON MIDDLE3P 0 sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3P MIDDLE3P RANGEON 0 0 sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XS3N PLATE3N RANGEON MIDDLE3N 0 sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XT3N MIDDLE3N RANGEON 0 0 sg13_hv_nmos w={width3} l=0.65u ng=8 as={0.24e-6*width3} ad={0.24e-6*width3} ps={width3+3.84e-6} pd={width3+3.84e-6}
XTIE3P PLATE3P RANGEON V3P VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK3P PLATE3P RANGEON WALK3P 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK3P WALK3P BIAS2 0 0 sg13_hv_nmos w=0.6u l=4u ng=1 as=0.144p ad=0.144p ps=1.08u pd=1.08u
XTIE3N PLATE3N RANGEON V3N VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XWALK3N PLATE3N RANGEON WALK3N 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.12p ad=0.12p ps=0.98u pd=0.98u
XSINK3N WALK3N BIAS2 0 0 sg13_hv_nmos w=0.6u l=4u ng=1 as=0.144p ad=0.144p ps=1.08u pd=1.08u
CwV3P V3P 0 5f
CwV3N V3N 0 5f
CwPLATE3P PLATE3P 0 {plate3}
CwPLATE3N PLATE3N 0 {plate3}
CwWALK3P WALK3P 0 1f
CwWALK3N WALK3N 0 1f

* bias lines
* Each sink gate is a diode-connected sink unit at the current that pudrix_bias gives it at tt
* (four trim-string currents for BIAS1, within 7 % at the other corners). The rails sit at its
* drops below VDD, which are ratios of VREF and move by less than 3 mV over the corners.
.param ie1unit={code==0 ? 118u : 87.2u}
IBIAS1 VDD BIAS1 {ie1unit}
XMBIAS1 BIAS1 BIAS1 SBIAS1 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRBIAS1 SBIAS1 0 0 rppd w=2u l=14u
IBIAS2 VDD BIAS2 100u
XMBIAS2 BIAS2 BIAS2 SBIAS2 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRBIAS2 SBIAS2 0 0 rppd w=2u l=14u
VVD VDD VD 0.452
VVB VDD VB 0.670
VVCM VDD VCM 0.915

LBREAKP V3P S3P 1G
LBREAKN V3N S3N 1G
CBREAKP TEST S3P 1
CBREAKN TEST S3N 1
VTEST TEST 0 dc 0 ac 1

VDD VDD 0 {vdd}
VRANGEON RANGEON 0 {vdd*range}

* the post reads the four sweeps in this order
.control
set appendwrite
foreach code 0 7
  foreach range 0 1
    alterparam code = $code
    alterparam range = $range
    reset
    ac dec 20 1k 2G
    wrdata cell_cmloop.txt v(v3p)+v(v3n)
  end
end
.endc
.end
