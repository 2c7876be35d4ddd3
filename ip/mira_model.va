`include "constants.vams"
`include "disciplines.vams"

// VREFP as the converter sees it: the replica loop sets the main follower's
// gate, the follower and the decap hold the node against the CDAC's charge.
// Continuous time only, since OpenVAF builds cross, timer, transition,
// idtmod and absdelay wrongly.

module mira_model(vrefp, vrefn, vref_in, trim0, trim1, trim2, trim3, trim4, trim5, trim_half,
        fine_seg0, fine_seg1, fine_seg2, fine_seg3, fine_seg4,
        fine_div0, fine_div1, fine_div2, fine_div3, fine_div4, fine_div5, fine_div6, fine_div7, fine_div8, fine_div9, fine_div10, fine_div11, fine_div12, fine_div13, fine_div14, vnoise);
    inout vrefp, vrefn;
    input vref_in, trim0, trim1, trim2, trim3, trim4, trim5, trim_half, vnoise;
    input fine_seg0, fine_seg1, fine_seg2, fine_seg3, fine_seg4;
    input fine_div0, fine_div1, fine_div2, fine_div3, fine_div4, fine_div5, fine_div6, fine_div7, fine_div8, fine_div9, fine_div10, fine_div11, fine_div12, fine_div13, fine_div14;
    electrical vrefp, vrefn, vref_in, trim0, trim1, trim2, trim3, trim4, trim5, trim_half, vnoise;
    electrical fine_seg0, fine_seg1, fine_seg2, fine_seg3, fine_seg4;
    electrical fine_div0, fine_div1, fine_div2, fine_div3, fine_div4, fine_div5, fine_div6, fine_div7, fine_div8, fine_div9, fine_div10, fine_div11, fine_div12, fine_div13, fine_div14;
    electrical command, sense, plate;

    // residual offset and trim
    parameter real offset = 0.0;                 // VREFP - VREF_IN at the nominal code, V
    parameter real lsb = 1.0e-3 from (0:inf);    // VREFP step a trim code, V
    parameter integer nominal_code = 32;
    parameter real fine_lsb = 62.5e-6 from (0:inf); // VREFP step a fine code, V
    parameter integer fine_centre = 48;
    parameter real vlogic = 1.2 from (0:inf);    // logic high of the trim inputs, V

    // main follower and replica loop
    parameter real gm = 30e-3 from (0:inf);      // gm of the main follower, its body on its source, S
    parameter real tau_loop = 40e-9 from (0:inf); // replica loop's closed-loop time constant, s
    parameter real coupling = 0.0 from [0:1);    // share of a VREFP step that reaches G before the loop acts

    // decap
    parameter real cdecap = 2.0e-9 from (0:inf); // F
    parameter real rdecap = 0.1 from [0:inf);    // series resistance of straps and channel, ohm

    // noise as a current at VREFP, so that 1/gm turns it into the .noise spectrum
    parameter real noise_white = 0.0 from [0:inf);   // A^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf); // A^2 at 1 Hz

    real code, half, fine, level, gate;

    analog begin
        code = 0.5 * (1 + tanh((V(trim0) - vlogic / 2) / 0.05))
             + 1.0 * (1 + tanh((V(trim1) - vlogic / 2) / 0.05))
             + 2.0 * (1 + tanh((V(trim2) - vlogic / 2) / 0.05))
             + 4.0 * (1 + tanh((V(trim3) - vlogic / 2) / 0.05))
             + 8.0 * (1 + tanh((V(trim4) - vlogic / 2) / 0.05))
             + 16.0 * (1 + tanh((V(trim5) - vlogic / 2) / 0.05));
        half = 0.5 * (1 + tanh((V(trim_half) - vlogic / 2) / 0.05));

        // fine code: sixteen counts a full segment, one a divider branch
        fine = 8.0 * ((1 + tanh((V(fine_seg0) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_seg1) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_seg2) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_seg3) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_seg4) - vlogic / 2) / 0.05)))
             + 0.5 * ((1 + tanh((V(fine_div0) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div1) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div2) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div3) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div4) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div5) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div6) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div7) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div8) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div9) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div10) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div11) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div12) - vlogic / 2) / 0.05)) + (1 + tanh((V(fine_div13) - vlogic / 2) / 0.05))
             + (1 + tanh((V(fine_div14) - vlogic / 2) / 0.05)));
        level = V(vref_in) + offset + lsb * (code - nominal_code + 0.5 * half) + fine_lsb * (fine - fine_centre);

        // loop: G follows the level with tau_loop, and a step of VREFP
        // reaches G through the follower's gate capacitance until the
        // loop removes it
        I(command) <+ V(command) - level + tau_loop * ddt(V(command));
        I(sense) <+ V(sense) - V(vrefp) + tau_loop * ddt(V(sense));
        gate = V(command) + coupling * (V(vrefp) - V(sense)) + V(vnoise);

        // follower
        I(vrefn, vrefp) <+ gm * (gate - V(vrefp));

        // decap
        I(vrefp, plate) <+ V(vrefp, plate) / max(rdecap, 1e-6);
        I(plate, vrefn) <+ cdecap * ddt(V(plate, vrefn));

        I(vrefp, vrefn) <+ white_noise(noise_white, "white");
        I(vrefp, vrefn) <+ flicker_noise(noise_flicker, 1.0, "flicker");
    end
endmodule
