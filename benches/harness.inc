* device under test and its IF load: 1 kohm differential with 2 pF on each output
.include cells/petfold.spice
xdut vdd 0 rfp rfn lop lon ifp ifn en pd petfold
rload ifp ifn 1k
cloadp ifp 0 2p
cloadn ifn 0 2p

* static pins through 1 kohm
ren envolt en 1k
rpd pdvolt pd 1k
