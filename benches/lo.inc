* lo source: 2.5 GHz from two 50 ohm halves, 300 mV peak each for 600 mVp differential at the
* pins. loamp=0 holds both pins at dc through the same resistors. loamp sets the open-circuit
* level, so a larger rlo leaves less at the pins once the buffer's input loads them.

.param flo=2.5e9
.param vlo={0.3*loamp}
.param rlo=50

vlop lemfp 0 dc 0 sin(0 {vlo} {flo})
vlon lemfn 0 dc 0 sin(0 {-vlo} {flo})
rlp lemfp lop {rlo}
rln lemfn lon {rlo}
