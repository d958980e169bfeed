# offset_cal: a trim table that steps back moved the trim two codes

Mismatch samples of the slicer showed trim tables that step back at the carry from code 15 to 16, by 2.5 mV in an ff sample and 1.5 mV in an ss sample. We gave O+ such a table in the model (the corner's own table with code 16 moved below code 15 by that much, and every higher code with it) and put its zero a third of the way from code 16's switching point to code 15's, so that code 16 is the nearest. At ff codes 14 to 16 then sit at −2.83, +1.67 and −0.83 mV, and the counts read all ones at 14, none at 15, all ones at 16 and none from 17 on.

The judge took the first crossing, between 14 and 15, found a tie and loaded 14, two codes from the nearest. No RETRY was set, since codes 11 and 17 passed the shape check. At ss with a 1.5 mV step back it loaded 14 at −2.81 mV where code 16 gives −0.50 mV.

When a table steps back by less than its neighbouring steps and the zero lies inside the step back, the nearest code is one of the two codes of the step back, which are the code above the crossing and the one after it. The judge now watches the code after a crossing, and when that code reads above half again it picks again from those two by the same rule (nearer half, the lower on a tie) and checks the counts three codes either side of the new pick. The ff case now loads 15 (+1.67 mV, a tie with code 16) and the ss case loads 16, neither with a RETRY.

Where the zero lies just outside a step back, the counts look like those of a monotonic table, and the nearest code can lie two codes from the lower code of the crossing (for example codes 14 to 17 reading all, none, none, none when code 16 sits below code 15 but above zero). That is the tie of the crossing again, which the counts cannot split.
