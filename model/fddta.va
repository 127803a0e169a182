//---------------------------------------------------------------------
// fddta.va  FDDTA model with the sinh transfer
//---------------------------------------------------------------------
`include "disciplines.vams"

module fddta_va(inpp, inpn, innp, innn, outp, outn, vddl, vss);
    inout inpp, inpn, innp, innn, outp, outn, vddl, vss;
    electrical inpp, inpn, innp, innn, outp, outn, vddl, vss;

    //----------------------------------------------------------------
    // Parameters
    //----------------------------------------------------------------
    // transfer
    parameter real gm   = 33.3e-9  from (0:inf);
    parameter real vs   = 0.163    from (0:inf);
    parameter real vos  = 0.0;

    // outputs
    parameter real go   = 0.18e-9;
    parameter real gcm  = 66e-9    from [0:inf);
    parameter real vcm  = 0.47;

    // ports
    parameter real cin  = 0.49e-12 from [0:inf);
    parameter real cout = 0.82e-12 from [0:inf);

    real isc, i1, i2, iod, vocm;

    analog begin
        //------------------------------------------------------------
        // Transfer
        //------------------------------------------------------------
        // Iop - Ion = Isc*[sinh((vd1 - vos)/Vs) - sinh(vd2/Vs)]
        isc = gm*vs;
        i1  = isc*sinh((V(inpp, inpn) - vos)/vs);
        i2  = isc*sinh(V(innp, innn)/vs);
        iod = i1 - i2;

        // A contribution flows into the model at its first node, so
        // the current delivered at each output is the negated value.
        I(outp, vss) <+ -0.5*iod;
        I(outn, vss) <+  0.5*iod;

        //------------------------------------------------------------
        // Output loads
        //------------------------------------------------------------
        // differential conductance, Iop - Ion = -go*(Voutp - Voutn)
        I(outp, outn) <+ 0.5*go*V(outp, outn);

        // The common-mode conductance sees only the mean of the two
        // outputs, since the self-connected and cross-coupled loads
        // cancel for a differential signal.
        vocm = 0.5*(V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ gcm*(vocm - vcm);
        I(outn, vss) <+ gcm*(vocm - vcm);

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
