# tb: one Python wake-up a word made the bench too slow

The first driver woke on every falling `clk_word`, read the pins and wrote `data` and `mon`, and drove the word clock from cocotb's `Clock`. That cost about 250 µs of CPU a word even with small stand-ins for the logic and the model, so one bring-up with a margin scan would have taken minutes. The word clock now runs inside the harness, and the harness takes three words at a time from a feed register and keeps the last three pin values, so Python wakes once every three words. Three is the model's latency in words (LATENCY_WORDS), and no further ahead are the pins of the coming words known, so the latency stays exact. Waits use one timer rather than counting clock edges in Python.

What is left is mostly the model's call for each run of up to three words and Icarus evaluating rx_ctrl itself, which takes about 60 µs a word with toggling data (100k words of random data in a plain SystemVerilog testbench, 6.1 s). A bring-up with a full margin scan costs about 18 s of CPU.
