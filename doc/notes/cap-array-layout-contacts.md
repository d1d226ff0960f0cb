# Capacitor array layout: via3 under the met5 stripes

We drew a trial array first, eight units in two rows inside their dummy ring, and ran both DRC decks on it (`signoff run` with `--only drc`, on a configuration that pointed at the trial GDS). It failed three rules.

| rule | count | cause | fix |
|---|---|---|---|
| via3.1 + 2 via3.4, MiM cap contact width 0.32 um (Magic) | 92 | the top plate's via3 array ran under the via4 of the met5 stripes, and Magic cuts a via3 that a via4 half covers into contacts narrower than its rule | the via3 array keeps 0.1 um clear of both stripe tracks in every unit |
| via2.4, m3.4 (KLayout), met3.4, via2.4a (Magic) | 4, 8, 44, 16 | the via2 row where a bus meets its spine spanned the full 1 um spine, with no enclosure at its ends | the cuts stay 0.1 um inside the spine |

Both decks passed on the trial array and then on the full array. Magic also asks that any met3 of another plate keep 1.34 um from a capm edge, which is what sets the 1.9 um row gap: a 0.435 um tab of one row and 1.34 um to the next row's capm.
