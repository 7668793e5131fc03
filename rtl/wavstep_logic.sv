// Conversion control and matched-filter decimator of the WAVSTEP incremental loop.
`timescale 1ns / 1ps

module wavstep_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine,
    input  logic [6:0]  code,         // latched thermometer code, bit 0 is comparator 1
    output logic        reset,        // next cycle is a reset cycle
    output logic        force_on,     // next cycle's decision is forced
    output logic        force_value,  // forced bit 4: 1 for n = 0, 0 for n = 1
    output logic        valid,
    output logic [15:0] data
);

    // CONSTANTS
    localparam int COARSE = 16;
    localparam int FINE = 32;
    localparam logic signed [47:0] FULL_SCALE = 48'sd32768;
    localparam logic signed [47:0] ENERGY_COARSE = 48'sd70584;  // sum of A[n]^2 for P = 16
    localparam logic signed [47:0] ENERGY_FINE = 48'sd1953776;  // sum of A[n]^2 for P = 32

    // STATE
    logic        busy;        // a conversion is under way
    logic        delivered;   // a conversion's last decision is read in this reset cycle
    logic        fine_mode;
    logic [5:0]  step;        // 0 is the reset cycle, n + 1 is loop cycle n
    logic [5:0]  last;
    logic [5:0]  index;       // decision index n
    logic signed [11:0] weight;      // A[n] = n(n-1)/2
    logic signed [11:0] first_sum;   // D1
    logic signed [15:0] second_sum;  // D2
    logic signed [31:0] total;       // sum of A[n] Z[n]

    // DECISION
    logic [2:0]  ones;
    logic signed [4:0] level;        // V = 2m - 7
    logic signed [15:0] error_term;  // Z = V + D2
    logic signed [31:0] next_total;

    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++) ones = ones + {2'b00, code[k]};
        if (busy && step == 6'd1) level = 5'sd1;           // n = 0 forced to m = 4
        else if (busy && step == 6'd2) level = -5'sd1;     // n = 1 forced to m = 3
        else level = $signed({1'b0, ones, 1'b0}) - 5'sd7;
        error_term = 16'(level) + second_sum;
        next_total = total + 32'(weight) * 32'(error_term);
    end

    assign last = fine_mode ? 6'(FINE + 1) : 6'(COARSE + 1);

    // RESULT
    // Exact division by the constant 7 sum(A^2), rounded half up, floored for negative sums.
    logic signed [47:0] numerator;
    logic signed [47:0] denominator;
    logic signed [47:0] quotient;

    always_comb begin
        denominator = 48'sd14 * (fine_mode ? ENERGY_FINE : ENERGY_COARSE);
        numerator = 48'sd2 * FULL_SCALE * 48'(next_total) + denominator / 48'sd2;
        if (numerator >= 0) quotient = numerator / denominator;
        else quotient = -((-numerator + denominator - 48'sd1) / denominator);
    end

    // SEQUENCE
    // Every register moves on the falling edge of CLK, in phase 2, where the latched code is settled
    // and the clock generator's latches hold the controls away from the phase that they gate.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            delivered <= 1'b0;
            fine_mode <= 1'b0;
            step <= 6'd0;
            index <= 6'd0;
            weight <= 12'sd0;
            first_sum <= 12'sd0;
            second_sum <= 16'sd0;
            total <= 32'sd0;
            reset <= 1'b1;
            force_on <= 1'b0;
            force_value <= 1'b0;
            valid <= 1'b0;
            data <= 16'd0;
        end else begin
            valid <= 1'b0;
            if (step == 6'd0) begin
                if (delivered) begin
                    valid <= 1'b1;
                    if (quotient > 48'sd32767) data <= 16'h7fff;
                    else if (quotient < -48'sd32768) data <= 16'h8000;
                    else data <= quotient[15:0];
                end
                delivered <= 1'b0;
                index <= 6'd0;
                weight <= 12'sd0;
                first_sum <= 12'sd0;
                second_sum <= 16'sd0;
                total <= 32'sd0;
                if (start) begin
                    busy <= 1'b1;
                    fine_mode <= fine;
                    step <= 6'd1;
                    reset <= 1'b0;
                    force_on <= 1'b1;
                    force_value <= 1'b1;
                end else begin
                    busy <= 1'b0;
                    reset <= 1'b1;
                    force_on <= 1'b0;
                end
            end else begin
                total <= next_total;
                first_sum <= first_sum + 12'(level);
                second_sum <= second_sum + 16'(first_sum) + 16'(2 * level);
                weight <= weight + 12'(index);
                index <= index + 6'd1;
                force_on <= step == 6'd1;
                force_value <= 1'b0;
                if (step == last) begin
                    step <= 6'd0;
                    reset <= 1'b1;
                    delivered <= 1'b1;
                end else begin
                    step <= step + 6'd1;
                end
            end
        end
    end

endmodule
