// Behavioural model of the lerret-tank LNA input, parameters fitted per corner by benches/model.py

`include "constants.vams"
`include "disciplines.vams"

module lerret_tank(rfin, out, vdd, vss, en, trim1, trim0, iref);
    inout rfin, out, vdd, vss, en, trim1, trim0, iref;
    electrical rfin, out, vdd, vss, en, trim1, trim0, iref;
    electrical series, gate;

    branch (rfin, vss) input_pad;
    branch (rfin, series) input_rl;
    branch (series, gate) input_l;
    branch (gate, vss) input_c;
    branch (vdd, out) load_rc;
    branch (vdd, out) load_l;

    // INPUT NETWORK
    parameter real cpad = 0 from [0:inf);           // pad to VSS, ahead of the series R, L and C
    parameter real rin = 50 from (0:inf);
    parameter real lin = 5e-9 from (0:inf);
    parameter real cin = 1e-12 from (0:inf);

    // TRANSCONDUCTANCE
    parameter real gm = 30e-3 from (0:inf);
    parameter real isat = 5e-3 from (0:inf);
    parameter real idd = 7e-3 from [0:inf);

    // OUTPUT PARALLEL NETWORK
    parameter real rout = 200 from (0:inf);
    parameter real lout = 10e-9 from (0:inf);
    parameter real cout = 300e-15 from [0:inf);

    // BIAS PIN
    parameter real riref = 6e3 from (0:inf);        // the replica diode as a resistor at 100 uA

    // LOGIC PINS
    localparam real en_width = 0.05;                // V, soft enable threshold at half the supply
    localparam real rlogic = 1e9;                   // CMOS inputs

    real enable;

    analog begin
        // ENABLE
        enable = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));

        // INPUT: PAD CAPACITANCE, SERIES R, L AND THE GATE CAPACITANCE
        I(input_pad) <+ cpad * ddt(V(input_pad));
        V(input_rl) <+ rin * I(input_rl);
        V(input_l) <+ lin * ddt(I(input_l));
        I(input_c) <+ cin * ddt(V(input_c));

        // DRAIN CURRENT WITH TANH COMPRESSION
        I(out, vss) <+ enable * (idd + isat * tanh(gm * V(input_c) / isat));

        // OUTPUT: PARALLEL R, L AND C TO VDD
        I(load_rc) <+ V(load_rc) / rout + cout * ddt(V(load_rc));
        V(load_l) <+ lout * ddt(I(load_l));

        // BIAS AND LOGIC PINS
        I(iref, vss) <+ V(iref, vss) / riref;
        I(en, vss) <+ V(en, vss) / rlogic;
        I(trim1, vss) <+ V(trim1, vss) / rlogic;
        I(trim0, vss) <+ V(trim0, vss) / rlogic;
    end
endmodule
