// Signal path of the Runeye front end, from photocurrent to the differential output.

`include "constants.vams"
`include "disciplines.vams"

module runeye_fe(in_sig, outp, outn, d0, d1, d2, d3, d4, d5, f0, f1, f2, round_coarse, round_fine, vss);
    inout in_sig, outp, outn;
    input d0, d1, d2, d3, d4, d5, f0, f1, f2, round_coarse, round_fine;
    inout vss;
    electrical in_sig, outp, outn, d0, d1, d2, d3, d4, d5, f0, f1, f2, round_coarse, round_fine, vss;
    electrical sense;                        // input after the series noise voltage
    electrical rate, out_diff;               // pole pair state: dy/dt and y

    // INPUT
    parameter real rin = 140 from (0:inf);             // input resistance, ohm
    parameter real vin = 0.7;                          // input level, V

    // TRANSIMPEDANCE AND POLES
    parameter real tz = 3700;                          // low-frequency transimpedance, ohm
    parameter real pole_freq = 600e6 from (0:inf);     // natural frequency of the pole pair, Hz
    parameter real pole_q = 0.6 from (0:inf);          // quality factor of the pole pair
    parameter real zero_freq = 0 from [0:inf);         // left-half-plane zero, Hz, 0 for none

    // OUTPUT
    parameter real out_cm = 1.1;                       // output common mode, V
    parameter real swing_limit = 1 from (0:inf);       // differential compression, V

    // TRIM
    parameter real offset_mid = 0;                     // differential output at coarse 32, fine 3, V
    parameter real step = 0;                           // output change per coarse code, V
    parameter real fine_step = 0;                      // output change per fine code, V
    parameter real round_coarse_step = 0;              // output change from the coarse rounding unit, V
    parameter real round_fine_step = 0;                // output change from the fine rounding unit, V
    parameter real logic_threshold = 0.9;              // code and rounding inputs, V
    parameter real logic_width = 0.02 from (0:inf);    // smoothing of the code decode, V

    // INPUT-REFERRED NOISE
    parameter real noise_white = 0 from [0:inf);       // white current density, A/sqrt(Hz)
    parameter real flicker_corner = 0 from [0:inf);    // where flicker equals white, Hz
    parameter real noise_voltage = 0 from [0:inf);     // series white voltage density, V/sqrt(Hz)

    real code, fine, round_coarse_on, round_fine_on, drive, w0, tau_zero;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // CODE DECODE
        code = level(V(d0, vss), logic_threshold, logic_width)
             + 2 * level(V(d1, vss), logic_threshold, logic_width)
             + 4 * level(V(d2, vss), logic_threshold, logic_width)
             + 8 * level(V(d3, vss), logic_threshold, logic_width)
             + 16 * level(V(d4, vss), logic_threshold, logic_width)
             + 32 * level(V(d5, vss), logic_threshold, logic_width);
        fine = level(V(f0, vss), logic_threshold, logic_width)
             + 2 * level(V(f1, vss), logic_threshold, logic_width)
             + 4 * level(V(f2, vss), logic_threshold, logic_width);
        round_coarse_on = level(V(round_coarse, vss), logic_threshold, logic_width);
        round_fine_on = level(V(round_fine, vss), logic_threshold, logic_width);

        // INPUT STAGE
        V(in_sig, sense) <+ white_noise(noise_voltage * noise_voltage, "voltage");
        I(sense, vss) <+ (V(sense, vss) - vin) / rin;
        I(sense, vss) <+ white_noise(noise_white * noise_white, "white");
        I(sense, vss) <+ flicker_noise(noise_white * noise_white * flicker_corner, 1, "flicker");

        // TRANSIMPEDANCE, ZERO AND TRIM OFFSET
        tau_zero = (zero_freq > 0) ? 1 / (`M_TWO_PI * zero_freq) : 0;
        drive = tz * (V(sense, vss) - vin) / rin + tau_zero * tz * ddt(V(sense, vss)) / rin
              + offset_mid + step * (code - 32) + fine_step * (fine - 3)
              + round_coarse_step * round_coarse_on + round_fine_step * round_fine_on;

        // POLE PAIR
        // y + y'/(w0 q) + y''/w0^2 = drive, with both states as node voltages on 1 S
        w0 = `M_TWO_PI * pole_freq;
        I(rate) <+ V(rate) - ddt(V(out_diff));
        I(out_diff) <+ V(out_diff) + ddt(V(out_diff)) / (w0 * pole_q) + ddt(V(rate)) / (w0 * w0) - drive;

        // DIFFERENTIAL OUTPUT
        // The gain stage compresses large swings, so the output follows a tanh of the
        // linear response with the same small-signal gain.
        V(outp, vss) <+ out_cm + 0.5 * swing_limit * tanh(V(out_diff) / swing_limit);
        V(outn, vss) <+ out_cm - 0.5 * swing_limit * tanh(V(out_diff) / swing_limit);
    end
endmodule
