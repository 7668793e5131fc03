// Input sampling switch of the first integrator: what it leaves of a step from VCM and its tracking lag.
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

    // ERROR AND TIME CONSTANT AGAINST LEVEL
    // The bottom plate starts each phase 1 from VCM, and where the top plate opens it holds the
    // level plus an error that the fixture reads at each level. A moving input adds a lag of tau
    // times its slope, with tau from the input gate's on-resistance at the side's own level.
    real level_start, level_step;  // uniform grid of input levels
    real tau [0:POINTS-1];
    real error [0:POINTS-1];

    initial begin
        if (!$value$plusargs("switch_start=%f", level_start)) $fatal(1, "sampler: switch_start is missing");
        if (!$value$plusargs("switch_step=%f", level_step) || level_step <= 0.0) $fatal(1, "sampler: switch_step is missing");
        for (int k = 0; k < POINTS; k++) begin
            real value;
            if (!$value$plusargs($sformatf("switch_tau%0d=%%f", k), value)) $fatal(1, "sampler: switch_tau%0d is missing", k);
            if (value <= 0.0) $fatal(1, "sampler: switch_tau%0d is not positive", k);
            tau[k] = value;
            if (!$value$plusargs($sformatf("switch_error%0d=%%f", k), value)) $fatal(1, "sampler: switch_error%0d is missing", k);
            error[k] = value;
        end
    end

    // Held at the end values outside the grid.
    function real lookup(input real u, input logic lag);
        real position;
        int k;
        position = (u - level_start) / level_step;
        if (position <= 0.0) k = 0;
        else if (position >= POINTS - 1) k = POINTS - 2;
        else k = $rtoi($floor(position));
        if (position < 0.0) position = 0.0;
        if (position > POINTS - 1) position = POINTS - 1;
        return lag ? tau[k] + (tau[k+1] - tau[k]) * (position - k) : error[k] + (error[k+1] - error[k]) * (position - k);
    endfunction

    // SAMPLE
    always @(posedge strobe) begin
        #0.001;
        sampled_p = inp + lookup(inp, 1'b0) - lookup(inp, 1'b1) * slope_p;
        sampled_n = inn + lookup(inn, 1'b0) - lookup(inn, 1'b1) * slope_n;
    end

endmodule
