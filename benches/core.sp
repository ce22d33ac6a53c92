* petfold_core on its own: dc level and capacitance of both switch-source nodes, one switch of each side on
.param vemf=0
.include benches/match.inc

xdut vdd 0 rfp rfn vbn vbp logp logn outp outn v1p v1n petfold_core
vdd vdd 0 {vdd}

* bias at the generators' typical outputs (startup bench, tt, 27 C, 1.5 V); vbp keeps its
* source-gate voltage as the supply moves, as the generator does
vbn vbnsource 0 0.786
rbn vbnsource vbn 1k
vbp vbpsource 0 {vdd-0.841}
rbp vbpsource vbp 1k

* gate lines held at the two levels of the running lo at tt, vlodc (0.971 v) plus and minus the
* gate amplitude (0.282 v) from the op bench, so that M5 and M8 are on and M6 and M7 are off
vlogp logpsource 0 1.253
rlogp logpsource logp 1k
vlogn lognsource 0 0.689
rlogn lognsource logn 1k

* current probes for the driving-point capacitance of each switch-source node at the lo frequency
iprobep 0 v1p dc 0 ac 1
iproben 0 v1n dc 0 ac 0

.control
set num_threads=1
save v(v1p) v(v1n)
op
let v1p = v(v1p)
let v1n = v(v1n)
echo "v1_v = $&v1p"
echo "v1_v = $&v1n"

* the rf halves carry ac 1 for the other benches; silence them here
alter @vrfp[acmag]=0
alter @vrfn[acmag]=0
ac lin 1 2.5e9 2.5e9
let cv1p = 1e15*imag(1/v(v1p))/(2*pi*2.5e9)
echo "cv1_ff = $&cv1p"
alter @iprobep[acmag]=0
alter @iproben[acmag]=1
ac lin 1 2.5e9 2.5e9
let cv1n = 1e15*imag(1/v(v1n))/(2*pi*2.5e9)
echo "cv1_ff = $&cv1n"
.endc
.end
