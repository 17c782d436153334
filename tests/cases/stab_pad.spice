stability method on a known answer: a matched 3 dB resistive attenuator
* Tee pad 8.55 / 141.9 / 8.55 ohm: S11 = S22 ~ 0, S21 = S12 = a = 0.70792, so Delta = -a^2 (|Delta| 0.50115),
* K = (1 + a^4) / (2 a^2) = 1.24833, mu = 1 / a^2 = 1.99537 at every frequency.
* Ports and the alive check are the stab bench's lines; a 3 kohm load on the rail (100 uA) stands for a live bias.
vvddc VDDC 0 dc 0.3
rload VDDC 0 3k
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 OUT 0 dc 0.3 ac 0 portnum 2 z0 50
r1 RFIN m 8.55
r2 m OUT 8.55
r3 m 0 141.9
.control
set wr_singlescale
set wr_vecnames
op
let icore = -i(vvddc)
echo "icore $&icore" > stab_op.txt
sp lin 991 1e8 1e10
wrdata stab_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
