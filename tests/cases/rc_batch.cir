vierec test deck: RC low-pass in batch mode, writes rc_batch.raw
* The tests run it with ngspice -b -r in a temporary folder (tests/ngspice_cases.py), once
* binary and once ascii, as ngspice's batch mode writes them (ac, tran, noise1, noise2 in the
* order ngspice runs them; the frequency's imaginary part uninitialised).
V1 a 0 DC 0 SIN(0 1 1k) AC 1
R1 a b 1k
C1 b 0 159.15494n
.tran 50u 0.5m
.ac dec 2 10 100k
.noise v(b) V1 dec 2 10 100k
.end
