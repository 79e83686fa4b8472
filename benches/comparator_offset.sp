Pudrix comparator, preamplifier offset referred to its input, plates at VCM
.include ../circuits/pudrix_comparator.spice
.options num_threads=1

XCOMPARATOR CMP CMN 0 VDD 0 VDD DECISION FLAG VCM BIAS2 VDD 0 pudrix_comparator

* the bias lines as pudrix_bias gives them at tt
VDD VDD 0 {vdd}
VCM VCM 0 {vdd-0.915}
IBIAS2 VDD BIAS2 100u
XMBIAS2 BIAS2 BIAS2 SBIAS2 0 sg13_hv_nmos w=32u l=2u ng=4 as=7.68p ad=7.68p ps=33.92u pd=33.92u
XRBIAS2 SBIAS2 0 0 rppd w=2u l=14u

.param difference=0
ECMP CMP VCM DIFFERENCE 0 0.5
ECMN CMN VCM DIFFERENCE 0 -0.5
VDIFFERENCE DIFFERENCE 0 {difference}

* The latch is held in reset, so only the preamplifier is measured. Its output over the gain
* gives the input-referred offset.
.control
op
let rest = v(xcomparator.outp)-v(xcomparator.outn)
set rest = $&rest
alterparam difference = 1m
reset
op
let gain = (v(xcomparator.outp)-v(xcomparator.outn)-$rest)/1m
let offset = -1000*$rest/gain
echo preamplifier_gain = $&gain
echo offset_mv = $&offset
.endc
.end
