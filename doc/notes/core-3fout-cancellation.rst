Divided mode cancelled by the 3 fout round trip at ff_cold
==========================================================

In the first cut, ff_cold at 4.70 GHz did not divide with 200 mV (the seed
decayed within 2 ns) while 90 mV divided there. Three sizes of the low-pass
across the TIA only moved the failing frequency.

The magnitude of the loop gain at fout was never the problem. The loop
budget of the first cut (runs/loop_budget_first_cut.md, schematic, loop
opened at fb and driven with 10 mV at fout, 3 fout and 5 fout) gives
|g1| = 4.26 there, but |g13| = 0.80 and |g31| = 4.49, so the round trip
through 3 fout is 3.6 at 109 degrees, and it works against the direct,
conjugating path. With the 5 fout paths the division margin is 0.97 at
200 mV and 0.78 at 300 mV, against 1.22 at 90 mV. The round trip grows
about as the square of the drive and |g1| only about linearly, so the
margin falls as the drive rises. At the other corners the angle of g13 g31
is 7 to 77 degrees and the 3 fout path helps.

Two things set it at ff_cold. The loop is fastest there, so |g13| / |g1| is
about 0.19 against 0.10 to 0.13 elsewhere, and code 0 was the lowest current
that the trim offered, so the fast corner could not trim its bandwidth
down. And the quad needed a large LO to switch, so the gain at 90 mV (where
the tester trims) was far below the gain at 200 and 300 mV. The loop was
trimmed for 90 mV and carried two to three times that gain at full drive.

The fix works on the first (circuits/mixer.spice): part of the gm pair's
current is bled in at the quad sources, so the quad switches with a smaller
LO and the gain rises less from 90 to 300 mV. With a third bled, |g1| at
ff_cold rose 1.7 times from 90 to 300 mV instead of 2.6 times, and the
smallest ff_cold margin on the schematic was 1.21 (runs/loop_budget_schematic.md).
A third starved the quad at full drive on the extracted core, so a fifth is
bled now (core-quad-bleed.rst). The margins on the extracted core are in
runs/loop_budget.md.

The second is not solved in the trim. The trim search runs on the schematic,
which has no wire loads now that the drawing carries them, and at ff_cold it
keeps the highest code, 7, because lower codes fall into other modes at
90 mV on the schematic. At code 7 the extracted loop still divides at 200 mV
but not at 4.70 GHz with 300 mV.

Keeping only fout and 3 fout was not enough to predict the miss: |g33| never
exceeded 0.09, yet without the 5 fout paths the budget gave 1.06 at 200 mV
and predicted growth.
