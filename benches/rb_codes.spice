thaboost rb_codes: R_B of cgm_bias at each of the sixteen trim codes, EN high
xdut VDDB 0 NR PB NN VG EN T3 T2 T1 T0 cgm_bias

* rails; EN high (R_B's head switch MRS on)
vvddb VDDB 0 {vdd}
ven EN 0 {vdd}
* the loop's nodes held at their operating point (tt, cgm_bias.sch): they touch no device of R_B
vpb PB 0 0.665
vnn NN 0 0.213
vvg VG 0 0.380
* trim code, set in .control
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
* R_B's current as MN2 drives it in the loop (8.1 uA at tt)
inr 0 NR 8u

.csparam vdd_c={vdd}
.control
let vh = vdd_c
echo "inr 8e-06" > rb_codes.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * code bits
  let cc = $c
  let b3 = floor(cc/8)
  let b2 = floor((cc - 8*b3)/4)
  let b1 = floor((cc - 8*b3 - 4*b2)/2)
  let b0 = cc - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*vh
  let v2 = b2*vh
  let v1 = b1*vh
  let v0 = b0*vh
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  * R_B seen from NR: the segments, the switches' and MRS's on-resistance
  let rb = v(nr)/8e-6
  echo "rb$c $&rb" >> rb_codes.txt
  destroy all
end
.endc
.end
