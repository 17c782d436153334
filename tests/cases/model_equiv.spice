model_equiv: the compiled Verilog-A model (model/thaboost_lna.va) against the same equations in ngspice's own elements
* Known-answer case of tests/model.tcl. Every parameter of the model is set to a distinct value (every term of
* the polynomial, every branch, the non-reciprocal part, the bias line VG's admittance with vg0 behind it, the
* decap at VDDC about vddc0), and the same circuit is written with coupled inductors, R, C and B-sources. R_G is
* set low (2 kohm) so that VG's branches move the gain well above the tolerance; each side's VDDC comes through a
* lead (2 nH, 1 ohm: any impedance, so that the source does not short the decap) and the decap is small (5 pF), so
* that VDDC swings. The operating point, the .ac and a two-tone transient must agree.
* The test runner adds "pre_osdi PATH" first in .control. No kit is needed.
.param vg0=0.38 vgs0=0.377 vds0=0.296 vsb0=0.003 vddc0=0.2995
.param c000=168u c100=3.34m c010=0.245m c001=-0.43m c200=24.9m c020=-54u c002=0.56m c110=3.6m c101=-6.4m
+ c011=-0.35m c300=68m c030=60u c003=-0.5m c210=13.9m c201=-27m c120=-1.6m c021=0.23m c102=5.3m c012=0.24m c111=-2.4m
.param cc=1p gcc=13u cm=0.51p gcm=3.2u rg=2k cgv=0.54f cg=16f gg=2.8u cvg=75f gvg=232u cpv=0.3f gpv=0.1u
+ csv=2.2f gsv=-0.2u cdv=0.83f gdv=-1.56u cgs=61f ggs=0.86u cgd=45f ggd=1.2u cds=6f gdsl=-1.6u
+ cs=100f gs=31u cd=1.05p gd=135u cps=2f gps=0.5u cpd=1f gpd=0.2u agd=0.88u acgd=4.6f ags=-0.89u acgs=-4.9f
+ asd=-1.4u acsd=-5.2f ivddc=-4.2u ivddb=41.4u cdec=5p gdec=634u

* ---- the model
nm RFINA OUTA VDDCA VDDBA 0 lna
.model lna thaboost_lna vg0={vg0} vgs0={vgs0} vds0={vds0} vsb0={vsb0} vddc0={vddc0} ivddc={ivddc} ivddb={ivddb}
+ c000={c000} c100={c100} c010={c010} c001={c001} c200={c200} c020={c020} c002={c002} c110={c110} c101={c101}
+ c011={c011} c300={c300} c030={c030} c003={c003} c210={c210} c201={c201} c120={c120} c021={c021} c102={c102}
+ c012={c012} c111={c111} cc={cc} gcc={gcc} cm={cm} gcm={gcm} rg={rg} cgv={cgv} cg={cg} gg={gg} cgs={cgs}
+ ggs={ggs} cgd={cgd} ggd={ggd} cds={cds} gds_l={gdsl} cs={cs} gs={gs} cd={cd} gd={gd} cps={cps} gps={gps}
+ cpd={cpd} gpd={gpd} cvg={cvg} gvg={gvg} cpv={cpv} gpv={gpv} csv={csv} gsv={gsv} cdv={cdv} gdv={gdv}
+ agd={agd} acgd={acgd} ags={ags} acgs={acgs} asd={asd} acsd={acsd} cdec={cdec} gdec={gdec}
vsa EA ea2 dc 0 ac 1 sin(0 20m 2.43e9)
vsa2 ea2 0 dc 0 sin(0 20m 2.45e9)
rsa EA RFINA 50
cmixa OUTA 0 100f

