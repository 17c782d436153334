Fourier-gain method on a known answer: a gain of 4 through a 100 ohm / 0.5 pF low-pass
* v(OUT) = 4 v(RFIN) / (1 + j w R C): at 2.44 GHz w R C = 0.76655, gain = 20 log(4 / sqrt(1 + 0.58760))
* = 10.0344 dB. The source and step are the tran bench's (6.3 mV EMF through 50 ohm, 1/100 period).
vs EMF 0 dc 0 sin(0 6.3m 2.44e9)
rs EMF RFIN 50
rin RFIN 0 50
e1 X 0 RFIN 0 4
rf X OUT 100
cf OUT 0 0.5p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(rfin)
tran 4.098p 100n 65n 4.098p
wrdata tran_tran.txt v(out) v(rfin)
.endc
.end
