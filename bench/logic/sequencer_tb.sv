// ============================================================================
// sequencer_tb.sv  Self-checking sequencer testbench around the channel model
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Frame table
    // ------------------------------------------------------------------------

    localparam int  FRAME_CYCLES   = 50;
    localparam int  RESTORE_FRAMES = 3;
    localparam int  SYNC_EDGES     = 2;
    localparam real PERIOD         = 1000.0;
    localparam real HALF           = PERIOD / 2;
    localparam real SAMPLE_DELAY   = 450.0;
    localparam int  SEED           = 12345;

    // Output order of every vector below
    localparam int SIN = 0, RST_INT = 1, RESTORE = 2, RST_POST = 3, SAMP_I = 4,
                   SAMP_F = 5, TST_EN = 6, CF = 7, GA = 8, GB = 9, OUTPUTS = 10;

    // Restore state: sin, restore and rst_post high, C_F at 1 pF, all else low
    localparam logic [OUTPUTS-1:0] RESTORE_STATE = 10'b0010001101;

    // Restore frames from the first rising edge after the release: two
    // synchroniser edges, then three frames at 1 pF and two valid frames
    localparam int WINDOW      = 2 * SYNC_EDGES + 5 * 2 * FRAME_CYCLES;
    localparam int MAX_WINDOWS = 16;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cf_sel = 1'b0;
    logic [1:0] gain = 2'b00;
    logic       test = 1'b0;
    logic       sin, rst_int, restore, rst_post, tst_en, samp_i, samp_f, cf, ga, gb;

    sequencer dut (.*);

    real i_in = 0.0;
    real v_out;

    bilclamp_channel channel (.*);

    wire [OUTPUTS-1:0] outputs = {gb, ga, cf, tst_en, samp_f, samp_i, rst_post, restore, rst_int, sin};

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------------

    localparam int PRINT_LIMIT = 100;

    int failures = 0;
    int checks   = 0;

    function automatic string name(input int signal);
        case (signal)
            SIN:      return "sin";
            RST_INT:  return "rst_int";
            RESTORE:  return "restore";
            RST_POST: return "rst_post";
            SAMP_I:   return "samp_i";
            SAMP_F:   return "samp_f";
            TST_EN:   return "tst_en";
            CF:       return "cf";
            GA:       return "ga";
            default:  return "gb";
        endcase
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.2f us: %s", $realtime / 1000.0, text);
    endtask

    // ------------------------------------------------------------------------
    // Frame position
    // ------------------------------------------------------------------------

    // The bench counts its own clock edges from the release of rst_n, so the
    // frame position never comes from the sequencer under test.
    int      edges = 0;
    int      frame = -1;
    int      cycle = 0;
    bit      started = 1'b0;
    logic    expect_cf, expect_ga, expect_gb, expect_tst_en;
    realtime last_edge = -1.0, last_frame_start = -1.0, last_request = -1.0;

    always @(clk) last_edge = $realtime;

    always @(negedge rst_n) begin
        last_request = $realtime;
        started      = 1'b1;
        edges        = 0;
        frame        = -1;
    end

    // 11 is taken as G = 10, and gb never closes without ga
    function automatic logic [1:0] gain_switches(input logic [1:0] code);
        case (code)
            2'b00:   return 2'b00;
            2'b01:   return 2'b10;
            default: return 2'b11;
        endcase
    endfunction

    always @(posedge clk) begin
        if (rst_n === 1'b1 && started) begin
            edges++;
            if (edges == SYNC_EDGES + 1) begin
                frame = 0;
                cycle = 0;
            end else if (edges > SYNC_EDGES + 1) begin
                cycle++;
                if (cycle == FRAME_CYCLES) begin
                    cycle = 0;
                    frame++;
                end
            end
            if (frame >= 0 && cycle == 0) begin
                last_frame_start = $realtime;
                expect_cf        = frame < RESTORE_FRAMES ? 1'b1 : cf_sel;
                {expect_ga, expect_gb} = gain_switches(gain);
                expect_tst_en    = frame >= RESTORE_FRAMES ? test : 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Expected outputs
    // ------------------------------------------------------------------------

    // Phases of channel architecture, section 3, in us from the frame start
    function automatic logic phase_high(input int signal, input real time_us);
        case (signal)
            //                       high from          low from
            SIN:      return time_us >=  2.5 && time_us < 49.5;
            RST_INT:  return time_us >=  0.0 && time_us <  2.0;
            RESTORE:  return time_us >=  0.0 && time_us <  1.0;  // frame 0 only
            RST_POST: return time_us >=  0.0 && time_us <  8.0;
            SAMP_I:   return time_us >= 11.0 && time_us < 12.0;
            SAMP_F:   return time_us >= 48.0 && time_us < 49.0;
            default:  return 1'b0;
        endcase
    endfunction

    function automatic logic [OUTPUTS-1:0] expected(input int half);
        logic [OUTPUTS-1:0] state;
        real                time_us;
        bit                 valid;

        if (rst_n !== 1'b1) return RESTORE_STATE;

        // Sin opens on the falling edge after the second synchroniser edge
        if (edges <= SYNC_EDGES) begin
            state      = RESTORE_STATE;
            state[SIN] = !(edges == SYNC_EDGES && half == 1);
            return state;
        end

        time_us         = 0.5 * (2 * cycle + half);
        valid           = frame >= RESTORE_FRAMES;
        state[SIN]      = phase_high(SIN, time_us);
        state[RST_INT]  = phase_high(RST_INT, time_us);
        state[RESTORE]  = frame == 0 && phase_high(RESTORE, time_us);
        state[RST_POST] = phase_high(RST_POST, time_us);
        state[SAMP_I]   = valid && phase_high(SAMP_I, time_us);
        state[SAMP_F]   = valid && phase_high(SAMP_F, time_us);
        state[TST_EN]   = expect_tst_en;
        state[CF]       = expect_cf;
        state[GA]       = expect_ga;
        state[GB]       = expect_gb;
        return state;
    endfunction

    // ------------------------------------------------------------------------
    // Checks in every half period
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] trace [MAX_WINDOWS * WINDOW];
    int                 trace_count [MAX_WINDOWS];
    bit                 window_scheduled [MAX_WINDOWS];
    int                 window = -1;

    always @(negedge rst_n)
        if (window < MAX_WINDOWS - 1) window++;
        else fail("more restore requests than recorded windows");

    function automatic string position(input int half);
        if (rst_n !== 1'b1) return "restore state";
        if (edges <= SYNC_EDGES) return $sformatf("synchroniser edge %0d after the release", edges);
        return $sformatf("frame %0d at %0.1f us", frame, 0.5 * (2 * cycle + half));
    endfunction

    task automatic check_half();
        logic [OUTPUTS-1:0] state;
        int                 half, index;

        half  = clk ? 0 : 1;
        state = expected(half);
        checks++;
        for (int signal = 0; signal < OUTPUTS; signal++)
            if (outputs[signal] !== state[signal])
                fail($sformatf("%s: %s is %b, expected %b", position(half),
                               name(signal), outputs[signal], state[signal]));

        // Record the outputs from the first rising edge after each release
        if (rst_n === 1'b1 && edges >= 1 && window >= 0) begin
            index = edges <= SYNC_EDGES ? 2 * (edges - 1) + half
                                        : 2 * SYNC_EDGES + frame * 2 * FRAME_CYCLES + 2 * cycle + half;
            if (index < WINDOW && index == trace_count[window]) begin
                trace[window * WINDOW + index] = outputs;
                trace_count[window]++;
            end
        end
    endtask

    always @(clk) if (started) begin
        #(SAMPLE_DELAY);
        check_half();
    end

    // ------------------------------------------------------------------------
    // Checks on every output event
    // ------------------------------------------------------------------------

    // Each event is judged 1 ps later, when the bench's own edge bookkeeping
    // for the same time step has run.

    always @(outputs) if (started) begin : output_event
        realtime changed;
        changed = $realtime;
        #0.001;
        if (changed != last_edge && changed != last_request)
            fail($sformatf("outputs changed to %b between clock edges", outputs));
    end

    always @(cf, ga, gb, tst_en) if (started) begin : latch_event
        realtime changed;
        changed = $realtime;
        #0.001;
        if (changed != last_frame_start && changed != last_request)
            fail($sformatf("cf, ga, gb, tst_en changed to %b%b%b%b away from a frame start",
                           cf, ga, gb, tst_en));
    end

    always @(posedge sin, posedge rst_int) if (started) begin
        #0.001;
        if (sin === 1'b1 && rst_int === 1'b1) fail("rst_int and sin are high together");
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int         seed = SEED;
    logic [3:0] schedule [WINDOW];

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic set_inputs(input logic [3:0] value);
        {cf_sel, gain, test} = value;
    endtask

    // Random input changes away from the clock edges, several a frame
    task automatic toggle_inputs(input int halves);
        repeat (halves) begin
            @(clk);
            #(pick(100, 250));
            if (pick(0, 3) == 0) set_inputs(4'(pick(0, 15)));
            #(pick(20, 150));
            if (pick(0, 5) == 0) set_inputs(4'(pick(0, 15)));
        end
    endtask

    // The same input sequence follows each release, so every restore can be
    // compared with the one after power-up.
    task automatic follow_schedule(input int halves);
        @(posedge clk);
        for (int index = 0; index < halves && index < WINDOW; index++) begin
            #300;
            set_inputs(schedule[index]);
            @(clk);
        end
        if (halves >= WINDOW) window_scheduled[window] = 1'b1;
    endtask

    // Wait for a half period of a running frame, then 200 ns into it
    task automatic wait_for(input int wanted_cycle, input int wanted_half);
        do begin
            @(clk);
            #1;
        end while (!(rst_n === 1'b1 && edges > SYNC_EDGES && cycle == wanted_cycle
                     && (clk ? 0 : 1) == wanted_half));
        #199;
    endtask

    // Hold rst_n low for a time, with the inputs toggling, then release it
    task automatic request(input real low_ns);
        rst_n = 1'b0;
        fork
            #(low_ns) rst_n = 1'b1;
            toggle_inputs(low_ns > 450.0 ? $rtoi((low_ns - 450.0) / HALF) : 0);
        join
    endtask

    // ------------------------------------------------------------------------
    // Restore comparison
    // ------------------------------------------------------------------------

    int compared = 0;

    task automatic compare_restores();
        if (!window_scheduled[0] || trace_count[0] != WINDOW)
            fail("the power-up restore was not recorded in full");
        for (int w = 1; w <= window; w++) begin
            if (!window_scheduled[w] || trace_count[w] != WINDOW) continue;
            compared++;
            for (int index = 0; index < WINDOW; index++)
                if (trace[w * WINDOW + index] !== trace[index])
                    fail($sformatf("restore %0d differs from the power-up restore %0d half periods after the release: %b against %b",
                                   w, index, trace[w * WINDOW + index], trace[index]));
        end
    endtask

    // ------------------------------------------------------------------------
    // CDS reading through the channel model
    // ------------------------------------------------------------------------

    // The model runs at its design values, which read about 2% low at 100 fF
    // through the follower and the loop at V_i. Each condition alternates frames with
    // and without the stimulus, so the electrode's standing current and the
    // offset cancel, and the mean difference is held to 10% of the stimulus,
    // the specification's limit for the same reading on transistors. The
    // model's noise of 2.5 pA rms a reading averages to 0.9 pA over 16 pairs,
    // which is 1.5% of the smallest stimulus (60 pA at G = 10). C_F and G are
    // the values requested from the sequencer, so a wrong cf, ga or gb moves
    // the reading.
    localparam int  CDS_PAIRS     = 16;
    localparam real CDS_TOLERANCE = 0.10;
    localparam real DT            = 37e-6;

    real v_initial, v_step;
    bit  step_ready = 1'b0;

    always @(negedge samp_i) begin
        #0.001;
        v_initial = v_out;
    end

    always @(negedge samp_f) begin
        #0.001;
        v_step     = v_out - v_initial;
        step_ready = 1'b1;
    end

    int cds_conditions = 0;

    task automatic read_current(input logic select_cf, input logic [1:0] select_gain, input real stimulus);
        real scale, with_stimulus, without_stimulus, measured, error;

        scale = (select_cf ? 1e-12 : 100e-15) / ((select_gain == 2'b00 ? 1.0 : select_gain == 2'b01 ? 5.0 : 10.0) * DT);
        set_inputs({select_cf, select_gain, 1'b0});
        wait_for(0, 0);
        with_stimulus    = 0.0;
        without_stimulus = 0.0;
        for (int pair = 0; pair < 2 * CDS_PAIRS; pair++) begin
            i_in       = pair % 2 == 0 ? stimulus : 0.0;
            step_ready = 1'b0;
            wait_for(0, 0);
            if (!step_ready) fail("no CDS reading in a valid frame");
            if (pair % 2 == 0) with_stimulus    += scale * v_step;
            else               without_stimulus += scale * v_step;
        end
        i_in     = 0.0;
        measured = (with_stimulus - without_stimulus) / CDS_PAIRS;
        error    = measured / stimulus - 1.0;
        cds_conditions++;

        $display("CDS reading at C_F %s, gain %b: %0.2f pA for %0.2f pA, error %0.2f%%",
                 select_cf ? "1 pF" : "100 fF", select_gain, 1e12 * measured, 1e12 * stimulus, 100.0 * error);
        if (!($abs(error) <= CDS_TOLERANCE))
            fail($sformatf("CDS reading %0.2f pA against a stimulus of %0.2f pA", 1e12 * measured, 1e12 * stimulus));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    localparam int MIN_COMPARED = 5;

    initial begin
        for (int index = 0; index < WINDOW; index++)
            schedule[index] = index % 7 == 3 ? 4'(pick(0, 15)) : (index == 0 ? 4'b0000 : schedule[index - 1]);

        // power-up with the registers unknown
        rst_n = 1'bx;
        #100;
        request(5200.0);
        follow_schedule(WINDOW);
        toggle_inputs(8 * 2 * FRAME_CYCLES);

        // requests at several points of a running frame
        wait_for(20, 0);  request(3000.0);  follow_schedule(WINDOW);  toggle_inputs(300);
        wait_for(1, 0);   request(2100.0);  follow_schedule(WINDOW);  toggle_inputs(300);
        wait_for(9, 1);   request(200.0);   follow_schedule(WINDOW);  toggle_inputs(300);
        wait_for(48, 0);  request(60000.0); follow_schedule(WINDOW);  toggle_inputs(300);
        wait_for(49, 1);  request(900.0);   follow_schedule(WINDOW);  toggle_inputs(300);
        wait_for(0, 0);   request(1100.0);  follow_schedule(WINDOW);  toggle_inputs(300);

        // requests during a restore, each restarting it
        wait_for(47, 1);  request(1000.0);  follow_schedule(3);
        #200;             request(1200.0);  follow_schedule(2 * SYNC_EDGES + 130);
        #200;             request(2000.0);  follow_schedule(WINDOW);  toggle_inputs(300);

        // long run with the inputs toggling mid-frame
        toggle_inputs(20 * 2 * FRAME_CYCLES);

        // CDS readings, within the full scale of each gain
        read_current(1'b0, 2'b00, 200e-12);
        read_current(1'b0, 2'b01, 80e-12);
        read_current(1'b0, 2'b10, -60e-12);
        read_current(1'b1, 2'b00, 2e-9);

        compare_restores();
        if (compared < MIN_COMPARED)
            fail($sformatf("only %0d restores compared with the power-up restore", compared));

        if (cds_conditions != 4) fail("not every CDS condition was read");
        if (failures > PRINT_LIMIT) $display("%0d further failures not printed", failures - PRINT_LIMIT);
        $display("%0d half-period checks, %0d restores compared", checks, compared);
        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------

    initial begin
        #(400 * FRAME_CYCLES * PERIOD);
        $fatal(1, "the testbench did not finish within 400 frames");
    end

endmodule
