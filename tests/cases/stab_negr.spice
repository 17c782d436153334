stability method: a negative resistance at port 1, |Delta| > 1, so no kmin may be printed
* -40 ohm shunt at port 1 ahead of the 3 dB pad of stab_pad.spice: |Delta| = 2.17 and mu < 0, so the post
* script prints mu_min and delta_max but no kmin.
vvddc VDDC 0 dc 0.3
rload VDDC 0 3k
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 OUT 0 dc 0.3 ac 0 portnum 2 z0 50
rneg RFIN 0 -40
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
