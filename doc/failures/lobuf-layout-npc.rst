LO buffer layout broke licon.15 at the injector's gate contact
==============================================================

The kit's KLayout deck ``sky130A.lydrc``, run with its front-end rules switched on, reported one
licon.15 fault in the drawn LO buffer: npc enclosed the poly contact of the start-up injector's
gate, at (26.605, 5.005), by 0.03 um, under the 0.1 um of the rule. The sign-off DRC passed that
layout.

Cause: ``start_up`` in ``layout/lobuf.py`` ended the npc over its gate bars 0.3 um short of the
centre of the injector's drain strip. With the injector's gate length of 0.5 um, that edge falls
inside the 0.1 um band round the gate contact. The sign-off DRC cannot see it: ``sky130A_mr.drc``
checks npc round poly contacts only inside areaid:core (licon.6), and the kit's Magic rules read
GDS with ``ignore NPC``.

Fix: the npc now ends 0.185 um past the centre of the injector's gate, 0.1 um past its contact.
``layout/licon15.py`` checks licon.15 in the five drawn blocks in ``make test``, and
``tests/test_licon15.py`` plants the old npc (``tests/faults/lobuf_npc_short.patch``) and expects
the check to fail at that place.
