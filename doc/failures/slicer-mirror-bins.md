# slicer: trim sinks drawn as wide multi-finger devices did not mirror

The first trim sinks were single devices with the bit weight in `w` and `nf`, and bit 2 gave 6.2 µA where 8.7 µA was expected. ngspice picks the model bin from the total width, so the 4 µm device fell in another bin than the 1 µm unit. Every sink is now the unit device repeated with `m`, and the sinks match the diode to within 1 %.
