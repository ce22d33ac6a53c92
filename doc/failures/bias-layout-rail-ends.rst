Generator rows failed DRC at the ends of their rails
====================================================

The first DRC run of ``petfold_biasn`` reported 24 metal 2 enclosures of via 1 in the kit's KLayout
deck (m2.5, 0.085 um on two adjacent edges) and 48 in Magic's rules (met2.4 and met2.5). They sat
on the outer strips of the loop nmos rows, where a rail via falls at a corner of its rail, and
along the metal 1 to metal 2 cuts on the joined gate bars of the lower pmos row.

Cause: ``mos_row`` ends each rail 0.145 um past the centre of the outer strip, so a via on that
strip keeps only 0.07 um of metal 2 beyond it, and Magic, which checks a wider via outline, finds
even less. The generators' rows put rail nets on their outer strips (the unit diode's VSS and ng,
the copies' sense). The cuts on the gate bars were drawn on a patch as tall as the bar (0.29 um),
which leaves 0.07 um above and below each via.

Fix: ``Drawing.row`` draws every rail 0.1 um longer than the diffusion at both ends, and the cuts
on the gate bars sit on a 0.4 um tall patch. Both generators then passed DRC in both decks.