* ---- the same equations in ngspice's elements (benches/passives.spice's xfmr and lcoil, written out)
* transformer: Lp 2.5 nH, Ls = 6.25 Lp, k 0.8, Q 9 / 14 at 2.44 GHz, self-resonance 10 GHz
lpri RFINB np 2.5n
rpri np 0 {6.2831853*2.44e9*2.5n/9}
cpri RFINB 0 {1/(6.2831853e10*6.2831853e10*2.5n)}
lsec 0 ns 15.625n
rsec ns S {6.2831853*2.44e9*15.625n/14}
csec S 0 {1/(6.2831853e10*6.2831853e10*15.625n)}
kpr lpri lsec 0.8
* load coil
lload VDDC nl 3.5n
rload nl OUTB 4.67
cload VDDC OUTB 32f
* M1's polynomial
bx nx 0 v = v(G,S) - vgs0
by ny 0 v = v(OUTB,S) - vds0
bz nz 0 v = v(S) - vsb0
bm OUTB S i = c000 + c100*v(nx) + c010*v(ny) + c001*v(nz) + c200*v(nx)*v(nx) + c020*v(ny)*v(ny) + c002*v(nz)*v(nz)
+ + c110*v(nx)*v(ny) + c101*v(nx)*v(nz) + c011*v(ny)*v(nz) + c300*v(nx)*v(nx)*v(nx) + c030*v(ny)*v(ny)*v(ny) + c003*v(nz)*v(nz)*v(nz)
+ + c210*v(nx)*v(nx)*v(ny) + c201*v(nx)*v(nx)*v(nz) + c120*v(nx)*v(ny)*v(ny) + c021*v(ny)*v(ny)*v(nz) + c102*v(nx)*v(nz)*v(nz)
+ + c012*v(ny)*v(nz)*v(nz) + c111*v(nx)*v(ny)*v(nz)
* the branches' voltages about the bias point
bvp nvp 0 v = v(RFINB)
bvg nvg 0 v = v(G) - vg0
bvs nvs 0 v = v(S) - vsb0
bvd nvd 0 v = v(OUTB) - vds0 - vsb0
bvv nvv 0 v = v(VG) - vg0
bvc nvc 0 v = v(VDDC) - vddc0
* the network, each branch linear about the bias point
bcc RFINB G i = gcc*(v(nvp) - v(nvg))
ccc RFINB G {cc}
bcm RFINB 0 i = gcm*v(nvp)
ccm RFINB 0 {cm}
rrg G VG {rg}
cgv G VG {cgv}
bgg G 0 i = gg*v(nvg)
ccg G 0 {cg}
* the bias line VG: its admittance to ground with vg0 behind it (a Norton source gvg vg0), and its couplings
bvgg VG 0 i = gvg*v(nvv)
cvg VG 0 {cvg}
bpv RFINB VG i = gpv*(v(nvp) - v(nvv))
cpv RFINB VG {cpv}
bsv S VG i = gsv*(v(nvs) - v(nvv))
csv S VG {csv}
bdv OUTB VG i = gdv*(v(nvd) - v(nvv))
cdv OUTB VG {cdv}
* the decap at VDDC, linear about vddc0
bdec VDDC 0 i = gdec*v(nvc)
cdec VDDC 0 {cdec}
bgs G S i = ggs*(v(nvg) - v(nvs))
cgs G S {cgs}
bgd G OUTB i = ggd*(v(nvg) - v(nvd))
cgd G OUTB {cgd}
bds OUTB S i = gdsl*(v(nvd) - v(nvs))
cds OUTB S {cds}
bs S 0 i = gs*v(nvs)
cs S 0 {cs}
bd OUTB 0 i = gd*v(nvd)
cd OUTB 0 {cd}
bps RFINB S i = gps*(v(nvp) - v(nvs))
cps RFINB S {cps}
bpd RFINB OUTB i = gpd*(v(nvp) - v(nvd))
cpd RFINB OUTB {cpd}
* non-reciprocal part: into G from vd and vs, into S from vd; the opposite into the other node. The
* transcapacitances through differentiators (1 F driven by a copy of the node: ngspice's B-source ddt()
* is not linearised in .ac), each scaled by a current-controlled source
edd nd1 0 OUTB 0 1
cdd nd1 nd2 1
vdd0 nd2 0 0
edg ng1 0 G 0 1
cdg ng1 ng2 1
vdg0 ng2 0 0
eds ns1 0 S 0 1
cds1 ns1 ns2 1
vds0 ns2 0 0
bagd G 0 i = agd*v(nvd)
fagd G 0 vdd0 {acgd}
bagd2 0 OUTB i = agd*v(nvg)
fagd2 0 OUTB vdg0 {acgd}
bags G 0 i = ags*v(nvs)
fags G 0 vds0 {acgs}
bags2 0 S i = ags*v(nvg)
fags2 0 S vdg0 {acgs}
basd S 0 i = asd*v(nvd)
fasd S 0 vdd0 {acsd}
basd2 0 OUTB i = asd*v(nvs)
fasd2 0 OUTB vds0 {acsd}
* the bias block's rail currents
ibc VDDC 0 {ivddc}
ibb VDDB 0 {ivddb}
vsb EB eb2 dc 0 ac 1 sin(0 20m 2.43e9)
vsb2 eb2 0 dc 0 sin(0 20m 2.45e9)
rsb EB RFINB 50
cmixb OUTB 0 100f

* each side's VDDC through its lead
vvddc VDDCS 0 dc 0.30
lleadb VDDCS VDDCL 2n
rleadb VDDCL VDDC 1
vvddb VDDB 0 dc 1.20
vvddca VDDCAS 0 dc 0.30
lleada VDDCAS VDDCAL 2n
rleada VDDCAL VDDCA 1
vvddba VDDBA 0 dc 1.20

.option method=trap
.control
set wr_singlescale
set wr_vecnames
op
let ica = -i(vvddca)
let icb = -i(vvddc)
let iba = -i(vvddba)
let ibb = -i(vvddb)
wrdata equiv_op.txt v(outa) v(outb) ica icb iba ibb
ac lin 3 2.34e9 2.54e9
wrdata equiv_ac.txt v(outa) v(outb) v(rfina) v(rfinb)
tran 12.5p 30n 0 12.5p
linearize v(outa) v(outb)
wrdata equiv_tran.txt v(outa) v(outb)
.endc
.end
