// Input sampling switch of the first integrator: the tracking lag of its on-resistance.
`timescale 1ns / 1ps

module sampler #(parameter int POINTS = 13) (
    input  logic strobe,           // top plate opens
    input  real  inp,              // input a side, V from VCM
    input  real  inn,
    input  real  slope_p,          // V/s
    input  real  slope_n,
    output real  sampled_p,
    output real  sampled_n
);

    // TIME CONSTANT AGAINST LEVEL
    // The network tracks a moving input with a lag of tau times its slope, and tau follows the
    // input gate's on-resistance at the side's own level.
    real level_start, level_step;  // uniform grid of input levels
    real tau [0:POINTS-1];

    initial begin
        if (!$value$plusargs("switch_start=%f", level_start)) $fatal(1, "sampler: switch_start is missing");
        if (!$value$plusargs("switch_step=%f", level_step) || level_step <= 0.0) $fatal(1, "sampler: switch_step is missing");
        for (int k = 0; k < POINTS; k++) begin
            real value;
            if (!$value$plusargs($sformatf("switch_tau%0d=%%f", k), value)) $fatal(1, "sampler: switch_tau%0d is missing", k);
            if (value <= 0.0) $fatal(1, "sampler: switch_tau%0d is not positive", k);
            tau[k] = value;
        end
    end

    // Held at the end values outside the grid.
    function automatic real constant(input real u);
        real position;
        int k;
        position = (u - level_start) / level_step;
        if (position <= 0.0) return tau[0];
        if (position >= POINTS - 1) return tau[POINTS-1];
        k = $rtoi($floor(position));
        return tau[k] + (tau[k+1] - tau[k]) * (position - k);
    endfunction

    // SAMPLE
    always @(posedge strobe) begin
        #0.001;
        sampled_p = inp - constant(inp) * slope_p;
        sampled_n = inn - constant(inn) * slope_n;
    end

endmodule
