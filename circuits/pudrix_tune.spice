.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model pudrix_tune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pudrix_tune.vvp"]

* One threshold for both levels, because a bridge with in_low below in_high passes an unknown
* state at every edge, which Verilog counts as a second rising edge.
.model pudrix_tune_input adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model pudrix_tune_output dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)

.subckt pudrix_tune CLK RSTN AUTO PDL TRIML0 TRIML1 TRIML2 VDDLOWL DECISIONL FLAGL LOSTL
+ CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL LOCK VDDD VSS

* logic
AIN [CLK RSTN AUTO PDL TRIML2 TRIML1 TRIML0 VDDLOWL DECISIONL FLAGL LOSTL]
+ [dclk drstn dauto dpd dtrim2 dtrim1 dtrim0 dvddlow ddecision dflag dlost] pudrix_tune_input
ALOGIC [dclk drstn dauto dpd dtrim2 dtrim1 dtrim0 dvddlow ddecision dflag dlost]
+ [dlock dselect dlevel dswap dstrobe dwindown dwindowp dpreset dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] pudrix_tune_logic
AOUT [dlock dselect dlevel dswap dstrobe dwindown dwindowp dpreset dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [lock select level swap strobe windown windowp preset code5 code4 code3 code2 code1 code0] pudrix_tune_output

* output buffers at VDDD
* Every phase leaves through the same cell, so the shifters see equal edges.
XBLOCK LOCK lock VDDD VSS sg13g2_buf_2
XBSELECT SELECTL select VDDD VSS sg13g2_buf_2
XBLEVEL LEVELL level VDDD VSS sg13g2_buf_2
XBSWAP SWAPL swap VDDD VSS sg13g2_buf_2
XBSTROBE STROBEL strobe VDDD VSS sg13g2_buf_2
XBWINDOWN WINDOWNL windown VDDD VSS sg13g2_buf_2
XBWINDOWP WINDOWPL windowp VDDD VSS sg13g2_buf_2
XBPRESET PRESETL preset VDDD VSS sg13g2_buf_2
XBCODE5 CODEL5 code5 VDDD VSS sg13g2_buf_2
XBCODE4 CODEL4 code4 VDDD VSS sg13g2_buf_2
XBCODE3 CODEL3 code3 VDDD VSS sg13g2_buf_2
XBCODE2 CODEL2 code2 VDDD VSS sg13g2_buf_2
XBCODE1 CODEL1 code1 VDDD VSS sg13g2_buf_2
XBCODE0 CODEL0 code0 VDDD VSS sg13g2_buf_2

.ends pudrix_tune
