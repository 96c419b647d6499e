// ============================================================================
// sequencer.sv  Frame sequencer for the bilclamp channel
// ============================================================================

module sequencer #(
    parameter int FRAME_CYCLES = 50,
    parameter int GAP_CELLS    = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cf_sel,
    input  logic [1:0] gain,
    input  logic       test,
    output logic       sin,
    output logic       s1,
    output logic       s2,
    output logic       s3,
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
    // Frame 0 and the latched requests
    // ------------------------------------------------------------------------

    logic started, valid;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            started <= 1'b0;
            valid   <= 1'b0;
        end else begin
            started <= 1'b1;
            if (frame_end) valid <= started;
        end

    // cf is held at 1 pF through frame 0 so that the OTA1 offset charge on
    // the pad is absorbed on the large capacitor.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            cf     <= 1'b1;
            ga     <= 1'b0;
            gb     <= 1'b0;
            tst_en <= 1'b0;
        end else if (frame_end) begin
            cf     <= cf_sel | ~started;
            ga     <= |gain;
            gb     <= gain[1];
            tst_en <= test;
        end

    // ------------------------------------------------------------------------
    // Rising-edge phases
    // ------------------------------------------------------------------------

    logic phase;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            phase    <= 1'b0;
            rst_post <= 1'b1;
            samp_i   <= 1'b0;
            samp_f   <= 1'b0;
        end else begin
            phase    <= frame_end || cycle == 6'd0;
            rst_post <= frame_end || cycle < 6'd7;
            samp_i   <= valid && cycle == 6'd8;
            samp_f   <= valid && cycle == 6'd47;
        end

    // ------------------------------------------------------------------------
    // Falling-edge phases
    // ------------------------------------------------------------------------

    // restore lasts until the first falling edge after run_n rises. opened
    // is high for the next clock period and keeps S3 open until S1 closes,
    // and hold keeps S2 closed until S1 has taken over.
    logic restore, opened, hold;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            sin     <= 1'b1;
            restore <= 1'b1;
            opened  <= 1'b0;
            hold    <= 1'b1;
        end else begin
            sin     <= cycle >= 6'd2 && cycle < 6'(LAST);
            restore <= 1'b0;
            opened  <= restore;
            hold    <= restore;
        end

    // ------------------------------------------------------------------------
    // T-switch non-overlap
    // ------------------------------------------------------------------------

    // Each switch opens on phase itself and closes only after the delayed
    // copy has followed, so both gaps equal the chain delay. The chain is
    // feed-forward, without a loop. 12 cells keep the gap between 2 and 10 ns
    // from ff_hot to ss_cold.
    logic [GAP_CELLS:0] chain;

    assign chain[0] = phase;

    for (genvar i = 0; i < GAP_CELLS; i++) begin : gap
        (* keep, dont_touch = "true" *)
        sky130_fd_sc_hd__dlygate4sd3_1 delay (.A(chain[i]), .X(chain[i+1]));
    end

    assign s1 = phase & chain[GAP_CELLS];
    assign s2 = s1 | hold;
    assign s3 = ~(phase | chain[GAP_CELLS] | opened);

endmodule
