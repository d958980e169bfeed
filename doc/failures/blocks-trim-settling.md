# Block runs: the slicer's trim needs more than a cycle to settle

The trim search changes the trim code between tests in one transient. After a jump from code 31 to code 16 the first test at 1.2 mV came out 0 while every later one came out 1, and after a step from code 15 to 16 the first test moved by about 0.2 mV. The trim sinks are long devices on high-impedance drains, and a code change needs more than the one reset phase before the next decision to settle. The first coarse search took code 16's point after a 1 right after code 31, and placed it 0.5 mV too high.

Every test now follows a forcing cycle at its own code, and a test that follows a jump of more than one code gets a second one. The neighbour step still leaves up to about 0.2 mV in a filled code's point, below the 1 mV bracket of the search. Code 16, which sets the offset and the overdrive runs, always follows a jump and so gets two forcing cycles at its own code before each of its tests.
