# CTLE gm loop resting at zero current

The constant-gm loop of the second peak attempt has two stable states, and the operating point always finds the working one, so `ctle_ac` and the `ctle_op` operating point never showed the other. From en low the loop's error at zero tail current is only about 10 mV, and the start-up transient of `ctle_op` ended with the tail gate at 0.09 to 0.22 V at tt and ff, and at 0.08 to 0.12 V at -20 °C over ten mismatch seeds. The pair then carried almost nothing, but the replica loop filled the whole load drop with its sinks, so the output common mode settled within 5 mV of its target and `ctle_startup` passed. Only ss at 105 °C started, slowly (803 ns).

The fix is a start-up path on the tail gate: one tail finger compares its current with 1.25 µA from the bias mirror and, while it loses, a follower pulls the tail gate up. In operation the finger carries about 15 µA, so the follower's gate sits near ground and it is off. Any self-biased loop in the CTLE must be started from en low in a transient, with the tail gate or the pair current checked, not the common mode alone.
