# dfe_sel: force logic in the decision loop

The select of each mux first came from a minimum AOI22 (force or previous decision) and an inverter, both loading the full-size mux. From one decision to the next mux that path took about 350 ps at tt, so a run of bits where every decision hangs on the one before (ep = 1 and en = 0 with op = 0 and on = 1) lost time every UI. With the even launch at 260 ps the even latch took the wrong value on several bits of the pattern. The fix feeds both nodes of the other decision latch (its output and its inverted storage node) into two full-size AOI22s, which merge force and the previous decision in one gate, so the loop goes through one gate and no inverter. The bench now has a 16-bit stretch of such chained decisions.
