# slicer: trim set by switch capacitance instead of current

With the steering switches on `dip` and `din`, the trim moved the offset by only a few millivolts over the whole range, the wrong way below code 16 and with a jump at bit 4. A switch that is on loads its node with its channel and, once the node falls below its source, dumps the charge of the sink below it, and that outweighed the few microamps of trim current. A fixed cascode (gate at `vcas`, about a pfet threshold below `vdd`) now sits between each integrating node and the summing node of the switches, so the code-dependent capacitance stays off `dip` and `din`. Switches scaled fully with the bit weight added summing-node capacitance and made the bit 4 step go the wrong way, so bits 0 to 2 use one minimum switch and bits 3 and 4 switches two and four times as wide. The cascodes started at minimum width and are now 0.84 µm, because at ss the minimum device starved the sinks (see the note on the trim range at ss).
