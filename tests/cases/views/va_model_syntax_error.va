// Behavioural model of the 15-cell current-steering thermometer DAC, for simulations of the
// modulator loop that cannot afford the transistor-level array. Each input above vth steers one
// unit of current from OUTN to OUTP through a single pole of time constant tau, and every current
// scales with the reference current that IREF carries. The parameters are characterised on the
// extracted DAC by nascent-sizer va-model, which writes them into views/dac_va.spice.

`include "constants.vams"
`include "disciplines.vams"

module dac_va(d, outp, outn, iref, avdd, vddl, vss);
    inout [1:15] d;
    inout outp, outn, iref, avdd, vddl, vss;
    electrical [1:15] d;
    electrical outp, outn, iref, avdd, vddl, vss;

    // share of the 15 units steered to OUTP after the pole, 1 V for all of them
    electrical steered;

    // The defaults are the tt figures, rounded, and views/dac_va.spice sets every one of them.

    // logic threshold and width of the input switch
    parameter real vth = 0.9;
    parameter real vsmooth = 0.02 from (0:inf);

    // reference pin
    parameter real iref_nom = 20e-6 from (0:inf);
    parameter real viref = 1.24 from (0:inf);

    // output currents at iref_nom and vout
    parameter real iunit = 20.1e-6 from (0:inf);
    parameter real ifs_p = 310e-6 from (0:inf);
    parameter real ifs_n = 310e-6 from (0:inf);
    parameter real vout = 3.15;
    parameter real gunit = 50e-9 from [0:inf);

    // output capacitance to VSS and between the outputs
    parameter real cout = 80e-15 from [0:inf);
    parameter real cpn = 33e-15 from [0:inf);

    // settling time constant of the output current
    parameter real tau = 300e-12 from (0:inf);

    // bias current from AVDD
    parameter real ibias = 23e-6 from [0:inf);

    genvar k;
    real on, settled, scale;

    analog begin
        on = 0;
        for (k = 1; k <= 15; k = k + 1)
            on = on + 0.5 * (1 + tanh((V(d[k], vss) - vth) / vsmooth));

        // The state is kept between VSS and VSS + 1 V because the rails guard of the benches holds
        // every node, internal ones too, to the supplies.
        I(steered, vss) <+ V(steered, vss) - on / 15;
        I(steered, vss) <+ ddt(tau * V(steered, vss));
        settled = 15 * V(steered, vss);

        I(iref, vss) <+ V(iref, vss) * iref_nom / viref;
        scale = V(iref, vss) / viref;

        I(outp, vss) <+ scale * (ifs_p - (15 - settled) * iunit) + settled * gunit * (V(outp, vss) - vout);
        I(outn, vss) <+ scale * (ifs_n - settled * iunit) + (15 - settled) * gunit * (V(outn, vss) - vout);
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));
        I(outp, outn) <+ ddt(cpn * V(outp, outn))

        I(avdd, vss) <+ scale * ibias;
    end
endmodule
