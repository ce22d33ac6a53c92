IM3 made in the IF followers
============================

The first cut's transistor IIP3 was -8.9 dBm at tt and -9.8 dBm at ss_cold from two tones of
-25 dBm, about 4 dB below what its one-tone 1 dB point of -14 dBm would give for a memoryless cubic.

Cause: most of the IM3 was made after the quad, in the IF source followers, by two effects. The
quad outputs carry tens of millivolts of LO ripple and of the sum products near 5 GHz, and the
followers detected the envelope of that ripple into the IF band. Study runs of the core and IF
buffer at tt, with the gate lines driven from ideal sources at 1.0 V plus and minus 0.28 V and the
tones at -25 dBm each, read the IM3 at -40.9 dBc on the differential quad output and -30.8 dBc at
IFP - IFN. The IF buffer alone, driven at its inputs by the same two tones without the ripple,
gave -65 dBc. Second, the follower bias of 0.42 mA at tt falls to about 0.27 mA at ss_cold, while
the two tones drive up to 0.22 mA into the 500 ohm half-load, so the follower nearly cut off at
the peaks there. The clipping at the quad, which sets the one-tone 1 dB point, starts abruptly and
adds little IM3 below it, which is why the 1 dB point did not predict the IM3.

Fix: a 1 pF MIM from each of OUTP and OUTN to VSS at the IF buffer's inputs filters the ripple (a
pole near 0.5 GHz with the loads), the followers carry 0.6 mA at tt from sinks of w = 20 um, and
the loads went from 473 to 292 ohm, which also brings the load drop at sf_hot under 0.5 V. The
same study runs then gave an IIP3 of -3.8 dBm at tt, -4.5 dBm at ss_cold and -4.0 dBm at sf_hot,
and the gain fell from 14.9 to 13.4 dB at tt. Those study decks are not kept. The ``twotone``
bench on the whole circuit gives the figures that the design notes quote.
