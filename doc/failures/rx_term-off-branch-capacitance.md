# rx_term: switched-off branches load the pad

The rx_term bench reads 241 fF added to each input at the tt balance code (448 fF at code 0, 30 fF at code 31), against the block budget of 30 fF (Receiver lane architecture, Blocks). Each branch switch sits at the centre-tap end and is sized to 6% of its branch at ss, so it is wide. When a branch is off, the switch's drain junction still hangs behind the branch resistor, and every branch has about the same RC (near 50 ps), so each LSB left off adds about 17 fF at 1 GHz. The budget can't be met by sizing inside the 6% switch share. The return-loss row will show what this costs (a shunt 440 fF per side on 50 Ω still gives about 23 dB at 1 GHz by hand); the fix is open, for example segmenting the wide switches so that off segments sit at the pad side of a smaller resistor, or a thicker-oxide switch with a lower drain capacitance per ohm.
