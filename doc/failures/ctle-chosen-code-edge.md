# CTLE chosen code at the window's edge under mismatch

With the constant-gm CTLE after its review, the `model` bench chose boost code 2 at ff, where the second round had assumed code 3. Code 2 peaks at 1.290 GHz at ff on the `ctle_ac` grid, 10 MHz inside the window, and over 30 mismatch seeds of the gm loop (sigma of gm*R_load 4.4 % at ff) 5 seeds read 1.321 GHz. On a grid of 2000 points a decade the seeds spread from 1.239 to 1.318 GHz. At ss the model chose code 1 (0.870 GHz), so the pair of chosen codes sat about 3.6 % above the window's geometric centre, with room at ss and none at ff.

The fix moves the whole response down. A lighter shunt (2.6 to 3.1 kΩ, so each output sees 0.61 kΩ in place of 0.57 kΩ) lowers the output pole and the peaks by about 4 % and adds 0.4 dB of gain. More degeneration capacitance moved the peaks much less (1.1 to 1.4 % for 4 %). After the change the model chose code 1 at tt (2 before), and the same codes at ss and ff, and the chosen codes read 0.818 to 0.850, 1.013 to 1.069 and 1.193 to 1.268 GHz over the seeds at ss, tt and ff.

The code the model chooses moves with the response, so the `model` bench must be rerun at every corner after any change to the CTLE's response, and the chosen codes checked over mismatch, not at nominal alone.
