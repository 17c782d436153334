* thaboost drive: the pins as on the board
* (included after netlist/thaboost.spice by every deck and model/fit.tcl; a later .param of a name wins)
* rails: ramp = 0 holds them at full, ramp = 1 ramps each from 0 in {tramp} after {tdb} / {tdc};
* i(vvddb), i(vvddc) read at the board's source.
* soft = 1 instead brings both up together from 0 as 1 - exp(-t/{tsoft}), a regulator's soft start: the rails
* follow an RC at the board, so the ramp also runs in ngspice's transient operating point (optran), where a
* PWL source holds its t = 0 value (the tran bench)
.param ramp=0 tramp=1u tdb=0 tdc=0 soft=0 tsoft=50n
.if (soft == 0)
vvddb VDDB_BRD 0 pwl(0 {(1-ramp)*vdd} {tramp} {vdd}) td={tdb}
vvddc VDDC_BRD 0 pwl(0 {(1-ramp)*vcore} {tramp} {vcore}) td={tdc}
.else
vsoft nsoft_s 0 dc 1
rsoft nsoft_s nsoft {tsoft/1n}
csoft nsoft 0 1n
evddb VDDB_BRD 0 nsoft 0 {vdd}
evddc VDDC_BRD 0 nsoft 0 {vcore}
.endif
* supply leads: the board's ideal rail to each pin through a bond wire and its pad, 1 nH and 0.5 ohm (design
* review R-15: the tank's RF return through VDDC is the IP's own decoupling, not an ideal source); model/fit.tcl
* feeds the model through leads of these values
.param llead=1n rlead=0.5
llead_b VDDB_BRD VDDB_W {llead}
rlead_b VDDB_W VDDB {rlead}
llead_c VDDC_BRD VDDC_W {llead}
rlead_c VDDC_W VDDC {rlead}
*
* Static pins at VDDB level, each through a logic driver's ~1 kohm (bench sources outside the IP): a pin's
* control node (0 or 1) times the board's VDDB, so a pin tied high follows its rail up.
* Tuning code {code} (B2 B1 B0; design code 3 = 0 1 1): bit k is floor(code/2^k) mod 2; each bit's
* expression in parentheses (ngspice pastes a braced expression into a B source unbracketed)
.param code=3
bb2 nb2 0 v = v(VDDB_BRD)*({floor(code/4) - 2*floor(code/8)})
bb1 nb1 0 v = v(VDDB_BRD)*({floor(code/2) - 2*floor(code/4)})
bb0 nb0 0 v = v(VDDB_BRD)*({code - 2*floor(code/2)})
rb2 nb2 B2 1k
rb1 nb1 B1 1k
rb0 nb0 B0 1k
*
* Bias trim code {trim} (T3 T2 T1 T0; code 8 = the untrimmed R_B): bit k is floor(trim/2^k) mod 2.
* tsearch = 1 steps the code instead through all 16 codes in Gray order (0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8),
* one window of {tw} a code from {tcode0}, one bit at a step with 20 ns edges: bit k of window w is bit k of
* w xor w/2, a pulse from tcode0 + 2^k tw, 2^(k+1) tw long, every 2^(k+2) tw (the gm bench's search).
.param trim=8 tsearch=0 tw=2.5u tcode0=10u
* (the bit's expressions stand in each line, not in .params of their own: a .param is evaluated where it
* stands, so one derived from trim would miss a later .param trim=..., such as signoff's --at)
vct3 ct3 0 pulse({(floor(trim/8) - 2*floor(trim/16))*(1-tsearch)} {(floor(trim/8) - 2*floor(trim/16))*(1-tsearch) + tsearch} {tcode0 + 8*tw} 20n 20n {16*tw - 20n} {32*tw})
vct2 ct2 0 pulse({(floor(trim/4) - 2*floor(trim/8))*(1-tsearch)} {(floor(trim/4) - 2*floor(trim/8))*(1-tsearch) + tsearch} {tcode0 + 4*tw} 20n 20n {8*tw - 20n} {16*tw})
vct1 ct1 0 pulse({(floor(trim/2) - 2*floor(trim/4))*(1-tsearch)} {(floor(trim/2) - 2*floor(trim/4))*(1-tsearch) + tsearch} {tcode0 + 2*tw} 20n 20n {4*tw - 20n} {8*tw})
vct0 ct0 0 pulse({(trim - 2*floor(trim/2))*(1-tsearch)} {(trim - 2*floor(trim/2))*(1-tsearch) + tsearch} {tcode0 + tw} 20n 20n {2*tw - 20n} {4*tw})
bt3 nt3 0 v = v(VDDB_BRD)*v(ct3)
bt2 nt2 0 v = v(VDDB_BRD)*v(ct2)
bt1 nt1 0 v = v(VDDB_BRD)*v(ct1)
bt0 nt0 0 v = v(VDDB_BRD)*v(ct0)
rt3 nt3 T3 1k
rt2 nt2 T2 1k
rt1 nt1 T1 1k
rt0 nt0 T0 1k
*
* EN (1 = on): held at {en} (default 1: tied to VDDB, as every bench that does not test it). A deck that
* switches it sets en (the level before the first edge), en_on (the level after it), ten (the first edge),
* ton (how long it stays there) and tper (the period), 1 ns edges, a pulse train. en_abs = 1 takes EN's high
* level from a rail of its own at {vdd} instead of VDDB (EN driven high before VDDB is up).
.param en=1 en_on=1 ten=1 ton=1 tper=2 en_abs=0
ven cen 0 pulse({en} {en_on} {ten} 1n 1n {ton} {tper})
ben nen 0 v = v(cen)*({en_abs}*{vdd} + (1 - {en_abs})*v(VDDB_BRD))
ren nen EN 1k
