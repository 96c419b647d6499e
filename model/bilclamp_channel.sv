// ============================================================================
// bilclamp_channel.sv  Real-number model of the analog channel
// ============================================================================
`timescale 1ns / 1ps

// Parameters are read from the file named by +model_params=FILE, one
// "name value" pair a line in SI units, with # starting a comment. A name
// left out keeps its design value below, and an unknown name is fatal.
// +model_seed=N seeds the noise.
//
//   name             design value  meaning
//   v_cmd            0.3           command voltage, V
//   v_bath           0.5           far end of the electrode, V
//   v_offset         0             clamp offset, pad minus v_cmd while integrating, V
//   c_electrode      47e-12        electrode capacitance, F
//   r_electrode      10e9          electrode resistance, Ohm
//   c_summing        4e-12         summing node X with OTA1's input, F
//   c_unit           100e-15       one C_F unit at the corner, F
//   integ_gain_100f  1             vint step over q/C_F at 100 fF
//   integ_gain_1p    1             vint step over q/C_F at 1 pF
//   loop_tau         3.5e-6        integrating loop time constant at 100 fF, s
//   pedestal         0             vint step when S1 opens, V
//   i_offset         0             zero-input current into X while integrating, A
//   i_leak           0             leakage into the pad, A
//   vint_min         0.05          ends of OTA1's output swing, V
//   vint_max         1.55
//   v_mid            0.495         post-amplifier reference, V
//   post_gain_1      1             post-amplifier gain at G = 1, 5 and 10
//   post_gain_5      5
//   post_gain_10     10
//   vpost_min        0.10          post-amplifier output range, V
//   vpost_max        0.95
//   lpf_tau          0.3e-6        low-pass time constant, s
//   follower_gain    0.992         out over vlpf
//   follower_shift   0.53          out at vlpf = 0, V
//   noise_rms        2.5e-12       rms of one CDS reading from noise at 100 fF, A
//   t_cds            37e-6         CDS interval, s
//   time_step        50e-9         update interval of the output, s

// tst_en and C_test are not modelled, because the test readback is a
// transistor-level row and no record of the model uses the tester ramp.

module bilclamp_channel (
    input  logic sin, rst_int, restore, rst_post, tst_en, samp_i, samp_f, cf, ga, gb,
    input  real  i_in,    // electrode current into the pad, A
    output real  v_out    // follower output to the ADC, V
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real v_cmd           = 0.3;
    real v_bath          = 0.5;
    real v_offset        = 0.0;
    real c_electrode     = 47e-12;
    real r_electrode     = 10e9;
    real c_summing       = 4e-12;
    real c_unit          = 100e-15;
    real integ_gain_100f = 1.0;
    real integ_gain_1p   = 1.0;
    real loop_tau        = 3.5e-6;
    real pedestal        = 0.0;
    real i_offset        = 0.0;
    real i_leak          = 0.0;
    real vint_min        = 0.05;
    real vint_max        = 1.55;
    real v_mid           = 0.495;
    real post_gain_1     = 1.0;
    real post_gain_5     = 5.0;
    real post_gain_10    = 10.0;
    real vpost_min       = 0.10;
    real vpost_max       = 0.95;
    real lpf_tau         = 0.3e-6;
    real follower_gain   = 0.992;
    real follower_shift  = 0.53;
    real noise_rms       = 2.5e-12;
    real t_cds           = 37e-6;
    real time_step       = 50e-9;

    integer seed = 1;

    // A case on a string is not supported by Icarus, hence the chain.
    task automatic set_parameter(input string name, input real value);
        if (name == "v_cmd")           v_cmd           = value;
        else if (name == "v_bath")          v_bath          = value;
        else if (name == "v_offset")        v_offset        = value;
        else if (name == "c_electrode")     c_electrode     = value;
        else if (name == "r_electrode")     r_electrode     = value;
        else if (name == "c_summing")       c_summing       = value;
        else if (name == "c_unit")          c_unit          = value;
        else if (name == "integ_gain_100f") integ_gain_100f = value;
        else if (name == "integ_gain_1p")   integ_gain_1p   = value;
        else if (name == "loop_tau")        loop_tau        = value;
        else if (name == "pedestal")        pedestal        = value;
        else if (name == "i_offset")        i_offset        = value;
        else if (name == "i_leak")          i_leak          = value;
        else if (name == "vint_min")        vint_min        = value;
        else if (name == "vint_max")        vint_max        = value;
        else if (name == "v_mid")           v_mid           = value;
        else if (name == "post_gain_1")     post_gain_1     = value;
        else if (name == "post_gain_5")     post_gain_5     = value;
        else if (name == "post_gain_10")    post_gain_10    = value;
        else if (name == "vpost_min")       vpost_min       = value;
        else if (name == "vpost_max")       vpost_max       = value;
        else if (name == "lpf_tau")         lpf_tau         = value;
        else if (name == "follower_gain")   follower_gain   = value;
        else if (name == "follower_shift")  follower_shift  = value;
        else if (name == "noise_rms")       noise_rms       = value;
        else if (name == "t_cds")           t_cds           = value;
        else if (name == "time_step")       time_step       = value;
        else $fatal(1, "bilclamp_channel: unknown parameter %s", name);
    endtask

    task automatic read_parameters(input string path);
        integer file, count;
        string  line, name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "bilclamp_channel: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count == 2) set_parameter(name, value);
            else if (count > 0) $fatal(1, "bilclamp_channel: cannot read line \"%s\" of %s", line, path);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real    v_pad;       // electrode voltage while Sin is open
    real    error;       // summing node minus the clamp level
    real    charge;      // charge on C_F since S1 opened
    real    v_int, v_post, v_lpf;
    real    v_hold;      // vint when the post amplifier was released
    real    noise;       // noise of the present CDS sample, as charge on C_F
    real    current;     // i_in over the interval being advanced
    realtime t_last;

    // two-state, so an unknown control at the start reads as open
    bit     sin_q, reset_q, restore_q, post_q, cf_q, ga_q, gb_q, strobe_q;

    function automatic real c_feedback();
        return cf_q ? 10.0 * c_unit : c_unit;
    endfunction

    function automatic real integ_gain();
        return cf_q ? integ_gain_1p : integ_gain_100f;
    endfunction

    function automatic real post_gain();
        return gb_q ? post_gain_10 : (ga_q ? post_gain_5 : post_gain_1);
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // The loop settles with a time constant set by its feedback factor, so
    // loop_tau, taken at 100 fF, is scaled for 1 pF.
    function automatic real tau();
        real c_in;
        c_in = c_electrode + c_summing;
        return loop_tau * ((c_in + c_feedback()) / c_feedback()) / ((c_in + c_unit) / c_unit);
    endfunction

    // noise_rms is the figure at 100 fF. Most of it is folded OTA1 noise, which
    // grows with the square root of the loop bandwidth, so at 1 pF each draw
    // is scaled by sqrt(loop_tau / tau).
    function automatic real noise_charge();
        return $dist_normal(seed, 0, 1000000) / 1.0e6 * noise_rms * $sqrt(loop_tau / tau())
               * t_cds / $sqrt(2.0);
    endfunction

    // ------------------------------------------------------------------------
    // Integrator and output stages over one interval
    // ------------------------------------------------------------------------

    // Each interval is advanced exactly for constant controls and current,
    // so a control edge or a change of i_in first closes the interval before.
    task automatic advance();
        real h, c_in, i_pad, e_final, decay, v_start, rate;
        h      = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        if (h <= 0.0) return;
        c_in = c_electrode + c_summing;

        if (restore_q) begin
            // S2 and S3 hold the pad and X at v_cmd, S1 is open
            v_pad  = v_cmd;
            error  = -v_offset;
            charge = 0.0;
        end else if (sin_q && reset_q) begin
            // reset loop closed around X and the pad
            error  = 0.0;
            v_pad  = v_cmd + v_offset;
            charge = 0.0;
        end else if (sin_q) begin
            // pad joined to X, the loop pulls the error to its lag
            i_pad   = current + (v_bath - v_cmd - v_offset - error) / r_electrode + i_leak + i_offset;
            e_final = i_pad * tau() / c_in;
            decay   = $exp(-h / tau());
            charge += i_pad * h + c_in * (error - (e_final + (error - e_final) * decay));
            error   = e_final + (error - e_final) * decay;
            v_pad   = v_cmd + v_offset + error;
        end else begin
            // Sin open, the pad floats and X sees only its own currents
            v_pad += (current + (v_bath - v_pad) / r_electrode + i_leak) * h / c_electrode;
            charge = reset_q ? 0.0 : charge + i_offset * h;
            error  = 0.0;
        end

        if (reset_q || restore_q) v_int = v_cmd + v_offset;
        else v_int = clip(v_cmd + v_offset + pedestal - integ_gain() * (charge + noise) / c_feedback(),
                          vint_min, vint_max);

        v_start = v_post;
        if (post_q) begin
            v_hold = v_int;
            v_post = v_mid;
        end else begin
            v_post = clip(v_mid - post_gain() * (v_int - v_hold), vpost_min, vpost_max);
        end

        // low-pass taken exactly for vpost moving linearly over the interval
        rate  = (v_post - v_start) / h;
        v_lpf = v_post - rate * lpf_tau + (v_lpf - v_start + rate * lpf_tau) * $exp(-h / lpf_tau);
        v_out = follower_shift + follower_gain * v_lpf;
    endtask

    // Sin closing shares the pad's charge with X. The noise is a fresh draw at
    // the release of the post amplifier and at the V_i strobe, so V_i and V_f
    // carry independent samples. Its rms, noise_rms, is the sampled figure of
    // the noise bench (irn_sampled_pa), the bench's estimate for 100 Hz to
    // 5 kHz, and it is given to every CDS reading as white noise. One draw is
    // therefore noise_rms t_cds / sqrt(2) of charge on C_F.
    task automatic update_controls();
        bit sin_next;
        sin_next = sin;
        if (sin_next && !sin_q && !restore_q)
            error = c_electrode * (v_pad - v_cmd - v_offset) / (c_electrode + c_summing);
        if (!rst_post && post_q) noise = noise_charge();
        sin_q     = sin_next;
        reset_q   = rst_int;
        restore_q = restore;
        post_q    = rst_post;
        cf_q      = cf;
        ga_q      = ga;
        gb_q      = gb;
    endtask

    // ------------------------------------------------------------------------
    // Start, events and output updates
    // ------------------------------------------------------------------------

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        void'($value$plusargs("model_seed=%d", seed));
        v_pad   = v_cmd;
        error   = 0.0;
        charge  = 0.0;
        noise   = 0.0;
        current = 0.0;
        v_int   = v_cmd + v_offset;
        v_hold  = v_int;
        v_post  = v_mid;
        v_lpf   = v_mid;
        v_out   = follower_shift + follower_gain * v_mid;
        t_last  = $realtime;
        {sin_q, reset_q, restore_q, post_q, cf_q, ga_q, gb_q} = '0;
        #0 update_controls();
        forever begin
            #(time_step * 1e9);
            advance();
        end
    end

    always @(sin or rst_int or restore or rst_post or cf or ga or gb) begin
        advance();
        update_controls();
    end

    // The strobes bring the output up to date, so the ADC sees no stale value.
    // The next noise draw follows the V_i sample, never precedes it.
    always @(samp_i or samp_f) begin
        advance();
        if (strobe_q && !samp_i) noise = noise_charge();
        strobe_q = samp_i;
    end

    always @(i_in) begin
        advance();
        current = i_in;
    end

endmodule
