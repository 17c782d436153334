// thaboost_lna: behavioural model of the thaboost LNA at one corner, one tuning code and one trim code.
// Continuous time only (no cross, timer, transition, idtmod or absdelay); compiled by `make model` (OpenVAF).
//
// It reads like the technique's equations ("Design Considerations for a Sub-mW Wireless Medical Body-Area
// Network Receiver Front End", section 3.1): the primary drives M1's gate through C_C, the secondary drives
// its source in antiphase, so vgs = (1 + T) vin with T = k n, Gm = (1 + T) gm and Zin = 1 / (gm T (1 + T)).
// The model holds the same parts as the circuit, each as its equation:
//   - the 1:n transformer as two coupled inductors (k, Lp, Ls = n^2 Lp) with the series losses of their Q and
//     the winding capacitances of their self-resonance (the values of benches/passives.spice);
//   - the load coil from VDDC to the drain with its loss and winding capacitance;
//   - M1's drain current as a polynomial to third order, with every cross term, in vgs, vds and vsb about the
//     corner's bias (bulk at VSS, so the source's swing of -T vin also moves vsb: the body effect enters the
//     drive and the third-order terms), fitted by model/fit.tcl to a DC sweep of the core device in place;
//   - the linear network around M1 as named branches, each a capacitance and a loss conductance fitted at
//     2.44 GHz: C_C (input to gate), C_M (input shunt), R_G (gate to the bias line VG), M1's capacitances
//     with the layout's (gs, gd, ds), the source bank (s), the load tank's capacitance and bank loss (d: C_LF,
//     the load bank at the tuning code, Cdb), the bias line's couplings; and M1's non-reciprocal part
//     (transcapacitance and the phase of its transconductance at 2.44 GHz) as controlled sources between
//     gate, source and drain;
//   - the bias block as what the IP draws from its rails, and the gate bias line VG as a node of its own:
//     what the bias block, the replica and the wiring present there at 2.44 GHz (a conductance and a
//     capacitance to ground, fitted like the other branches), with the DC bias vg0 behind that admittance;
//   - the core's decoupling at VDDC, the load coil's cold end, as a branch to ground fitted like the others
//     (CDEC, its wiring, the replica diode's source; VDDC's few fF to the drain and VG are drawn to ground at
//     both ends): the tank's RF current returns through it, and through the pin's supply lead, which is the
//     bench's (benches/drive.spice), as for the transistors.
// Every branch of the fitted network is linear about the bias point (its current is zero at the bias), so
// the DC point is M1's polynomial with the coils' series losses, as in the circuit.
// The next stage (the mixer's input) is the bench's load at OUT, as for the transistors.
// Ports as the IP's: RFIN OUT VDDC VDDB VSS; the tuning and trim codes are those of the fit.

`include "constants.vams"
`include "disciplines.vams"

