`include "disciplines.vams"
`include "constants.vams"

// share of a thermometer line that is asserted (active low), smooth so that no event is needed
`define LOW(line) (1.0 / (1.0 + exp((V(line, vss) - threshold) / width)))

// weight of code j when the decoded code is k, for linear interpolation in dB
`define NEAR(j) max(0.0, 1.0 - abs(code - j))

module ingavar_model(rf_in, out_p, out_n, det, shunt_n0, shunt_n1, shunt_n2, shunt_n3, shunt_n4, shunt_n5,
                     shunt_n6, shunt_n7, shunt_n8, shunt_n9, shunt_n10, shunt_n11, det_en, en, vdd, vss);
    inout rf_in, out_p, out_n, det;
    input shunt_n0, shunt_n1, shunt_n2, shunt_n3, shunt_n4, shunt_n5;
    input shunt_n6, shunt_n7, shunt_n8, shunt_n9, shunt_n10, shunt_n11, det_en, en;
    inout vdd, vss;
    electrical rf_in, out_p, out_n, det, shunt_n0, shunt_n1, shunt_n2, shunt_n3, shunt_n4, shunt_n5;
    electrical shunt_n6, shunt_n7, shunt_n8, shunt_n9, shunt_n10, shunt_n11, det_en, en, vdd, vss;
    electrical noise_node, output_noise_node, det_state;

    // the defaults are the typical corner's, measured by the model bench on trim code 7

    // carrier, where the gain's phase is exact
    parameter real frequency = 433.92e6 from (0:inf);

    // input port, as a resistor and capacitor in parallel
    parameter real rin = 52.6543 from (0:inf);
    parameter real cin = 3.67455e-12 from [0:inf);

    // voltage gain from rf_in to the differential output per code, and its phase
    parameter real gain0_db = 19.0085, gain1_db = 16.9513, gain2_db = 14.887, gain3_db = 12.8316, gain4_db = 10.7776;
    parameter real gain5_db = 8.73701, gain6_db = 6.70268, gain7_db = 4.67406, gain8_db = 2.65418, gain9_db = 0.637392;
    parameter real gain10_db = -1.38935, gain11_db = -3.40399, gain12_db = -5.40419;
    parameter real phase0_deg = -56.7511, phase1_deg = -52.4351, phase2_deg = -49.1116, phase3_deg = -46.5439, phase4_deg = -44.547;
    parameter real phase5_deg = -42.9955, phase6_deg = -41.7618, phase7_deg = -40.7995, phase8_deg = -40.0501, phase9_deg = -39.4539;
    parameter real phase10_deg = -38.9798, phase11_deg = -38.6145, phase12_deg = -38.3269;

    // third-order coefficient at the input, in 1/V^2; it is negative for a compressing amplifier
    parameter real a3 = -83.123 from (-inf:0);

    // noise voltage densities in V/sqrt(Hz): at rf_in with a 50 ohm source, and across the outputs
    parameter real noise_density = 6.01155e-10 from [0:inf);
    parameter real output_noise_density = 1.71906e-09 from [0:inf);

    // output common mode
    parameter real output_level = 0.882272;

    // detector: det = V0 + K A^2 through one pole, A the differential output amplitude
    parameter real det_v0 = 0.368989;
    parameter real det_k = 18.8252;
    parameter real det_pole = 4.96971e+06 from (0:inf);

    real threshold, width, code, enabled, detecting;
    real gain_db, phase, vsat, vin, shaped, amplified, target;

    analog begin
        threshold = V(vdd, vss) / 2;
        width = 0.02;

        // decoded code and modes
        code = `LOW(shunt_n0) + `LOW(shunt_n1) + `LOW(shunt_n2) + `LOW(shunt_n3) + `LOW(shunt_n4) + `LOW(shunt_n5)
             + `LOW(shunt_n6) + `LOW(shunt_n7) + `LOW(shunt_n8) + `LOW(shunt_n9) + `LOW(shunt_n10) + `LOW(shunt_n11);
        enabled = 1.0 / (1.0 + exp((threshold - V(en, vss)) / width));
        detecting = 1.0 / (1.0 + exp((threshold - V(det_en, vss)) / width));

        // gain and phase at this code
        gain_db = gain0_db * `NEAR(0) + gain1_db * `NEAR(1) + gain2_db * `NEAR(2) + gain3_db * `NEAR(3)
                + gain4_db * `NEAR(4) + gain5_db * `NEAR(5) + gain6_db * `NEAR(6) + gain7_db * `NEAR(7)
                + gain8_db * `NEAR(8) + gain9_db * `NEAR(9) + gain10_db * `NEAR(10) + gain11_db * `NEAR(11)
                + gain12_db * `NEAR(12);
        phase = `M_PI / 180 * (phase0_deg * `NEAR(0) + phase1_deg * `NEAR(1) + phase2_deg * `NEAR(2)
              + phase3_deg * `NEAR(3) + phase4_deg * `NEAR(4) + phase5_deg * `NEAR(5) + phase6_deg * `NEAR(6)
              + phase7_deg * `NEAR(7) + phase8_deg * `NEAR(8) + phase9_deg * `NEAR(9) + phase10_deg * `NEAR(10)
              + phase11_deg * `NEAR(11) + phase12_deg * `NEAR(12));

        // input port and its noise
        I(rf_in, vss) <+ V(rf_in, vss) / rin + cin * ddt(V(rf_in, vss));
        I(noise_node, vss) <+ V(noise_node, vss);
        I(noise_node, vss) <+ white_noise(noise_density * noise_density, "input");
        I(output_noise_node, vss) <+ V(output_noise_node, vss);
        I(output_noise_node, vss) <+ white_noise(output_noise_density * output_noise_density, "output");

        // vsat tanh(v / vsat) = v + a3 v^3 + ..., so the compression has the third-order coefficient a3
        vsat = sqrt(-1 / (3 * a3));
        vin = V(rf_in, vss) + V(noise_node, vss);
        shaped = vsat * tanh(vin / vsat);

        // gain with its phase at the carrier, the quadrature part taken from the derivative
        amplified = enabled * pow(10, gain_db / 20)
               * (cos(phase) * shaped + sin(phase) / (2 * `M_PI * frequency) * ddt(shaped))
                  + enabled * V(output_noise_node, vss);
        V(out_p, vss) <+ enabled * output_level + amplified / 2;
        V(out_n, vss) <+ enabled * output_level - amplified / 2;

        // detector: a sine of amplitude A has a mean square of A^2 / 2
        target = enabled * detecting * (det_v0 + 2 * det_k * amplified * amplified);
        I(det_state, vss) <+ V(det_state, vss) - target;
        I(det_state, vss) <+ ddt(V(det_state, vss)) / (2 * `M_PI * det_pole);
        V(det, vss) <+ V(det_state, vss);
    end
endmodule
