Pudrix master switches, on-resistance of each size at the common mode with its gate on VSS
.options num_threads=1

* Each switch carries 10 uA from a source held 0.915 V below VDD, where VCM sits, so its
* drain falls by the on-resistance times 10 uA.
VDD VDD 0 {vdd}
VCM VCM 0 {vdd-0.915}
XSMALL VCM 0 SMALL VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.48u pd=4.48u
ISMALL SMALL 0 10u
XPRESET VCM 0 PRESET VDD sg13_hv_pmos w=80u l=0.45u ng=8 as=19.2p ad=19.2p ps=83.84u pd=83.84u
IPRESET PRESET 0 10u

.control
op
let small = (v(vcm)-v(small))/10u
let preset = (v(vcm)-v(preset))/10u
echo ron_small_ohm = $&small
echo ron_preset_ohm = $&preset
.endc
.end
