// Switched-capacitor integrator of the model: charge conservation on each summing node with the OTA's own DC curve.
`timescale 1ns / 1ps

module integrator #(parameter string PREFIX = "int1", parameter int POINTS = 41) (
    input  logic clk,              // rising edge ends phase 2
    input  logic transfer,         // the phase 2 that ends integrated
    input  logic reset,            // the phase 2 that ends was a reset
    input  logic noisy,            // add the sampled thermal noise
    input  real  in_p,             // sampled input a side, V from VCM
    input  real  in_n,
    input  real  charge_p,         // DAC charge a side, C times (bottom plate - VCM)
    input  real  charge_n,
    input  real  dac_p,            // DAC capacitance a side
    input  real  dac_n,
    output real  x_p,              // output a side, V from its common mode
    output real  x_n,
    output real  x                 // differential output
);

    // PARAMETERS
    real ci_p, ci_n, cs_p, cs_n, cp_p, cp_n;
    real curve_start, curve_step;  // uniform grid of output levels
    real curve_e [0:POINTS-1];
    real settle_linear, settle_slew, settle_level;
    real opening_offset, opening_linear, opening_square;
    real reset_state, reset_residue;
    real noise_rms;
    int seed;

    function automatic real number(input string name);
        real value;
        if (!$value$plusargs({PREFIX, "_", name, "=%f"}, value)) $fatal(1, "integrator: %s_%s is missing", PREFIX, name);
        return value;
    endfunction

    initial begin
        ci_p = number("ci_p");
        ci_n = number("ci_n");
        cs_p = number("cs_p");
        cs_n = number("cs_n");
        cp_p = number("cp_p");
        cp_n = number("cp_n");
        if (ci_p <= 0.0 || ci_n <= 0.0 || cs_p <= 0.0 || cs_n <= 0.0 || cp_p < 0.0 || cp_n < 0.0)
            $fatal(1, "integrator: %s has a capacitance that is not positive", PREFIX);
        curve_start = number("ota_start");
        curve_step = number("ota_step");
        if (curve_step <= 0.0) $fatal(1, "integrator: %s OTA curve step is not positive", PREFIX);
        for (int k = 0; k < POINTS; k++) curve_e[k] = number($sformatf("ota_e%0d", k));
        settle_linear = number("settle_linear");
        settle_slew = number("settle_slew");
        settle_level = number("settle_level");
        opening_offset = number("opening_offset");
        opening_linear = number("opening_linear");
        opening_square = number("opening_square");
        reset_state = number("reset_state");
        reset_residue = number("reset_residue");
        noise_rms = number("noise_rms");
        seed = int'(number("seed"));
        x_p = reset_state / 2.0;
        x_n = -reset_state / 2.0;
        x = reset_state;
    end

    // OTA DC CURVE
    // The differential summing-node voltage that holds output v, offset and finite gain included.
    // Outside the sweep the end segments go on, so a railed output keeps its low gain.
    function real error_voltage(input real v);
        real position;
        int k;
        position = (v - curve_start) / curve_step;
        k = $rtoi($floor(position));
        if (k < 0) k = 0;
        if (k > POINTS - 2) k = POINTS - 2;
        return curve_e[k] + (curve_e[k+1] - curve_e[k]) * (position - k);
    endfunction

    function real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // END OF PHASE 2
    // Each summing node keeps its charge from phase 1 to the end of phase 2. With the node at
    // e_s = c + e/2 or c - e/2 and the output at +x/2 or -x/2 about the common mode that the CMFB holds,
    //   Ct e_s' - Ci x_s' = (Ci + Cp) e_s - Ci x_s - Cs u_s + Q_s,   Ct = Ci + Cp + Cs + Cdac,
    // where e = E(x) is the OTA's curve and the summing nodes' common mode c is free. The two sides
    // give x' and c'. E moves by a thousandth of its argument, so two fixed-point passes find x'
    // to a fraction of a microvolt.
    // Settling and the opening of TOPSUM then add their errors, and the thermal noise its sample.
    // Both sides' equations are linear in c' and e', so they reduce to x' = a + b E(x'), with the
    // constants below set once from the capacitors.
    real common;                   // summing-node common mode, V from its reset value
    real gain_p, gain_n, held_p, held_n, total_p, total_n, denominator, feedback;
    logic ready = 1'b0;

    initial common = 0.0;

    always @(posedge clk) begin
        real e, e_next, base, sum, held, step, error;
        if (!ready) begin
            gain_p = 2.0 / ci_p;
            gain_n = 2.0 / ci_n;
            held_p = ci_p + cp_p;
            held_n = ci_n + cp_n;
            total_p = held_p + cs_p + dac_p;
            total_n = held_n + cs_n + dac_n;
            denominator = gain_p * total_p + gain_n * total_n;
            feedback = gain_p * total_p * gain_n * total_n / denominator;
            ready = 1'b1;
        end
        if (reset) begin
            held = reset_state + reset_residue * x;
            common <= 0.0;
            x_p <= held / 2.0;
            x_n <= -held / 2.0;
            x <= held;
        end else if (transfer) begin
            e = error_voltage(x);
            sum = gain_n * (held_n * (common - e / 2.0) - cs_n * in_n + charge_n)
                + gain_p * (held_p * (common + e / 2.0) - cs_p * in_p + charge_p);
            base = x + gain_p * total_p * sum / denominator - gain_p * (held_p * (common + e / 2.0) - cs_p * in_p + charge_p);
            e_next = error_voltage(base + feedback * e);
            held = base + feedback * e_next;
            e_next = error_voltage(held);
            held = base + feedback * e_next;
            step = held - x;
            error = step * (settle_linear + settle_slew * (step < 0.0 ? -step : step) + settle_level * held * held)
                  + opening_offset + opening_linear * held + opening_square * held * held;
            if (noisy) error += noise_rms * gaussian();
            common <= (sum + e_next / 2.0 * (gain_n * total_n - gain_p * total_p)) / denominator;
            x_p <= (held + error) / 2.0;
            x_n <= -(held + error) / 2.0;
            x <= held + error;
        end
    end

endmodule
