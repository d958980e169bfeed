# rx_term layout: first DRC runs

The first full draw had two kinds of DRC error, both in our own geometry and both fixed in `layout/rx_term.py`.

| Run | Deck and rule | Count | Cause | Fix |
|---|---|---|---|---|
| first draw | KLayout m2.5, Magic met2.5 | 74 and 296 | The metal 2 verticals ended 0.055 µm past their end vias, where 0.085 µm is needed on one pair of sides. | Every vertical now runs 0.16 µm past the centre of its end via. |
| rows 0.25 µm from the drain rail | KLayout lvtn.2, nsdm.1 | 4 and 4 | The lvtn and nsdm of the two rows that share a drain rail came 0.14 to 0.25 µm apart. | Both implants of a pair are drawn across the drain rail as one shape. |

`signoff run signoff/rx_term.toml --only drc` has passed with no violation in either deck since.
