* The logic held in reset by RSTN low, as in the trim mode, where its outputs are constant: the
* preset on, the window and strobe off, the selector on the pins' code and LOCK low. Benches that
* need an operating point use this in its place, because the co-simulated logic voids the whole
* IP's operating point.
.subckt pudrix_tune CLK RSTN AUTO PDL TRIML0 TRIML1 TRIML2 VDDLOWL DECISIONL FLAGL LOSTL
+ CODEL0 CODEL1 CODEL2 CODEL3 CODEL4 CODEL5 PRESETL WINDOWPL WINDOWNL STROBEL SWAPL LEVELL SELECTL LOCK VDDD VSS
VCODE0 CODEL0 VSS 0
VCODE1 CODEL1 VSS 0
VCODE2 CODEL2 VSS 0
VCODE3 CODEL3 VSS 0
VCODE4 CODEL4 VSS 0
VCODE5 CODEL5 VSS 0
VPRESET PRESETL VSS {vddd}
VWINDOWP WINDOWPL VSS 0
VWINDOWN WINDOWNL VSS 0
VSTROBE STROBEL VSS 0
VSWAP SWAPL VSS 0
VLEVEL LEVELL VSS 0
VSELECT SELECTL VSS 0
VLOCK LOCK VSS 0
.ends pudrix_tune
