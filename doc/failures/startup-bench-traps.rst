Start-up bench voided by its own measures
=========================================

The first start-up bench used ``when ... cross=last`` to find the last instant outside the 2% band,
and a ``>`` comparison inside ``let``.

Cause: in ngspice ``>`` in a control line is an output redirect, a measure that finds no crossing
voids the run under sign-off, and a ``.param`` cannot be read inside ``.control``.

Fix: the comparison is written ``gt``, the last instant outside the band is taken as the maximum of
time times the out-of-band flag (a measure that cannot fail), and the typical sense voltages reach
the control block through ``.csparam``.
