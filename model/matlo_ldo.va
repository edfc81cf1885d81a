`include "constants.vams"
`include "disciplines.vams"

module matlo_ldo(vin, vss, vref, vout);
    inout vin, vss, vref, vout;
    electrical vin, vss, vref, vout;
    electrical gate, fb;

    // error amplifier
    parameter real gm1 = 55e-6 from (0:inf);
    parameter real isource = 4e-6 from (0:inf);
    parameter real isink = 4e-6 from (0:inf);
    parameter real vos = 0.0;
    parameter real gout1 = 10e-9 from (0:inf);
    parameter real kvin = 1.0;
    parameter real cout1 = 0.1e-12 from [0:inf);
    parameter real vgate0 = 0.9;
    parameter real vin0 = 1.8;

    // miller capacitor
    parameter real cc = 32e-12 from (0:inf);

    // pass device
    parameter real ispec = 1e-3 from (0:inf);
    parameter real vth = 0.5;
    parameter real nvt = 0.04 from (0:inf);
    parameter real early = 10.0 from (0:inf);
    parameter real early_slope = 0.0;
    parameter real iref = 1e-3 from (0:inf);
    parameter real vsd0 = 0.6;
    parameter real vlinear = 0.02 from (0:inf);
    parameter real cgs = 2e-12 from [0:inf);
    parameter real cgd = 0.5e-12 from [0:inf);

    // divider at code 4 and output capacitor
    parameter real rdiv = 104e3 from (0:inf);
    parameter real beta = 0.41667 from (0:1);
    parameter real cout = 200e-12 from (0:inf);

    real vd, x, iota;
    real u, softplus, isat, va, ipass;

    analog begin
        // ota: transconductance with a smooth slew limit
        vd = V(fb, vss) - V(vref, vss) - vos;
        x = gm1 * vd;
        if (x > 0)
            iota = isource * tanh(x / isource);
        else
            iota = isink * tanh(x / isink);
        I(vss, gate) <+ iota;

        // ota output conductance, whose open-circuit voltage follows vin by kvin
        I(gate, vss) <+ gout1 * (V(gate, vss) - vgate0 - kvin * (V(vin, vss) - vin0));
        I(gate, vss) <+ cout1 * ddt(V(gate, vss));

        // miller capacitor from vout to the pass gate
        I(vout, gate) <+ cc * ddt(V(vout, gate));

        // pass pmos: ekv interpolation in vsg, early voltage a power of its current
        u = (V(vin, gate) - vth) / (2.0 * nvt);
        if (u > 0)
            softplus = u + ln(1.0 + exp(-u));
        else
            softplus = ln(1.0 + exp(u));
        isat = ispec * softplus * softplus;
        // the floor keeps the power law finite with the device off
        va = early * pow((isat + 1e-9) / iref, early_slope);
        ipass = isat * (1.0 + (V(vin, vout) - vsd0) / va) * tanh(V(vin, vout) / vlinear);
        I(vin, vout) <+ ipass;
        I(vin, gate) <+ cgs * ddt(V(vin, gate));
        I(gate, vout) <+ cgd * ddt(V(gate, vout));

        // divider and output capacitor
        I(vout, fb) <+ V(vout, fb) / (rdiv * (1.0 - beta));
        I(fb, vss) <+ V(fb, vss) / (rdiv * beta);
        I(vout, vss) <+ cout * ddt(V(vout, vss));
    end
endmodule
