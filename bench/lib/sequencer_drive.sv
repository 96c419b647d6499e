// ============================================================================
// sequencer_drive.sv  Sequencer for co-simulation, restore-high outputs inverted
// ============================================================================
`timescale 1ns / 1ps

// ngspice holds every d_cosim output low through the operating point. The
// outputs that are high in the restore state leave here inverted and their
// bridges invert them back, so the operating point sees the restore state.
module sequencer_drive (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cf_sel,
    input  logic [1:0] gain,
    input  logic       test,
    output logic       sin_n,
    output logic       rst_int,
    output logic       restore_n,
    output logic       rst_post_n,
    output logic       tst_en,
    output logic       samp_i,
    output logic       samp_f,
    output logic       cf_n,
    output logic       ga,
    output logic       gb
);

    logic sin, restore, rst_post, cf;

    sequencer core (.*);

    assign sin_n      = ~sin;
    assign restore_n  = ~restore;
    assign rst_post_n = ~rst_post;
    assign cf_n       = ~cf;

endmodule
