// xo32k as seen from XIN and XOUT: the split-tail pair with its own gate, source and
// common-mode nodes, the amplitude regulator and the tail filter. Every parameter is
// fitted by benches/model.py to block simulations at the bench's corner, at the nominal
// code of TRIM. The trim bank enters as its change on each pin against that code.
`include "disciplines.vams"
`include "constants.vams"

// TAIL is the tail filter's state, 1 V for each nA of a tail half. It is a terminal
// so that a bench can preset it with .ic, as the steady bench presets Cf, because
// ngspice takes no initial condition on an inner node of a compiled model.
module xo32k_model(XIN, XOUT, EN, DRIVE, TAIL);
    inout XIN, XOUT, TAIL;
    input EN, DRIVE;
    electrical XIN, XOUT, EN, DRIVE, TAIL;
    electrical g1, g2, s1, s2, cm;
    electrical b1a, b1b, b2a, b2b;      // inner nodes of the gate-bias lines
    electrical a1a, a1b, a2a, a2b;      // inner nodes of the averaging lines
    electrical hold;

    // pair
    parameter real is_spec = 1e-7 from (0:inf);
    parameter real vt0 = 0.5;
    parameter real n = 1.2 from (0:inf);
    parameter real m = 1.3 from (0:inf);
    parameter real lam = 0 from [0:inf);

    // gate bias, res_xhigh_po with its own capacitance
    parameter real rb = 20e6 from (0:inf);
    parameter real crb = 0.5e-12 from [0:inf);

    // capacitances, source coupling and pin losses
    parameter real cc = 2e-12 from [0:inf);
    parameter real cg = 0.1e-12 from [0:inf);
    parameter real cgs = 0.01e-12 from [0:inf);
    parameter real cgd = 0.01e-12 from [0:inf);
    parameter real csb = 0.5e-12 from [0:inf);
    parameter real gsb = 0 from [0:inf);
    parameter real vs0 = 0.5;
    parameter real cs = 9.5e-12 from [0:inf);
    parameter real rs = 4e6 from (0:inf);
    parameter real cd = 12e-12 from [0:inf);
    parameter real gd = 0 from [0:inf);
    parameter real cx = 0 from [0:inf);
    parameter real gx = 0 from [0:inf);

    // trim bank against the nominal code, on each pin
    parameter real cbank_xin = 0;
    parameter real cbank_xout = 0;
    parameter real gbank_xin = 0;
    parameter real gbank_xout = 0;

    // common mode: averaging lines, bypass and the loads' loop
    parameter real ravg = 40e6 from (0:inf);
    parameter real cravg = 1e-12 from [0:inf);
    parameter real cbyp = 1e-12 from [0:inf);
    parameter real ccm = 0.1e-12 from [0:inf);
    parameter real vcm0 = 1.1;
    parameter real vload = 0.1 from (0:inf);
    parameter real iload0 = 160e-9 from (0:inf);

    // tail: mirror of the reference, filtered
    parameter real mirror = 8 from (0:inf);
    parameter real tau_tail = 0.3e-3 from (0:inf);

    // regulator: exponential-average detector and boost comparator
    parameter real ibase = 10e-9 from [0:inf);
    parameter real iboost = 10e-9 from [0:inf);
    parameter real h0 = 0.1;
    parameter real nc = 1.3 from (0:inf);
    parameter real nf = 1.3 from (0:inf);
    parameter real hold_rate = 1e3 from (0:inf);
    parameter real ven = 0.9;

    // boost comparator with DRIVE high
    parameter real iboost_drive = 20e-9 from [0:inf);
    parameter real h0_drive = 0.1;
    parameter real nc_drive = 1.3 from (0:inf);

    real ut, id1, id2, vc, iload, ihalf, boost, iref, en, drive, d1, d2;

    analog function real ekv;
        input v, ut;
        real v, ut, x;
        begin
            // clamped so that a wild Newton step can't overflow
            x = ln(1 + exp(min(v/(2*ut), 80)));
            ekv = x*x;
        end
    endfunction

    // Vds above a soft knee at zero, so that the drain's pull never turns the current round
    analog function real swing;
        input vds;
        real vds;
        begin
            swing = 0.05*ln(1 + exp(min(vds/0.05, 80)));
        end
    endfunction

    analog begin
        ut = $vt;
        vc = V(cm);

        // pair: EKV with gms = n gm, the gate slope m and the drain's pull
        id1 = is_spec*(ekv((V(g1) - vt0 - n*V(s1))/m, ut) - ekv((V(g1) - vt0 - n*V(XIN))/m, ut))
            *(1 + lam*swing(V(XIN, s1)));
        id2 = is_spec*(ekv((V(g2) - vt0 - n*V(s2))/m, ut) - ekv((V(g2) - vt0 - n*V(XOUT))/m, ut))
            *(1 + lam*swing(V(XOUT, s2)));
        I(XIN, s1) <+ id1;
        I(XOUT, s2) <+ id2;

        // gate bias lines, three sections each
        I(XIN, b1a) <+ V(XIN, b1a)*3/rb;
        I(b1a, b1b) <+ V(b1a, b1b)*3/rb;
        I(b1b, g1) <+ V(b1b, g1)*3/rb;
        I(XOUT, b2a) <+ V(XOUT, b2a)*3/rb;
        I(b2a, b2b) <+ V(b2a, b2b)*3/rb;
        I(b2b, g2) <+ V(b2b, g2)*3/rb;
        I(XIN) <+ ddt(V(XIN))*crb/6;
        I(b1a) <+ ddt(V(b1a))*crb/3;
        I(b1b) <+ ddt(V(b1b))*crb/3;
        I(g1) <+ ddt(V(g1))*crb/6;
        I(XOUT) <+ ddt(V(XOUT))*crb/6;
        I(b2a) <+ ddt(V(b2a))*crb/3;
        I(b2b) <+ ddt(V(b2b))*crb/3;
        I(g2) <+ ddt(V(g2))*crb/6;

        // cross-coupling and gate capacitances
        I(XIN, g2) <+ cc*ddt(V(XIN, g2));
        I(XOUT, g1) <+ cc*ddt(V(XOUT, g1));
        I(g1) <+ cg*ddt(V(g1));
        I(g2) <+ cg*ddt(V(g2));
        I(g1, s1) <+ cgs*ddt(V(g1, s1));
        I(g2, s2) <+ cgs*ddt(V(g2, s2));
        I(g1, XIN) <+ cgd*ddt(V(g1, XIN));
        I(g2, XOUT) <+ cgd*ddt(V(g2, XOUT));

        // split tail and source coupling
        ihalf = V(TAIL)*1e-9;
        I(s1) <+ ihalf;
        I(s2) <+ ihalf;
        I(s1) <+ csb*ddt(V(s1)) + gsb*(V(s1) - vs0);
        I(s2) <+ csb*ddt(V(s2)) + gsb*(V(s2) - vs0);

        // junction leakage, which holds the sources while EN is low and the tail is off
        I(s1) <+ 1e-12*V(s1);
        I(s2) <+ 1e-12*V(s2);
        I(s1, s2) <+ cs*ddt(V(s1, s2)) + V(s1, s2)/rs;

        // pins
        I(XIN) <+ cd*ddt(V(XIN)) + gd*(V(XIN) - vcm0);
        I(XOUT) <+ cd*ddt(V(XOUT)) + gd*(V(XOUT) - vcm0);
        I(XIN, XOUT) <+ cx*ddt(V(XIN, XOUT)) + gx*V(XIN, XOUT);

        // trim bank. Its loss acts on the pins' difference alone, because the plates pass
        // no DC, and a change of loss below zero as a conductance to a fixed level would
        // leave the disabled pins without an operating point.
        I(XIN) <+ cbank_xin*ddt(V(XIN)) + gbank_xin*V(XIN, XOUT)/2;
        I(XOUT) <+ cbank_xout*ddt(V(XOUT)) + gbank_xout*V(XOUT, XIN)/2;

        // averaging lines with their bypass
        I(XIN, a1a) <+ V(XIN, a1a)*3/ravg;
        I(a1a, a1b) <+ V(a1a, a1b)*3/ravg;
        I(a1b, cm) <+ V(a1b, cm)*3/ravg;
        I(XOUT, a2a) <+ V(XOUT, a2a)*3/ravg;
        I(a2a, a2b) <+ V(a2a, a2b)*3/ravg;
        I(a2b, cm) <+ V(a2b, cm)*3/ravg;
        I(XIN) <+ ddt(V(XIN))*cravg/6;
        I(a1a) <+ ddt(V(a1a))*cravg/3;
        I(a1b) <+ ddt(V(a1b))*cravg/3;
        I(XOUT) <+ ddt(V(XOUT))*cravg/6;
        I(a2a) <+ ddt(V(a2a))*cravg/3;
        I(a2b) <+ ddt(V(a2b))*cravg/3;
        I(cm) <+ ddt(V(cm))*(ccm + cravg/3);
        I(XIN, cm) <+ cbyp*ddt(V(XIN, cm));
        I(XOUT, cm) <+ cbyp*ddt(V(XOUT, cm));

        // loads, set by the common-mode loop
        iload = iload0*limexp((vcm0 - vc)/vload);
        I(XIN) <+ -iload;
        I(XOUT) <+ -iload;

        // detector: hold follows the exponential average of the pins
        d1 = (V(XIN) - vc - V(hold))/(nf*ut);
        d2 = (V(XOUT) - vc - V(hold))/(nf*ut);
        I(hold) <+ 1e-9*(ddt(V(hold)) - hold_rate*((limexp(d1) + limexp(d2))/2 - 1));

        // boost comparator, its own in each mode of DRIVE, and the tail filter
        en = 1/(1 + limexp((ven - V(EN))/0.02));
        drive = 1/(1 + limexp((ven - V(DRIVE))/0.02));
        boost = (1 - drive)*iboost/(1 + limexp((V(hold) - h0)/(nc*ut)))
            + drive*iboost_drive/(1 + limexp((V(hold) - h0_drive)/(nc_drive*ut)));
        iref = en*(ibase + boost);
        I(TAIL) <+ 1e-9*(tau_tail*ddt(V(TAIL)) + V(TAIL) - mirror*iref*1e9);
    end
endmodule
