# slicer: threshold gain moved with the input common mode

With both pairs on one clocked tail in triode, the threshold gain at v(thp) − v(thn) = 50 mV was 1.40, 1.06 and 0.78 at an input common mode of 1.1, 1.2 and 1.35 V (lvt pairs, 6 µm by 0.2 µm), and worse with regular nfets at 0.15 µm. The pair with the higher common mode takes more of the shared current and so more gm. Each pair now has its own clock switch and a long current-source tail mirrored from `ib`, so its gm is set by its current. The bench now measures 1.03, 1.00 and 1.01 (the slope between 0 and 50 mV).
