// LNA behavioural model
`include "constants.vams"
`include "disciplines.vams"

module lna_va(rfin, rfout, test, vss);
    inout rfin, rfout, test, vss;
    electrical rfin, rfout, test, vss;
    electrical tank;

    branch (rfin, vss) input_r;
    branch (tank, vss) load_r, load_l, load_c, drain;
    branch (tank, rfout) tap_c1;
    branch (rfout, vss) tap_c2, bleed;
    branch (test, vss) detector_r, detector_c;

    // trim code of the bias DAC, and the LOW_POWER pin
    (*type="instance"*) parameter real code = 8 from [0:15];
    (*type="instance"*) parameter integer low_power = 0 from [0:1];

    // input and transconductance
    parameter real rin = 50 from (0:inf);
    parameter real gm_nom = 50m from (0:inf);
    parameter real gm_exp = 0.5;
    parameter real gm_bend = 0;

    // compression, input-referred: cubic coefficient and sharpness of the knee
    parameter real a3_nom = 0 from [0:inf);
    parameter real a3_exp = 0;
    parameter real knee_nom = 10;
    parameter real knee_slope = 0;

    // tuned load and capacitive tap
    parameter real rt = 500 from (0:inf);
    parameter real lt = 6n from (0:inf);
    parameter real ct = 250f from (0:inf);
    parameter real c1 = 300f from (0:inf);
    parameter real c2 = 1p from (0:inf);
    parameter real rdc = 1M from (0:inf);

    // detector
    parameter real voff = 0.35;
    parameter real kdet = 2.5;
    parameter real rdet = 3k from (0:inf);
    parameter real cdet = 1p from (0:inf);

    real ratio, gm, a3, knee, vin;

    analog begin
        // bias current against code, halved in low-power mode
        ratio = (0.70 + 0.04*code)*(low_power ? 0.5 : 1.0);

        // gm's exponent against the current is gm_exp at the nominal current and
        // changes by gm_bend for each neper of current
        gm = gm_nom*pow(ratio, gm_exp + 0.5*gm_bend*ln(ratio));
        a3 = a3_nom*pow(ratio, a3_exp);
        knee = max(knee_nom + knee_slope*(ratio - 1), 0);

        // input resistance
        I(input_r) <+ V(input_r)/rin;

        // The law expands as vin - a3 vin^3 - (knee - 10)/4 a3^2 vin^5. It rises with
        // vin and is bounded for any knee above 0, so it needs no clamp.
        vin = V(input_r);
        I(drain) <+ gm*vin/pow(1 + 4*a3*vin*vin + knee*a3*a3*pow(vin, 4), 0.25);

        // parallel tank
        I(load_r) <+ V(load_r)/rt;
        V(load_l) <+ lt*ddt(I(load_l));
        I(load_c) <+ ddt(ct*V(load_c));

        // tap to RFOUT, with a DC path for the operating point
        I(tap_c1) <+ ddt(c1*V(tap_c1));
        I(tap_c2) <+ ddt(c2*V(tap_c2));
        I(bleed) <+ V(bleed)/rdc;

        // square-law detector and its filter
        I(detector_r) <+ (V(detector_r) - voff - kdet*V(rfout, vss)*V(rfout, vss))/rdet;
        I(detector_c) <+ ddt(cdet*V(detector_c));
    end
endmodule
