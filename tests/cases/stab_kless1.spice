stability method on a known answer: a potentially unstable two-port with |Delta| < 1
* Built from its admittances so that S11 = S22 = 0.5, S12 = 0.1, S21 = 5 (z0 50 ohm) at every frequency:
* y11 = y22 = 14.2857 mS, y12 = -2.28571 mS, y21 = -114.2857 mS. Then Delta = -0.25,
* K = (1 - 0.25 - 0.25 + 0.0625) / (2 x 0.5) = 0.5625, mu = 0.75 / (0.625 + 0.5) = 0.66667.
vvddc VDDC 0 dc 0.3
rload VDDC 0 3k
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 OUT 0 dc 0.3 ac 0 portnum 2 z0 50
r11 RFIN 0 70
g12 RFIN 0 OUT 0 -2.285714286m
g21 OUT 0 RFIN 0 -114.2857143m
r22 OUT 0 70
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
