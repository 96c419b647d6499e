// ============================================================================
// sequencer.sv  Frame sequencer for the bilclamp channel
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int FRAME_CYCLES   = 50,
    parameter int RESTORE_FRAMES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cf_sel,
    input  logic [1:0] gain,
    input  logic       test,
    output logic       sin,
    output logic       rst_int,
    output logic       restore,
    output logic       rst_post,
    output logic       tst_en,
    output logic       samp_i,
    output logic       samp_f,
    output logic       cf,
    output logic       ga,
    output logic       gb
);

    localparam int LAST = FRAME_CYCLES - 1;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // rst_n is also the restore request after a vcmd change. It enters the
    // restore state at once, and its release is synchronised, so every
    // restore runs the same frames as the one after power-up.
    logic reset_meta, run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run_n, reset_meta} <= 2'b00;
        else        {run_n, reset_meta} <= {reset_meta, 1'b1};

    // ------------------------------------------------------------------------
    // Cycle counter
    // ------------------------------------------------------------------------

    // The counter rests on the last cycle while run_n is low, so the first
    // rising edge after run_n rises starts frame 0.
    logic [5:0] cycle;
    logic       frame_end;

    assign frame_end = (cycle == 6'(LAST));

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)         cycle <= 6'(LAST);
        else if (frame_end) cycle <= '0;
        else                cycle <= cycle + 6'd1;

    // ------------------------------------------------------------------------
    // Restore frames
    // ------------------------------------------------------------------------

    // frames counts the frame starts since run_n rose, up to the first valid
    // frame. The restore frames run at 1 pF with no strobes, so the OTA1
    // offset charge on the pad is absorbed before the first reading.
    logic [2:0] frames;
    logic       valid, restoring_next;

    assign valid          = (frames > 3'(RESTORE_FRAMES));
    assign restoring_next = (frames < 3'(RESTORE_FRAMES));

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                 frames <= '0;
        else if (frame_end && !valid) frames <= frames + 3'd1;

    // ------------------------------------------------------------------------
    // Requests latched at the frame start
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            cf     <= 1'b1;
            ga     <= 1'b0;
            gb     <= 1'b0;
            tst_en <= 1'b0;
        end else if (frame_end) begin
            cf     <= cf_sel | restoring_next;
            ga     <= |gain;
            gb     <= gain[1];
            tst_en <= test & ~restoring_next;
        end

    // ------------------------------------------------------------------------
    // Rising-edge phases
    // ------------------------------------------------------------------------

    // restore holds S2 closed until one cycle into frame 0, after the T-switch
    // has closed S1, so the summing node is never left floating.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            rst_int  <= 1'b0;
            restore  <= 1'b1;
            rst_post <= 1'b1;
            samp_i   <= 1'b0;
            samp_f   <= 1'b0;
        end else begin
            rst_int  <= frame_end || cycle == 6'd0;
            restore  <= restore && cycle != 6'd0;
            rst_post <= frame_end || cycle < 6'd7;
            samp_i   <= valid && cycle == 6'd10;
            samp_f   <= valid && cycle == 6'd47;
        end

    // ------------------------------------------------------------------------
    // Falling-edge phase
    // ------------------------------------------------------------------------

    // Sin opens half a cycle before the frame start and closes half a cycle
    // after the reset ends.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) sin <= 1'b1;
        else        sin <= cycle >= 6'd2 && cycle < 6'(LAST);

endmodule
