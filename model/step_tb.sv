// ============================================================================
// step_tb.sv  Model driven by bench controls, electrode current step
// ============================================================================
`timescale 1ns / 1ps

// The controls follow the bench frame timing of the transistor decks (frame k
// starts at 1 us + k x 50 us, every switch in its reset-phase level at the
// start). The step of +step_pa=P pA starts at +step_us=T us, and +frames=N
// frames are run. Each strobe's falling edge prints the sampled output.
module step_tb;

    localparam real T0    = 1000.0;
    localparam real FRAME = 50000.0;

    logic sin = 1, rst_int = 1, restore = 0, rst_post = 1, tst_en = 0;
    logic samp_i = 0, samp_f = 0, cf = 0, ga = 0, gb = 0;
    real  i_in = 0.0, v_out;

    bilclamp_channel dut (.*);

    real    step_pa = 200.0, step_us = 101.0;
    integer frames  = 3;

    // ------------------------------------------------------------------------
    // Frame controls
    // ------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("step_pa=%f", step_pa));
        void'($value$plusargs("step_us=%f", step_us));
        void'($value$plusargs("frames=%d", frames));
        fork
            begin
                #(T0 - 500.0);
                repeat (frames) begin sin = 0; #3000 sin = 1; #(FRAME - 3000.0); end
            end
            begin
                #(T0 + 2000.0);
                repeat (frames) begin rst_int = 0; #(FRAME - 2000.0) rst_int = 1; #2000; end
            end
            begin
                #(T0 + 8000.0);
                repeat (frames) begin rst_post = 0; #(FRAME - 8000.0) rst_post = 1; #8000; end
            end
            begin
                #(T0 + 9000.0);
                repeat (frames) begin samp_i = 1; #1000 samp_i = 0; #(FRAME - 1000.0); end
            end
            begin
                #(T0 + 48000.0);
                repeat (frames) begin samp_f = 1; #1000 samp_f = 0; #(FRAME - 1000.0); end
            end
            begin
                #(step_us * 1000.0) i_in = step_pa * 1e-12;
            end
        join_any
        #(T0 + frames * FRAME - $realtime) $finish;
    end

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------

    always @(negedge samp_i) #0 $display("sample i %0.4f %0.9f", $realtime / 1000.0, v_out);
    always @(negedge samp_f) #0 $display("sample f %0.4f %0.9f", $realtime / 1000.0, v_out);

endmodule
