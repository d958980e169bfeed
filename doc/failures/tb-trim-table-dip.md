# tb: expected trim code refused a table with a dip

The bench finds the trim code each data slicer should load from the model's switching points, and its first version refused any table that was not monotonic. The ff slicer figures dip by 1.7 mV at the carry from code 15 to 16, so bring_up_ff stopped with an exception before it judged anything. The expected code is now the first crossing in the table's overall direction, as the logic's own sweep looks for the first crossing from code 0, and a table whose ends are equal is still refused. With that the ff trims (17, for crossings at 16.6 and 16.8) are judged like the others.
