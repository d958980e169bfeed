# slicer_offset: trim search lost at ff

The search jumps from code 16 by a guessed trim step and then looks at the predicted switching point through a narrow fine staircase. The trim step is about 1.7 mV a code at ss, 2 to 2.6 mV at tt and 4.2 to 5 mV at ff, so one guess cannot serve every corner. At ff a sample with −25.5 mV at code 16 jumped to code 29, landed near +27 mV, and missed both the fine window and the ±20 mV retry around the prediction. The run printed no residual.

After a miss the search now takes a coarse staircase (6 mV steps over ±66 mV) at the same code and then the fine one around it. Later jumps use the slope measured between the last two codes, at most four codes and short of the nearest code already measured beyond zero, so no code is measured twice. The same sample now ends at code 21 with 1.58 mV in nine transients.
