# tb: pin history read with the wrong field width

The harness gathers the logic's code pins into one vector and keeps the last three values of it for the driver, which cuts the history into snapshots by the width it expects. The harness declared the vector as 56 bits while its fields add up to 52, so every snapshot the driver cut was shifted by four bits, every word looked like a pin change, and the model was called once a word with scrambled codes. The harness now declares 52 bits, and the driver checks the width of the harness's vector against its own field table when it starts, so a mismatch stops the case at once.
