// ============================================================================
// reset_tb.sv  Sequencer reset test from an unknown start
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam int  FRAME_CYCLES = 50;
    localparam int  OUTPUTS      = 10;
    localparam int  CASES        = 3;
    localparam real PERIOD       = 1000.0;
    localparam real HALF         = PERIOD / 2;
    localparam int  RUN_FRAMES   = 12;
    localparam int  SEED         = 4321;

`ifdef GATE_NETLIST
    localparam string NETLIST = "gate netlist";
`else
    localparam string NETLIST = "RTL";
`endif

    // ------------------------------------------------------------------------
    // Devices under test
    // ------------------------------------------------------------------------

    // Each case has its own sequencer and inputs, and its own reset:
    // asserted in the high half of the clock, in the low half, and a pulse
    // shorter than a half period.
    logic                     clk = 1'b0;
    logic [CASES-1:0]         rst_n, cf_sel, gain_high, gain_low, test;
    wire  [CASES*OUTPUTS-1:0] outputs;

    always #(HALF) clk = ~clk;

    for (genvar k = 0; k < CASES; k++) begin : dut
        sequencer core (
            .clk      (clk),
            .rst_n    (rst_n[k]),
            .cf_sel   (cf_sel[k]),
`ifdef GATE_NETLIST
            .\gain[1] (gain_high[k]),
            .\gain[0] (gain_low[k]),
`else
            .gain     ({gain_high[k], gain_low[k]}),
`endif
            .test     (test[k]),
            .sin      (outputs[k*OUTPUTS + 0]),
            .rst_int  (outputs[k*OUTPUTS + 1]),
            .restore  (outputs[k*OUTPUTS + 2]),
            .rst_post (outputs[k*OUTPUTS + 3]),
            .tst_en   (outputs[k*OUTPUTS + 4]),
            .samp_i   (outputs[k*OUTPUTS + 5]),
            .samp_f   (outputs[k*OUTPUTS + 6]),
            .cf       (outputs[k*OUTPUTS + 7]),
            .ga       (outputs[k*OUTPUTS + 8]),
            .gb       (outputs[k*OUTPUTS + 9])
        );
    end

    function automatic string name(input int signal);
        case (signal)
            0:       return "sin";
            1:       return "rst_int";
            2:       return "restore";
            3:       return "rst_post";
            4:       return "tst_en";
            5:       return "samp_i";
            6:       return "samp_f";
            7:       return "cf";
            8:       return "ga";
            default: return "gb";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Unknown outputs after reset
    // ------------------------------------------------------------------------

    logic [CASES-1:0]         reset_seen = '0;
    logic [CASES*OUTPUTS-1:0] unknown    = '0;
    int                       samples    = 0;

    function automatic bit is_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic check_outputs();
        for (int k = 0; k < CASES; k++)
            if (reset_seen[k])
                for (int signal = 0; signal < OUTPUTS; signal++)
                    if (is_unknown(outputs[k*OUTPUTS + signal]) && !unknown[k*OUTPUTS + signal]) begin
                        unknown[k*OUTPUTS + signal] = 1'b1;
                        $display("UNKNOWN at %0.2f us: case %0d, %s is %b", $realtime / 1000.0, k,
                                 name(signal), outputs[k*OUTPUTS + signal]);
                    end
    endtask

    // every half period, and 1 ps after every output event
    always @(clk) begin
        #(HALF - 50.0);
        if (reset_seen != '0) samples++;
        check_outputs();
    end

    always @(outputs) begin
        #0.001;
        check_outputs();
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = SEED;

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    function automatic logic any_value(input bit known);
        case (pick(0, known ? 1 : 3))
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // Inputs take 0, 1, x or z until the case's release, and 0 or 1 after it
    logic [CASES-1:0] released = '0;

    always @(clk) begin
        #(pick(100, 350));
        for (int k = 0; k < CASES; k++)
            if (pick(0, 2) == 0) begin
                cf_sel[k]    = any_value(released[k]);
                gain_high[k] = any_value(released[k]);
                gain_low[k]  = any_value(released[k]);
                test[k]      = any_value(released[k]);
            end
    end

    // Outputs are judged from 20 ns after rst_n falls, which leaves the gate
    // netlist its propagation delay through the reset synchroniser.
    localparam real SETTLE = 20.0;

    task automatic reset_case(input int k, input real delay_ns, input real low_ns);
        #(delay_ns);
        rst_n[k] = 1'b0;
        fork
            begin
                #(SETTLE);
                reset_seen[k] = 1'b1;
                check_outputs();
            end
            begin
                #(low_ns);
                released[k] = 1'b1;
                rst_n[k]    = 1'b1;
            end
        join
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        // rst_n unknown, then high, with the clock and the inputs running
        rst_n = 'x;
        #(2200.0);
        rst_n = '1;
        #(6000.0);

        // The start must be unknown, or the test shows nothing
        for (int k = 0; k < CASES; k++)
            if (!$isunknown(outputs[k*OUTPUTS +: OUTPUTS]))
                $fatal(1, "case %0d: outputs %b are known before reset", k, outputs[k*OUTPUTS +: OUTPUTS]);

        fork
            reset_case(0,  600.0, 3000.0);
            reset_case(1, 1100.0, 1300.0);
            reset_case(2, 2100.0,  150.0);
        join

        #(RUN_FRAMES * FRAME_CYCLES * PERIOD);

        $display("%0d half periods of %0d sequencers sampled after the first reset, %s", samples, CASES, NETLIST);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #((RUN_FRAMES + 2) * FRAME_CYCLES * PERIOD);
        $fatal(1, "the reset test did not finish within %0d frames", RUN_FRAMES + 2);
    end

endmodule
