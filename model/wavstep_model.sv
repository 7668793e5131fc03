// Real-number model of the WAVSTEP loop, which writes each conversion's decisions and final states.
`timescale 1ns / 1ps

module wavstep_model;

    // TIMING
    // A cycle starts at the rising edge of CLK with phase 1. The comparators decide 2 ns into it, on
    // x2 as the last phase 2 left it, and the input is taken where TOPCM falls, 0.46 ns after CLK
    // falls, as the clock generator gives it at tt.
    localparam real PERIOD = 50.0;
    localparam real DECIDE = 2.0;
    localparam real SAMPLE = 25.46;

    // RUN
    int conversions = 0;
    int record;
    logic noisy;
    real vref;
    string path;

    // A conversion after the last, which no record reads, takes P = 16.
    function automatic int mode_cycles(input int number);
        int fine;
        if (conversions == 0 || number > conversions) return 16;
        if (!$value$plusargs($sformatf("fine%0d=%%d", number), fine))
            if (!$value$plusargs("fine=%d", fine)) $fatal(1, "wavstep_model: conversion %0d has no FINE", number);
        if (fine != 0 && fine != 1) $fatal(1, "wavstep_model: FINE of conversion %0d is %0d", number, fine);
        return fine ? 32 : 16;
    endfunction

    initial begin
        int value;
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1) $fatal(1, "wavstep_model: conversions is missing");
        if (!$value$plusargs("vref=%f", vref) || vref <= 0.0) $fatal(1, "wavstep_model: vref is missing");
        if (!$value$plusargs("noise=%d", value)) $fatal(1, "wavstep_model: noise is missing");
        noisy = value != 0;
        if (!$value$plusargs("record=%s", path)) $fatal(1, "wavstep_model: record is missing");
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "wavstep_model: cannot write %s", path);
    end

    // CLOCK AND STROBES
    logic clk = 1'b0;
    logic decide = 1'b0;
    logic sample = 1'b0;

    initial begin
        #(PERIOD / 2.0);
        forever begin
            clk = 1'b1;
            #(DECIDE) decide = 1'b1;
            #(PERIOD / 2.0 - DECIDE) clk = 1'b0;
            decide = 1'b0;
            #(SAMPLE - PERIOD / 2.0) sample = 1'b1;
            #(PERIOD - SAMPLE) sample = 1'b0;
        end
    end

    // SEQUENCE
    logic reset_cycle, forced, final_read;
    int forced_level, index, conversion, cycles;

    control order (
        .clk(clk), .cycles_next(mode_cycles(conversion + 1)), .reset_cycle(reset_cycle), .forced(forced),
        .forced_level(forced_level), .final_read(final_read), .index(index), .conversion(conversion), .cycles(cycles)
    );

    // INPUT
    real inp, inn, slope_p, slope_n, sampled_p, sampled_n;

    source stimulus (.strobe(sample), .conversion(conversion), .inp(inp), .inn(inn), .slope_p(slope_p), .slope_n(slope_n));
    sampler input_switch (.strobe(sample), .inp(inp), .inn(inn), .slope_p(slope_p), .slope_n(slope_n),
                          .sampled_p(sampled_p), .sampled_n(sampled_n));

    // QUANTIZER AND DACS
    int flash_level, decision;
    real x2, charge1_p, charge1_n, units1_p, units1_n, charge2_p, charge2_n, units2_p, units2_n;

    flash quantizer (.strobe(decide), .x2(x2), .level(flash_level));

    always @(posedge decide) begin
        #0.001;
        decision = forced ? forced_level : flash_level;
    end

    dac #(.PREFIX("dac1")) dac1 (.level(decision), .vref(vref), .charge_p(charge1_p), .charge_n(charge1_n),
                                 .total_p(units1_p), .total_n(units1_n));
    dac #(.PREFIX("dac2")) dac2 (.level(decision), .vref(vref), .charge_p(charge2_p), .charge_n(charge2_n),
                                 .total_p(units2_p), .total_n(units2_n));

    // INTEGRATORS
    // The second integrator samples x1 as it is held in phase 1.
    real x1_p, x1_n, x1, x2_p, x2_n, held1_p, held1_n;

    always @(posedge sample) begin
        held1_p = x1_p;
        held1_n = x1_n;
    end

    integrator #(.PREFIX("int1")) first (
        .clk(clk), .transfer(!reset_cycle), .reset(reset_cycle), .noisy(noisy), .in_p(sampled_p), .in_n(sampled_n),
        .charge_p(charge1_p), .charge_n(charge1_n), .dac_p(units1_p), .dac_n(units1_n), .x_p(x1_p), .x_n(x1_n), .x(x1)
    );
    integrator #(.PREFIX("int2")) second (
        .clk(clk), .transfer(!reset_cycle), .reset(reset_cycle), .noisy(noisy), .in_p(held1_p), .in_n(held1_n),
        .charge_p(charge2_p), .charge_n(charge2_n), .dac_p(units2_p), .dac_n(units2_n), .x_p(x2_p), .x_n(x2_n), .x(x2)
    );

    // RECORD
    // One line a conversion: its number, P, the decisions m[0..P+1], x1 and x2 where the first loop
    // cycle holds them, and x1 and x2 where the final decision reads them.
    string decisions;
    real x1_start, x2_start;
    int written = 0;

    always @(posedge decide) begin
        #0.002;
        if (index == 0) begin
            decisions = "";
            x1_start = x1;
            x2_start = x2;
        end
        if (index >= 0) decisions = {decisions, $sformatf("%0d", decision)};
        if (final_read) begin
            decisions = {decisions, $sformatf("%0d", flash_level)};
            $fdisplay(record, "%0d %0d %s %.9e %.9e %.9e %.9e", conversion, cycles, decisions, x1_start, x2_start, x1, x2);
            written++;
            if (written == conversions) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule
