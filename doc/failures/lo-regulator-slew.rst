VLOH regulator too slow with Miller compensation
================================================

A five-transistor error amplifier with Miller compensation on the pass gate had not settled VLOH
20 ns after the transient started, because the operating point has no LO load and the running
buffer draws about 0.9 mA from VLOH.

Cause: about 40 uA of tail current into 1 pF slews the pass gate at only 40 mV/ns.

Fix: the amplifier has diode loads with a cross-coupled pair, which keeps the pass gate fast and
leaves the decoupling MIM as the dominant pole. In a study of the first buffer VLOH settled within
2 mV after 8 to 9 ns. With the current-mode buffer it reads 1.172 V at 9 to 10 ns against 1.182 V
at 19 to 20 ns in a study of the buffer alone, so the offset and op benches measure from 20 ns on.
