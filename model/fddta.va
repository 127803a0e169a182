//---------------------------------------------------------------------
// fddta.va  FDDTA model with the sinh transfer and its rail
//---------------------------------------------------------------------
`include "disciplines.vams"

module fddta_va(inpp, inpn, innp, innn, outp, outn, vddl, vss);
    inout inpp, inpn, innp, innn, outp, outn, vddl, vss;
    electrical inpp, inpn, innp, innn, outp, outn, vddl, vss;

    //----------------------------------------------------------------
    // Parameters
    //----------------------------------------------------------------
    // transfer at the fitted rail vddl0
    parameter real gm    = 33.3e-9  from (0:inf);
    parameter real n     = 3.15     from (0:inf);
    parameter real vos   = 0.0;
    parameter real kcm   = 0.0;
    parameter real ilim  = 1e-6     from (0:inf);

    // rail
    parameter real vddl0 = 1.34     from (0:inf);
    parameter real vg    = 0.1      from (0:inf);
    parameter real idd0  = 0.0      from [0:inf);
    parameter real vgd   = 0.1      from (0:inf);

    // outputs
    parameter real go    = 0.18e-9;
    parameter real gcm   = 66e-9    from [0:inf);
    parameter real vcm   = 0.47;
    parameter real dvcm  = 0.0;
    parameter real gmc   = 0.0;
    parameter real e2    = 0.0;
    parameter real e2o   = 0.0;
    parameter real veven = 0.3      from (0:inf);

    // ports
    parameter real cin   = 0.49e-12 from [0:inf);
    parameter real cout  = 0.82e-12 from [0:inf);

    analog function real even;
        input x;
        real x;
        even = x*x/(1 + x*x/(veven*veven));
    endfunction

    real vs, rail, scale, trip, vc1, vc2, vd1, vd2, isc1, isc2, law, knee, iod, ioc, vocm;

    analog begin
        //------------------------------------------------------------
        // Rail
        //------------------------------------------------------------
        // Every current of the weak-inversion inverters follows the rail
        // exponentially, and the trip point follows it linearly. The
        // currents bottom out at a thousandth of their working level, so
        // that the outputs never float while the rail is down.
        rail  = V(vddl, vss);
        scale = (limexp((rail - vddl0)/vg) + 1e-3)/1.001;
        trip  = vcm + dvcm*(rail - vddl0);
        I(vddl, vss) <+ idd0*limexp((rail - vddl0)/vgd);

        //------------------------------------------------------------
        // Transfer
        //------------------------------------------------------------
        // Iop - Ion = Isc*[sinh((vd1 - vos)/Vs) - sinh(vd2/Vs)], with
        // Vs = 2 n UT. Each port's Isc moves with its input common mode,
        // exponentially so that it never changes sign far from the trip
        // point, as at power-up.
        vs   = 2*n*$vt;
        vd1  = V(inpp, inpn) - vos;
        vd2  = V(innp, innn);
        vc1  = 0.5*(V(inpp, vss) + V(inpn, vss)) - trip;
        vc2  = 0.5*(V(innp, vss) + V(innn, vss)) - trip;
        isc1 = gm*vs*scale*limexp(kcm*vc1);
        isc2 = gm*vs*scale*limexp(kcm*vc2);

        // The sinh runs through limexp, so that Newton's trial steps cannot
        // overflow, and bends over to the strings' overload current. A
        // fourth-order knee leaves the small-signal cubic, and so the THD,
        // alone.
        law = 0.5*isc1*(limexp(vd1/vs) - limexp(-vd1/vs))
            - 0.5*isc2*(limexp(vd2/vs) - limexp(-vd2/vs));
        knee = law*law/(ilim*scale*ilim*scale);
        iod = law/sqrt(sqrt(1 + knee*knee));

        // common-mode current, even in each port's input and in the
        // output pair through the loads; the even parts bend over beyond
        // veven, which keeps large swings at power-up from driving the
        // nodes' common mode without bound
        ioc = scale*(gmc*(vc1 + vc2) + e2*(even(vd1) + even(vd2)) + e2o*even(V(outp, outn)));

        // A contribution flows into the model at its first node, so
        // the current delivered at each output is the negated value.
        I(outp, vss) <+ -0.5*iod - 0.5*ioc;
        I(outn, vss) <+  0.5*iod - 0.5*ioc;

        //------------------------------------------------------------
        // Output loads
        //------------------------------------------------------------
        // differential conductance, Iop - Ion = -go*(Voutp - Voutn)
        I(outp, outn) <+ 0.5*go*scale*V(outp, outn);

        // The common-mode conductance sees only the mean of the two
        // outputs, since the self-connected and cross-coupled loads
        // cancel for a differential signal.
        vocm = 0.5*(V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ gcm*scale*(vocm - trip);
        I(outn, vss) <+ gcm*scale*(vocm - trip);

        //------------------------------------------------------------
        // Port capacitances
        //------------------------------------------------------------
        I(inpp, vss) <+ cin*ddt(V(inpp, vss));
        I(inpn, vss) <+ cin*ddt(V(inpn, vss));
        I(innp, vss) <+ cin*ddt(V(innp, vss));
        I(innn, vss) <+ cin*ddt(V(innn, vss));
        I(outp, vss) <+ cout*ddt(V(outp, vss));
        I(outn, vss) <+ cout*ddt(V(outn, vss));
    end
endmodule
