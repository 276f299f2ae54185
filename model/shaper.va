`include "constants.vams"
`include "disciplines.vams"

module shaper(in, out, vbl);
    inout in, out, vbl;
    electrical in, out, vbl;
    electrical input_filtered, pz, lp_amplifier, lp, sk_middle, sk_input, sk, buffered, buffered_rate;

    // pole-zero stage
    parameter real gain_pz = 0.03 from (0:inf);
    parameter real tau_zero = 1e-6 from (0:inf);
    parameter real tau_pole = 30e-9 from (0:inf);
    parameter real tau_input = 7e-9 from (0:inf);

    // first-order stage
    parameter real gain_lp = 2.0 from (0:inf);
    parameter real tau_lp = 30e-9 from (0:inf);
    parameter real tau_amplifier_lp = 2e-9 from (0:inf);

    // sallen-key stage
    parameter real gain_sk = 1.0 from (0:inf);
    parameter real f0_sk = 6e6 from (0:inf);
    parameter real q_sk = 0.69 from (0:inf);
    parameter real tau_follower = 2e-9 from [0:inf);
    parameter real tau_feedthrough = 2e-9 from [0:inf);

    // buffer
    parameter real gain_buffer = 2.08 from (0:inf);
    parameter real f0_buffer = 27e6 from (0:inf);
    parameter real q_buffer = 0.7 from (0:inf);
    parameter real tau_lead = 1e-9 from [0:inf);

    // output swing and baseline
    parameter real out_high = 1.45;
    parameter real out_low = 0.35;
    parameter real knee = 0.02 from (0:inf);
    parameter real offset = 0.0;

    real w0_sk, tau21, tau22, w0_buffer, unclamped;

    // softplus without overflow: max(x, 0) + ln(1 + exp(-|x|))
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
        end
    endfunction

    analog begin
        // Every internal node is a state held by a unit conductance, so the
        // current into it is its equation, set to zero by the simulator.
        w0_sk = 2 * `M_PI * f0_sk;
        tau21 = 2 * q_sk / w0_sk;
        tau22 = 1 / (2 * q_sk * w0_sk);
        w0_buffer = 2 * `M_PI * f0_buffer;

        // input pole of rs against cpz
        I(input_filtered) <+ V(input_filtered) - V(in, vbl) + tau_input * ddt(V(input_filtered));

        // zero and pole, inverting
        I(pz) <+ V(pz) + tau_pole * ddt(V(pz))
                 + gain_pz * (V(input_filtered) + tau_zero * ddt(V(input_filtered)));

        // first-order low-pass, inverting, and its amplifier's own pole
        I(lp_amplifier) <+ V(lp_amplifier) + tau_lp * ddt(V(lp_amplifier)) + gain_lp * V(pz);
        I(lp) <+ V(lp) + tau_amplifier_lp * ddt(V(lp)) - V(lp_amplifier);

        // sallen-key pair, currents times r21 = r22
        I(sk_middle) <+ (V(sk_middle) - V(lp)) + (V(sk_middle) - V(sk_input))
                        + tau21 * ddt(V(sk_middle) - V(sk));
        I(sk_input) <+ (V(sk_input) - V(sk_middle)) + tau22 * ddt(V(sk_input));

        // follower as a transconductor into its load, currents over gm
        I(sk) <+ (V(sk) - gain_sk * V(sk_input)) + tau_follower * ddt(V(sk))
                 + tau_feedthrough * ddt(V(sk) - V(sk_middle));

        // buffer gain with its closed-loop pole pair and lead
        I(buffered) <+ ddt(V(buffered)) / w0_buffer - V(buffered_rate);
        I(buffered_rate) <+ ddt(V(buffered_rate)) / w0_buffer + V(buffered) + V(buffered_rate) / q_buffer
                            - gain_buffer * (V(sk) + tau_lead * ddt(V(sk)));

        // output swing as soft limits
        unclamped = V(vbl) + offset + V(buffered);
        V(out) <+ unclamped - knee * softplus((unclamped - out_high) / knee)
                 + knee * softplus((out_low - unclamped) / knee);
    end
endmodule
