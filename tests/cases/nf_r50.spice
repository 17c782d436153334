noise-figure method on a known answer: a matched 50 ohm resistor as the device
* The source is the rf bench's: EMF behind a noiseless 50 ohm, .noise referred to the EMF. The device is a
* 50 ohm resistor at the circuit's temperature T, so F = 1 + T/290: 3.09 dB at 27 C, 3.49 dB at 85 C.
* The sweep is the rf bench's (61 points, 2.14-2.74 GHz, 2.44 GHz on the grid), read at 2.44 GHz itself.
* tests/run.tcl adds the .temp line and reads rf_noise.txt with benches/lib/post.tcl rf_nf.
vs EMF 0 dc 0 ac 1
rs EMF RFIN 50 noisy=0
rdut RFIN 0 50
.option sparse
.control
set wr_singlescale
set wr_vecnames
noise v(rfin) vs lin 61 2.14e9 2.74e9
setplot noise1
wrdata rf_noise.txt inoise_spectrum
.endc
.end
