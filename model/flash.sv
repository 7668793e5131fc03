// Flash quantizer of the model: seven thresholds on x2, kickback included.
`timescale 1ns / 1ps

module flash (
    input  logic strobe,           // comparator clock
    input  real  x2,               // differential
    output int   level             // thermometer count m
);

    real threshold [1:7];

    initial begin
        for (int k = 1; k <= 7; k++) begin
            real value;
            if (!$value$plusargs($sformatf("threshold%0d=%%f", k), value)) $fatal(1, "flash: threshold%0d is missing", k);
            threshold[k] = value;
        end
        level = 0;
    end

    always @(posedge strobe) begin
        int count;
        count = 0;
        for (int k = 1; k <= 7; k++) if (x2 > threshold[k]) count++;
        level = count;
    end

endmodule
