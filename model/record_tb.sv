// ============================================================================
// record_tb.sv  Sequencer and channel model replaying a current record
// ============================================================================
`timescale 1ns / 1ps

// +stimulus=FILE lists "time_us current_pa" steps of the electrode current in
// time order. +cf_sel and +gain (0, 1 or 2 for G = 1, 5, 10) are held from
// the start, and the run ends at +stop_us. Every valid frame prints
// "frame <t_i us> <V_i> <t_f us> <V_f>" at its V_f strobe.
module record_tb;

    logic       clk = 0, rst_n = 1, cf_sel = 0, test = 0;
    logic [1:0] gain = 2'b00;
    logic       sin, rst_int, restore, rst_post, tst_en, samp_i, samp_f, cf, ga, gb;
    real        i_in = 0.0, v_out;

    sequencer        sequencer (.*);
    bilclamp_channel channel (.*);

    // ------------------------------------------------------------------------
    // Clock, reset and stimulus
    // ------------------------------------------------------------------------

    always #500 clk = ~clk;

    initial begin
        string  path;
        integer file, code, selected;
        real    stop_us, at_us, level_pa;
        if ($value$plusargs("cf_sel=%d", selected)) cf_sel = selected[0];
        if ($value$plusargs("gain=%d", selected))   gain   = selected == 2 ? 2'b10 : (selected == 1 ? 2'b01 : 2'b00);
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 1000.0;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "record_tb: no +stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "record_tb: cannot open %s", path);

        // the registers start unknown and reset on the falling rst_n
        fork
            begin #10 rst_n = 0; #2240 rst_n = 1; end
            #(stop_us * 1000.0) $finish;
        join_none

        while (!$feof(file)) begin
            code = $fscanf(file, "%f %f\n", at_us, level_pa);
            if (code == 2) begin
                if (at_us * 1000.0 < $realtime) $fatal(1, "record_tb: stimulus out of time order");
                #(at_us * 1000.0 - $realtime) i_in = level_pa * 1e-12;
            end else if (code != -1) begin
                $fatal(1, "record_tb: cannot read %s", path);
            end
        end
        $fclose(file);
    end

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------

    // A strobe leaves its unknown start with a falling edge, which is no sample.
    real t_i, v_i;
    bit  armed_i, armed_f, valid_i;

    always @(posedge samp_i) armed_i = 1;
    always @(posedge samp_f) armed_f = 1;

    always @(negedge samp_i) #0
        if (armed_i) begin
            t_i     = $realtime / 1000.0;
            v_i     = v_out;
            valid_i = 1;
            armed_i = 0;
        end

    always @(negedge samp_f) #0
        if (armed_f && valid_i) begin
            $display("frame %0.4f %0.9f %0.4f %0.9f", t_i, v_i, $realtime / 1000.0, v_out);
            armed_f = 0;
        end

endmodule
