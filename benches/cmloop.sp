Pudrix common-mode loop gain, both cells of a node broken together, both ranges, codes 0 and 7
.include harness.spice

* the filter from its blocks, each node's sense inputs on a loop break
XGIN INP INN V1P V1N S1P S1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG21 V2N V2P V1P V1N S1P S1N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG12 V1P V1N V2P V2N S2P S2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG32 V3N V3P V2P V2N S2P S2N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XG23 V2P V2N V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XGT3 V3N V3P V3P V3N S3P S3N VD VB VCM BIAS1 BIAS2 VDD 0 pudrix_gm
XCAPS V1P V1N V2P V2N V3P V3N RANGEON SWITCHON BIAS2 VDD 0 pudrix_caps
XBUFFER V3P V3N OUTP OUTN BIAS2 VDD 0 pudrix_buffer
XBIAS VREF IREF TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XPINS RANGE TRIM0 TRIM1 TRIM2 RANGEON SWITCHON TRIMQ0 TRIMQ1 TRIMQ2 TRIMB0 TRIMB1 TRIMB2 BIAS2 VDD 0 pudrix_pins

.param node=1 range=0 code=0
LBREAK1P V1P S1P 1G
LBREAK1N V1N S1N 1G
CBREAK1P TEST1 S1P 1
CBREAK1N TEST1 S1N 1
VTEST1 TEST1 0 dc 0 ac {node==1}
LBREAK2P V2P S2P 1G
LBREAK2N V2N S2N 1G
CBREAK2P TEST2 S2P 1
CBREAK2N TEST2 S2N 1
VTEST2 TEST2 0 dc 0 ac {node==2}
LBREAK3P V3P S3P 1G
LBREAK3N V3N S3N 1G
CBREAK3P TEST3 S3P 1
CBREAK3N TEST3 S3N 1
VTEST3 TEST3 0 dc 0 ac {node==3}

VDD VDD 0 {vdd}
VRANGE RANGEDRIVE 0 {vdd*range}
VTRIM0 TRIMDRIVE0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 TRIMDRIVE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 TRIMDRIVE2 0 {vdd*floor(code/4)}
VSP SP CM 0
VSN SN CM 0

* the post reads the twelve sweeps in this order
.control
set appendwrite
foreach code 0 7
  foreach range 0 1
    foreach node 1 2 3
      alterparam code = $code
      alterparam range = $range
      alterparam node = $node
      reset
      ac dec 20 1k 2G
      wrdata cmloop.txt v(v1p)+v(v1n) v(v2p)+v(v2n) v(v3p)+v(v3n)
    end
  end
end
.endc
.end
