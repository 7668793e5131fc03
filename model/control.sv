// Conversion sequence of the model: a reset cycle, then loop cycles n = 0 .. P, back to back.
`timescale 1ns / 1ps

module control (
    input  logic clk,
    input  int   cycles_next,      // P of the conversion that the next reset cycle starts
    output logic reset_cycle,      // this cycle is a reset cycle
    output logic forced,           // this cycle's decision is forced
    output int   forced_level,     // m of a forced decision
    output logic final_read,       // this cycle's decision is the previous conversion's last
    output int   index,            // loop cycle n, or -1 in a reset cycle
    output int   conversion,       // conversions started, counting from 1
    output int   cycles            // P of the conversion under way
);

    // SEQUENCE
    // Every output moves at the rising edge of CLK, where phase 1 starts. The run begins with a reset
    // cycle that ends no conversion.
    initial begin
        reset_cycle = 1'b1;
        forced = 1'b0;
        forced_level = 0;
        final_read = 1'b0;
        index = -1;
        conversion = 0;
        cycles = 0;
    end

    always @(posedge clk) begin
        if (reset_cycle) begin
            reset_cycle <= 1'b0;
            final_read <= 1'b0;
            index <= 0;
            forced <= 1'b1;
            forced_level <= 4;
            conversion <= conversion + 1;
            cycles <= cycles_next;
        end else if (index == cycles) begin
            reset_cycle <= 1'b1;
            final_read <= 1'b1;
            forced <= 1'b0;
            index <= -1;
        end else begin
            index <= index + 1;
            forced <= index == 0;
            forced_level <= 3;
        end
    end

endmodule
