Core layout failed its first DRC and LVS
========================================

The first extraction of the drawn core did not match the schematic. The gate bars of M1 to M4
were open, and GPP and GPN were joined to RFP and RFN. DRC then reported tap contacts that
overlapped, metal 2 vias that stood outside metal 1, and an NPC shape 0.03 um wide under every
lower gate bar.

Cause: the wire from each gate bar to its capacitor stopped at the edge of the diffusion, while
the bar itself starts at the first contacted finger. The metal 4 line of each pmos gate was
placed on the outer side of the capacitor edge, under the top plate. Where the p-tap strips met
the ring, both drew their own contacts over the same area. The metal 1 of each source and drain
strip covered only its contacts, while the rail vias sit nearer the ends of the finger. For the
lower bars the contact range was taken from the wrong end, so its NPC enclosure collapsed.

Fix: the wire now overlaps the whole bar, the line sits between the straps and the capacitor
column, the strips end where the ring begins, the metal 1 of each strip runs the full finger
width, and the contact range is sorted before use.
