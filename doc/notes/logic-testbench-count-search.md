# Testbench found no counts for k* near 30

With the constants from the typical block runs (a = 36.7, b = 0.94), three
rounding cases near code 30 failed with "no counts give k* within 0.03". The
testbench searched Nmos only 10 counts around the given value, and with a
small b that moves k* by 0.02 LSB, while one Nmim count moves it by about
0.2 LSB near code 30. Fix: Nmos is searched 100 counts either side, which
spans 0.23 LSB; all 35 cases pass. The logic itself was not changed.
