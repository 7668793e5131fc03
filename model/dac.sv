// Seven-unit capacitive DAC of one integrator: the charge that a decision puts on each summing node.
`timescale 1ns / 1ps

module dac #(parameter string PREFIX = "dac1") (
    input  int   level,            // m, 0 .. 7
    input  real  vref,             // VREFP - VREFN at the pins
    output real  charge_p,         // sum of C_k (bottom plate - VCM), P side
    output real  charge_n,
    output real  total_p,          // sum of the units, P side
    output real  total_n
);

    // UNITS
    // Bit k takes P unit k to VREFP and N unit k to VREFN, and the others the other way.
    real unit_p [1:7];
    real unit_n [1:7];

    logic loaded = 1'b0;

    initial begin
        total_p = 0.0;
        total_n = 0.0;
        for (int k = 1; k <= 7; k++) begin
            real value;
            if (!$value$plusargs($sformatf("%s_p%0d=%%f", PREFIX, k), value)) $fatal(1, "dac: %s_p%0d is missing", PREFIX, k);
            unit_p[k] = value;
            if (!$value$plusargs($sformatf("%s_n%0d=%%f", PREFIX, k), value)) $fatal(1, "dac: %s_n%0d is missing", PREFIX, k);
            unit_n[k] = value;
            if (unit_p[k] <= 0.0 || unit_n[k] <= 0.0) $fatal(1, "dac: %s unit %0d is not positive", PREFIX, k);
            total_p += unit_p[k];
            total_n += unit_n[k];
        end
        loaded = 1'b1;
    end

    // CHARGE OF A DECISION
    always @(level, vref, loaded) begin
        real sum_p, sum_n;
        sum_p = 0.0;
        sum_n = 0.0;
        for (int k = 1; k <= 7; k++) begin
            if (k <= level) begin
                sum_p += unit_p[k];
                sum_n -= unit_n[k];
            end else begin
                sum_p -= unit_p[k];
                sum_n += unit_n[k];
            end
        end
        charge_p = sum_p * vref / 2.0;
        charge_n = sum_n * vref / 2.0;
    end

endmodule
