* petfold_ifbuf on its own: gain from the core outputs to the IF outputs, and the follower bias
.include cells/petfold_biasn.spice

xdut vddif 0 outp outn ifp ifn vbn en pd petfold_ifbuf
xbiasn vddgen 0 en pd vbn petfold_biasn
vif vddif 0 {vdd}
vgen vddgen 0 {vdd}

* static pins through 1 kohm, normal operation
ren envolt en 1k
rpd pdvolt pd 1k
ven envolt 0 {vdd}
vpd pdvolt 0 0

* core outputs: the loads' 299 ohm a side from a common mode 0.37 V below the supply (the drop at
* tt), with a 10 MHz tone of 50 mV peak differential that starts at 100 ns
vcm cm 0 {vdd-0.37}
vtonep emfp cm dc 0 sin(0 25m 10meg 100n)
vtonen emfn cm dc 0 sin(0 -25m 10meg 100n)
routp emfp outp 299
routn emfn outn 299

* IF load
rload ifp ifn 1k
cloadp ifp 0 2p
cloadn ifn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(ifp) v(ifn) i(vif)
tran 0.2n 250n 50n 0.2n

* idle current before the tone
meas tran idle avg i(vif) from=50n to=100n

* fundamental at each side of the buffer over the last period
let input = v(outp) - v(outn)
let output = v(ifp) - v(ifn)
let phase = 2*pi*10e6*time
let input_sin = input*sin(phase)
let input_cos = input*cos(phase)
let output_sin = output*sin(phase)
let output_cos = output*cos(phase)
meas tran in_s integ input_sin from=150n to=250n
meas tran in_c integ input_cos from=150n to=250n
meas tran out_s integ output_sin from=150n to=250n
meas tran out_c integ output_cos from=150n to=250n
let gain = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
echo "gain_db = $&gain"

* both followers draw from the one supply pin, and the enable gates only leak, so without
* mismatch each follower carries half
let idd = -idle*1000
let follower = idd/2
echo "idd_ma = $&idd"
echo "follower_ma = $&follower"
.endc
.end