module thaboost_lna(RFIN, OUT, VDDC, VDDB, VSS);
    inout RFIN, OUT, VDDC, VDDB, VSS;
    electrical RFIN, OUT, VDDC, VDDB, VSS;
    electrical np, ns, S, G, VG, nl;

    // ---- transformer and load coil (benches/passives.spice: k 0.8, n 2.5, Q 9 / 14, self-resonance 10 GHz)
    parameter real lp   = 2.5e-9   from (0:inf);   // primary inductance, H
    parameter real kc   = 0.8      from (0:1);     // coupling
    parameter real nt   = 2.5      from (0:inf);   // turns ratio: Ls = nt^2 Lp, T = kc nt
    parameter real qp   = 9        from (0:inf);   // primary Q at fq
    parameter real qs   = 14       from (0:inf);   // secondary Q at fq
    parameter real fq   = 2.44e9   from (0:inf);   // frequency of the quoted Qs, Hz
    parameter real fsr  = 10e9     from (0:inf);   // each winding's self-resonance, Hz
    parameter real ll   = 3.5e-9   from (0:inf);   // load coil, H
    parameter real rl   = 4.67     from (0:inf);   // load coil series loss (Q 11.5 at 2.44 GHz), ohm
    parameter real cl   = 32e-15   from [0:inf);   // load coil winding capacitance (15 GHz), F

    // ---- bias point of the fit (V, A) and the bias block's rail currents (A)
    parameter real vg0  = 0.38;                    // gate bias held by the replica loop (V(VG) at DC)
    parameter real vgs0 = 0.38;                    // M1's bias: vgs, vds, vsb at the fit's operating point
    parameter real vds0 = 0.30;
    parameter real vsb0 = 0.0;
    parameter real vddc0 = 0.30;                   // V(VDDC) at the pin at the fit's operating point
    parameter real ivddc = 0;                      // bias block's current from VDDC besides M1 (replica diode)
    parameter real ivddb = 0;                      // bias block's current from VDDB

    // ---- M1's drain current: sum of c_ijk x^i y^j z^k, x = vgs - vgs0, y = vds - vds0, z = vsb - vsb0 (A, V)
    parameter real c000 = 0, c100 = 0, c010 = 0, c001 = 0;
    parameter real c200 = 0, c020 = 0, c002 = 0, c110 = 0, c101 = 0, c011 = 0;
    parameter real c300 = 0, c030 = 0, c003 = 0, c210 = 0, c201 = 0, c120 = 0, c021 = 0, c102 = 0, c012 = 0;
    parameter real c111 = 0;

    // ---- fitted linear network at 2.44 GHz: capacitance (F) and loss conductance (S) of each branch
    parameter real cc   = 1e-12,  gcc = 0;         // C_C: input (primary's hot end) to gate
    parameter real cm   = 0.5e-12, gcm = 0;        // C_M and the input's wiring: input to ground
    parameter real rg   = 37.6e3  from (0:inf);    // R_G: gate to VG, ohm
    parameter real cgv  = 0;                       // gate to VG, across R_G
    parameter real cg   = 0,  gg  = 0;             // gate to ground
    parameter real cvg  = 30e-15;                  // VG to ground: the bias block, the replica's gate, wiring
    parameter real gvg  = 0.4e-3  from (0:inf);    //   (its loss conductance; vg0 sits behind it)
    parameter real cgs  = 0,  ggs = 0;             // gate to source
    parameter real cgd  = 0,  ggd = 0;             // gate to drain
    parameter real cds  = 0,  gds_l = 0;           // drain to source (the layout's and the banks')
    parameter real cs   = 0,  gs  = 0;             // source to ground: source bank at the code, Csb
    parameter real cd   = 0,  gd  = 0;             // drain to ground: C_LF, load bank at the code, Cdb
    parameter real cps  = 0,  gps = 0;             // input to source (coupling)
    parameter real cpd  = 0,  gpd = 0;             // input to drain (coupling)
    parameter real cpv  = 0,  gpv = 0;             // input to VG (coupling)
    parameter real csv  = 0,  gsv = 0;             // source to VG (coupling)
    parameter real cdv  = 0,  gdv = 0;             // drain to VG (coupling)
    parameter real cdec = 45.9e-12, gdec = 0;      // VDDC to ground: CDEC, its wiring, the replica diode's source
    // M1's non-reciprocal part, the antisymmetric half of the fitted admittance matrix: a current
    // (g + C d/dt) v(b) into node a, and the opposite, -(g + C d/dt) v(a), into node b
    parameter real agd = 0, acgd = 0;              // gate <- drain
    parameter real ags = 0, acgs = 0;              // gate <- source
    parameter real asd = 0, acsd = 0;              // source <- drain

    real ls, mk, rp, rs, cwp, cws;
    real x, y, z, id;
    real vp, vg, vs, vd, vv, vc;

    branch (RFIN, np) bp;      // primary winding
    branch (VSS, ns) bs;       // secondary winding, dot at its grounded end: antiphase
    branch (VDDC, nl) bl;      // load coil

    analog begin
        ls  = nt*nt*lp;
        mk  = kc*sqrt(lp*ls);
        rp  = `M_TWO_PI*fq*lp/qp;
        rs  = `M_TWO_PI*fq*ls/qs;
        cwp = 1.0/(`M_TWO_PI*fsr*`M_TWO_PI*fsr*lp);
        cws = 1.0/(`M_TWO_PI*fsr*`M_TWO_PI*fsr*ls);

        // transformer: v = L di/dt + M di'/dt for each winding
        V(bp) <+ ddt(lp*I(bp) + mk*I(bs));
        V(bs) <+ ddt(mk*I(bp) + ls*I(bs));
        I(np, VSS)   <+ V(np, VSS)/rp;
        I(RFIN, VSS) <+ cwp*ddt(V(RFIN, VSS));
        I(ns, S)     <+ V(ns, S)/rs;
        I(S, VSS)    <+ cws*ddt(V(S, VSS));

        // load coil
        V(bl) <+ ll*ddt(I(bl));
        I(nl, OUT)   <+ V(nl, OUT)/rl;
        I(VDDC, OUT) <+ cl*ddt(V(VDDC, OUT));

        // M1: the polynomial about the bias point; drain is OUT, bulk is VSS
        x = V(G, S) - vgs0;
        y = V(OUT, S) - vds0;
        z = V(S, VSS) - vsb0;
        id = c000 + c100*x + c010*y + c001*z
           + c200*x*x + c020*y*y + c002*z*z + c110*x*y + c101*x*z + c011*y*z
           + c300*x*x*x + c030*y*y*y + c003*z*z*z + c210*x*x*y + c201*x*x*z + c120*x*y*y + c021*y*y*z
           + c102*x*z*z + c012*y*z*z + c111*x*y*z;
        I(OUT, S) <+ id;

        // the fitted network, each branch linear about the bias point (no current there)
        vp  = V(RFIN, VSS);
        vg  = V(G, VSS) - vg0;
        vs  = V(S, VSS) - vsb0;
        vd  = V(OUT, VSS) - (vds0 + vsb0);
        vv  = V(VG, VSS) - vg0;
        vc  = V(VDDC, VSS) - vddc0;
        I(RFIN, G)   <+ gcc*(vp - vg) + cc*ddt(V(RFIN, G));
        I(RFIN, VSS) <+ gcm*vp + cm*ddt(vp);
        I(G, VG)     <+ V(G, VG)/rg + cgv*ddt(V(G, VG));
        I(G, VSS)    <+ gg*vg + cg*ddt(V(G, VSS));
        I(G, S)      <+ ggs*(vg - vs) + cgs*ddt(V(G, S));
        I(G, OUT)    <+ ggd*(vg - vd) + cgd*ddt(V(G, OUT));
        I(OUT, S)    <+ gds_l*(vd - vs) + cds*ddt(V(OUT, S));
        I(S, VSS)    <+ gs*vs + cs*ddt(V(S, VSS));
        I(OUT, VSS)  <+ gd*vd + cd*ddt(V(OUT, VSS));
        I(RFIN, S)   <+ gps*(vp - vs) + cps*ddt(V(RFIN, S));
        I(RFIN, OUT) <+ gpd*(vp - vd) + cpd*ddt(V(RFIN, OUT));
        I(RFIN, VG)  <+ gpv*(vp - vv) + cpv*ddt(V(RFIN, VG));
        I(S, VG)     <+ gsv*(vs - vv) + csv*ddt(V(S, VG));
        I(OUT, VG)   <+ gdv*(vd - vv) + cdv*ddt(V(OUT, VG));
        // the gate bias line: its admittance to ground, with the DC bias vg0 that the replica loop holds
        // behind it (a source vg0 in series with 1 / gvg, and cvg across), so VG is not an AC ground
        I(VG, VSS)   <+ gvg*vv + cvg*ddt(V(VG, VSS));
        // the decoupling at VDDC: the tank's RF return to ground inside the IP
        I(VDDC, VSS) <+ gdec*vc + cdec*ddt(V(VDDC, VSS));
        // non-reciprocal part: A_ab = (g + sC) into node a per volt at node b, and A_ba = -A_ab
        I(G, VSS)   <+ agd*vd + acgd*ddt(V(OUT, VSS));
        I(VSS, OUT) <+ agd*vg + acgd*ddt(V(G, VSS));
        I(G, VSS)   <+ ags*vs + acgs*ddt(V(S, VSS));
        I(VSS, S)   <+ ags*vg + acgs*ddt(V(G, VSS));
        I(S, VSS)   <+ asd*vd + acsd*ddt(V(OUT, VSS));
        I(VSS, OUT) <+ asd*vs + acsd*ddt(V(S, VSS));

        // the bias block's rail currents
        I(VDDC, VSS) <+ ivddc;
        I(VDDB, VSS) <+ ivddb;
    end
endmodule
