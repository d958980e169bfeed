# Block runs: the slicer trim does not add up bit by bit

Measuring code 16 and the codes one bit away from it, and building the rest from those bit weights, would have cut the trim search to a few codes. At tt the four steps up from code 16 (codes 17, 18, 20 and 24) add to 34.5 mV, while code 31 measures 45.8 mV, and code 15 built from code 0 and the same steps misses by 11.3 mV, about four trim steps. The trim's offset grows faster than its current toward both ends of the range, so the bit weights depend on the code they are taken from.

Every code is therefore measured. Five anchor codes (0, 8, 16, 24 and 31) are searched over the whole range, and each other code starts from a 4 mV bracket either side of the line between its anchors. A code whose point falls outside is searched once more over 24 mV either side, which happened at ff.
