Pudrix master transconductor and comparator, two decision slots at 20 MHz for each code
.include ../circuits/pudrix_master.spice
.include ../circuits/pudrix_comparator.spice

.options num_threads=1

XBIAS VREF IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 POWERDOWN POWERUP
+ VD VB VCM BIAS1 BIAS2 RAILGATE RAILGATE IE1GATE IE1GATE VDD 0 pudrix_bias
XMASTER CMP CMN PRESET PRESETB WINDOWP WINDOWPB WINDOWN WINDOWNB LEVEL LEVELB VD VB VCM BIAS1 BIAS2 VDDMASTER 0 pudrix_master
XCOMPARATOR CMP CMN SWAP SWAPB STROBE STROBEB DECISION FLAG VCM BIAS2 VDDCOMPARATOR 0 pudrix_comparator

* supplies, one a block for its current
VDD VDD 0 {vdd}
VDDMASTER VDDMASTER 0 {vdd}
VDDCOMPARATOR VDDCOMPARATOR 0 {vdd}
VVREF VREF 0 1.2
IIREF 0 IREF 50u
VPOWERDOWN POWERDOWN 0 0
VPOWERUP POWERUP 0 {vdd}

* the filter's wire load on VCM
CWVCM VCM 0 60f

* code
.param code=36
VCODE0 CODE0 0 {vdd*(code-2*floor(code/2))}
VCODE1 CODE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VCODE2 CODE2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VCODE3 CODE3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VCODE4 CODE4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VCODE5 CODE5 0 {vdd*floor(code/32)}
ECODEB0 CODEB0 0 VDD CODE0 1
ECODEB1 CODEB1 0 VDD CODE1 1
ECODEB2 CODEB2 0 VDD CODE2 1
ECODEB3 CODEB3 0 VDD CODE3 1
ECODEB4 CODEB4 0 VDD CODE4 1
ECODEB5 CODEB5 0 VDD CODE5 1

* phases
* One slot is 400 ns: preset in periods 1 and 2, window_p in 3, window_n in 4, strobe in 6.
* Every edge takes 0.5 ns and ends on its period boundary. The first slot has the upper preset
* and the straight comparator, the second the lower preset and the swapped one, so their mean is
* the mid preset's.
VPRESET PRESET 0 pwl(0 {vdd} 99.5n {vdd} 100n 0 399.5n 0 400n {vdd}) r=0
VWINDOWP WINDOWP 0 pwl(0 0 99.5n 0 100n {vdd} 149.5n {vdd} 150n 0 400n 0) r=0
VWINDOWN WINDOWN 0 pwl(0 0 149.5n 0 150n {vdd} 199.5n {vdd} 200n 0 400n 0) r=0
VSTROBE STROBE 0 pwl(0 0 249.5n 0 250n {vdd} 299.5n {vdd} 300n 0 400n 0) r=0
VLEVEL LEVEL 0 pwl(0 {vdd} 399.5n {vdd} 400n 0 800n 0)
VSWAP SWAP 0 pwl(0 0 399.5n 0 400n {vdd} 800n {vdd})
EPRESETB PRESETB 0 VDD PRESET 1
EWINDOWPB WINDOWPB 0 VDD WINDOWP 1
EWINDOWNB WINDOWNB 0 VDD WINDOWN 1
ESTROBEB STROBEB 0 VDD STROBE 1
ELEVELB LEVELB 0 VDD LEVEL 1
ESWAPB SWAPB 0 VDD SWAP 1

* codes
* A bisection over the DAC's range finds the two codes around the crossing from the mean plate
* voltage at the two strobes, and then every code within five of them is run as well, so the
* crossing is found at any corner. Each code writes its own record for the post.
.control
save v(cmp) v(cmn) v(decision) v(flag) v(level) v(swap) i(vddmaster) i(vddcomparator)
+ v(xmaster.highp) v(xmaster.lowp) v(xmaster.highn) v(xmaster.lown) v(vcm) v(xmaster.outp) v(xmaster.outn)
set low = 0
set high = 63
set visited = ( )
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set code = "$&middle"
  alterparam code = $code
  reset
  tran 0.2n 0.8u 0 0.5n
  let master_current = -i(vddmaster)
  let comparator_current = -i(vddcomparator)
  wrdata master_{$code}.txt v(cmp) v(cmn) v(decision) v(flag) v(level) v(swap) master_current comparator_current
  + v(xmaster.highp) v(xmaster.lowp) v(xmaster.highn) v(xmaster.lown) v(vcm) v(xmaster.outp) v(xmaster.outn)
  set visited = ( $visited $code )

  * the mean of the plate voltages 1 ns before each strobe, on the 0.2 ns grid
  linearize v(cmp) v(cmn)
  let plate = (v(cmp)[1245] - v(cmn)[1245] + v(cmp)[3245] - v(cmn)[3245]) / 2
  if plate > 0
    set high = $code
  else
    set low = $code
  end
end

let first = max(0, $low - 5)
let last = min(63, $high + 5)
set last = "$&last"
set code = "$&first"
while $code <= $last
  set run = 1
  foreach done $visited
    if $done = $code
      set run = 0
    end
  end
  if $run = 1
    alterparam code = $code
    reset
    tran 0.2n 0.8u 0 0.5n
    let master_current = -i(vddmaster)
    let comparator_current = -i(vddcomparator)
    wrdata master_{$code}.txt v(cmp) v(cmn) v(decision) v(flag) v(level) v(swap) master_current comparator_current
    + v(xmaster.highp) v(xmaster.lowp) v(xmaster.highn) v(xmaster.lown) v(vcm) v(xmaster.outp) v(xmaster.outn)
  end
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
