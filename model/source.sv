// Differential input of the model: one DC level a conversion, or a sine tone.
`timescale 1ns / 1ps

module source #(parameter int MAXIMUM = 64) (
    input  logic strobe,           // read the input at this instant
    input  int   conversion,       // the conversion under way, from 1
    output real  inp,              // INP - VCM
    output real  inn,              // INN - VCM
    output real  slope_p,          // d(INP)/dt, V/s
    output real  slope_n
);

    localparam real PI = 3.141592653589793;

    logic tone;
    real amplitude, frequency, phase;
    int levels;
    real level [1:MAXIMUM];

    // PARAMETERS
    initial begin
        tone = $test$plusargs("tone_amplitude=");
        if (tone) begin
            if (!$value$plusargs("tone_amplitude=%f", amplitude)) $fatal(1, "source: tone_amplitude is not a number");
            if (!$value$plusargs("tone_frequency=%f", frequency)) $fatal(1, "source: tone_frequency is missing");
            if (!$value$plusargs("tone_phase=%f", phase)) phase = 0.0;
        end else begin
            if (!$value$plusargs("levels=%d", levels)) $fatal(1, "source: neither a tone nor DC levels are given");
            if (levels < 1 || levels > MAXIMUM) $fatal(1, "source: %0d levels, at most %0d", levels, MAXIMUM);
            for (int k = 1; k <= levels; k++) begin
                real value;
                if (!$value$plusargs($sformatf("level%0d=%%f", k), value)) $fatal(1, "source: level%0d is missing", k);
                level[k] = value;
            end
        end
    end

    // INPUT AT THE STROBE
    always @(posedge strobe) begin
        real u, du;
        if (tone) begin
            u = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9 + phase);
            du = 2.0 * PI * frequency * amplitude * $cos(2.0 * PI * frequency * $realtime * 1.0e-9 + phase);
        end else begin
            if (conversion < 1 || conversion > levels) $fatal(1, "source: conversion %0d has no level", conversion);
            u = level[conversion];
            du = 0.0;
        end
        inp = u / 2.0;
        inn = -u / 2.0;
        slope_p = du / 2.0;
        slope_n = -du / 2.0;
    end

endmodule
