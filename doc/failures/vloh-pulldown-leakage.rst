VLOH pull-down drew the pass device's leakage
=============================================

With a pull-down on VLOH in standby and power-down, the LO buffer drew 17.8 uA at ff_hot with PD
high, above the 10 uA budget of the whole chip.

Cause: the off pass device leaks from VDD, and the pull-down gave that leakage a path to VSS.

Fix: VLOH is left to float toward VDD when the buffer is off. The pass gate is pulled to VDD, and
LOGP and LOGN are pulled to VSS.
