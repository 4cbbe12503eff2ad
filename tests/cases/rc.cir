vierec test deck: RC low-pass, writes rc_bin.raw and rc_ascii.raw
* The tests run it with ngspice in a temporary folder (tests/ngspice_cases.py).
* R1 C1: one pole at fc = 1 / (2 pi R1 C1) = 1 kHz. V1: 1 V 1 kHz sine from t = 0, AC 1 V.
* Each file holds four plots: tran (2 ms, 20 us steps), ac and noise (10 Hz .. 100 kHz,
* 5 points per decade): Transient Analysis, AC Analysis, Noise Spectral Density Curves,
* Integrated Noise. The ascii file holds only v(b) of the transient, to stay small.
V1 a 0 DC 0 SIN(0 1 1k) AC 1
R1 a b 1k
C1 b 0 159.15494n
.control
tran 20u 2m
ac dec 5 10 100k
noise v(b) V1 dec 5 10 100k
setplot tran1
write rc_bin.raw v(a) v(b)
set appendwrite
setplot ac1
write rc_bin.raw v(a) v(b)
setplot noise1
write rc_bin.raw inoise_spectrum onoise_spectrum
setplot noise2
write rc_bin.raw all
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(b)
set appendwrite
setplot ac1
write rc_ascii.raw v(a) v(b)
setplot noise1
write rc_ascii.raw inoise_spectrum onoise_spectrum
setplot noise2
write rc_ascii.raw all
.endc
.end
