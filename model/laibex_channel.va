`include "constants.vams"
`include "disciplines.vams"

module laibex_channel(inp, inn, out, vcm, settle, vdd, vss);
    inout inp, inn, out, vcm, settle, vdd, vss;
    electrical inp, inn, out, vcm, settle, vdd, vss;
    electrical noise, low, band;

    // BAND
    parameter real gain_db = 40.0;                  // midband, dB
    parameter real f_low = 0.1 from (0:inf);        // lower pole, Hz
    parameter real f_high = 30e3 from (0:inf);      // upper pole, Hz

    // INPUT-REFERRED NOISE
    parameter real white = 1e-16 from [0:inf);      // V^2/Hz
    parameter real flicker = 1e-14 from [0:inf);    // V^2/Hz at 1 Hz
    parameter real junction = 0 from [0:inf);       // V^2/Hz at 1 Hz, falls as 1/f^2

    // SUPPLY
    parameter real supply_coupling = 0;             // input-referred, V/V, signed
    parameter real idd = 15e-6 from [0:inf);        // A

    // INPUT CAPACITANCE MATRIX
    // The positive summing node follows inp through C1, so inp alone sees
    // little, while inn drives C1 against that node. The currents return to
    // vss, because in the channel the output stage sinks them, and a return
    // into vcm would move vcm through its source resistance.
    parameter real c_pp = 0.5e-12;                  // F
    parameter real c_pn = 0;
    parameter real c_np = -20e-12;
    parameter real c_nn = 20e-12;

    // SETTLE
    // While settle is high the output sits at vcm and the lower pole moves up
    // to f_settle, so the input capacitors take the electrode offset.
    parameter real f_settle = 100e3 from (0:inf);   // Hz
    parameter real settle_slope = 40 from (0:inf);  // 1/V, of the logic threshold at vdd/2

    real gain, held, signal;

    // TRANSFER
    // out - vcm = (1 - held) gain HP(s) LP(s) (v(inp, inn) + noise + supply_coupling v(vdd, vss))
    // HP(s) = s / (s + 2 pi (f_low + held f_settle)),  LP(s) = 1 / (1 + s / (2 pi f_high))
    // noise density = white + flicker / f + junction / f^2
    // Each parameter holds at one corner with a 10 pF load, as the model bench measures it.
    analog begin
        gain = pow(10, gain_db/20);
        held = 1/(1 + exp(-settle_slope*(V(settle, vss) - V(vdd, vss)/2)));

        // INPUTS AND SUPPLY
        I(inp, vss) <+ ddt(c_pp*V(inp, vcm) + c_pn*V(inn, vcm));
        I(inn, vss) <+ ddt(c_np*V(inp, vcm) + c_nn*V(inn, vcm));
        I(vdd, vss) <+ idd;

        // noise voltage across one ohm
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(white, "white");
        I(noise) <+ flicker_noise(flicker, 1, "flicker");
        I(noise) <+ flicker_noise(junction, 2, "junction");

        signal = V(inp, inn) + V(noise) + supply_coupling*V(vdd, vss);

        // LOWER POLE
        // low is the signal's low-pass part, and the band keeps the rest
        I(low) <+ ddt(V(low)) - `M_TWO_PI*(f_low + held*f_settle)*(signal - V(low));

        // UPPER POLE
        I(band) <+ ddt(V(band)) - `M_TWO_PI*f_high*(gain*(signal - V(low)) - V(band));

        // OUTPUT
        // An ideal source, because the parameters already hold the 10 pF load.
        V(out, vcm) <+ (1 - held)*V(band);
    end
endmodule
