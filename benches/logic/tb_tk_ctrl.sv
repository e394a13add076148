// ------------------------------------------------------------------------
// tb_tk_ctrl.sv  Self-checking testbench of the controller
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_tk_ctrl;

    // ====================================================================
    // Constants
    // ====================================================================

    // analog model
    localparam real PERIOD_NS = 80.0;
    localparam real STEP_MV   = 0.75;
    localparam real CELL_MV   = 30.0;

    // specified sequence, in cycles
    localparam int SYNC_CYCLES    = 2;
    localparam int STARTUP_CYCLES = 32;
    localparam int STEP_WAIT      = 16;
    localparam int STEP_FIRES     = 8;
    localparam int STEP_ONES      = 5;
    localparam int HEAVY_BITS     = 8;
    localparam int HEAVY_WAIT     = 9;
    localparam int LIGHT_WAIT     = 64;
    localparam int VOTE_FIRES     = 7;
    localparam int VOTE_ONES      = 4;
    localparam int WARMUP_FIRES   = 4;
    localparam int TIE_SETTLE     = 8;
    localparam int STEP_CYCLES    = STEP_WAIT + STEP_FIRES;
    localparam int SEARCH_CYCLES  = STARTUP_CYCLES + 6 * STEP_CYCLES;
    localparam int HEAVY_CYCLES   = HEAVY_WAIT + VOTE_FIRES;
    localparam int LIGHT_CYCLES   = LIGHT_WAIT + VOTE_FIRES;
    localparam int TIMEOUT        = 400;

    // ====================================================================
    // Controller
    // ====================================================================

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        recal = 1'b0;
    logic        start = 1'b0;
    logic [59:0] challenge = '0;
    logic        q = 1'b0;
    logic [59:0] seln;
    logic        cal, caln;
    logic [5:0]  trimp, trimn;
    logic        response, valid, busy, cal_done, cal_rail, err, clk_en;

    tk_ctrl dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // ====================================================================
    // Comparator and array model
    // ====================================================================

    // The kit's clock gate passes a rising edge to the comparator only if
    // CLK_EN was high in the low phase before it. On every other edge the
    // comparator stays precharged and the latch holds Q. A fire taken
    // before the inputs have settled returns the opposite of the settled
    // decision, so a short wait in the controller shows up as wrong bits.
    bit     fired       = 1'b0;
    real    offset_mv   = 0.0;
    real    noise_mv    = 0.0;
    real    forced_mv   = 0.0;
    bit     forcing     = 1'b0;
    real    cell_mv [60];
    integer seed        = 20261;
    real    changed_ns  = 0.0;

    // TRIMP takes tap code_p and TRIMN tap 63 - code_n, so equal codes
    // give the code's trim and codes one apart the mean of their two trims.
    function automatic real residual_mv(input logic [5:0] code_p, input logic [5:0] code_n);
        return offset_mv + STEP_MV * ((real'(code_p) + real'(code_n)) / 2.0 - 31.5);
    endfunction

    function automatic real code_mv(input logic [5:0] code);
        return residual_mv(code, code);
    endfunction

    function automatic int set_bits(input logic [59:0] word);
        int n = 0;
        for (int i = 0; i < 60; i++) n += word[i];
        return n;
    endfunction

    function automatic real array_mv(input logic [59:0] selected);
        real sum = 0.0;
        int  n   = 0;
        for (int i = 0; i < 60; i++)
            if (selected[i]) begin
                sum += cell_mv[i];
                n++;
            end
        return n == 0 ? 0.0 : sum / n;
    endfunction

    function automatic real settle_ns(input logic [59:0] selected);
        if (cal)                      return 12 * PERIOD_NS;
        if (set_bits(selected) >= 8)  return 8.75 * PERIOD_NS;
        return 45 * PERIOD_NS;
    endfunction

    always @(seln or trimp or trimn or cal) changed_ns = $realtime;

    always @(posedge clk) begin : fire
        real settled, noisy;
        logic [59:0] selected;
        fired = clk_en === 1'b1;
        #1;
        if (fired) begin
            selected = ~seln;
            if (forcing)  settled = forced_mv;
            else if (cal) settled = residual_mv(trimp, trimn);
            else          settled = array_mv(selected) + residual_mv(trimp, trimn);
            noisy = settled + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
            if (!cal && selected == '0)
                q <= 1'($dist_uniform(seed, 0, 1));
            else if ($realtime - changed_ns < settle_ns(selected))
                q <= !(settled > 0.0);
            else
                q <= noisy > 0.0;
        end
    end

    // ====================================================================
    // Checks
    // ====================================================================

    int failures = 0;

    initial $timeformat(-9, 0, " ns", 0);

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endtask

    // ====================================================================
    // Reference model
    // ====================================================================

    // The model steps through the specified sequence on the requests and Q
    // that the controller samples at each falling edge, and every output is
    // compared with it 1 ns later. It also holds the two edges of the reset
    // synchroniser and the cycle with CAL and CALN both high at each change
    // of input. The centring step follows the sixth search step unless the
    // search ended at code 63, and the tie settle follows the calibration.
    // CLK_EN is predicted from the edge counts alone, as the enable of the
    // rising edge before the next sampling edge.
    typedef enum {SYNC, CALIBRATE, UNTIE, IDLE, RESPOND} phase_t;

    phase_t      phase;
    int          phase_edges;
    int          wait_cycles;
    bit          light_request;
    logic [7:0]  samples = '0;
    logic [7:0]  enables = '0;
    logic [59:0] model_seln;
    logic        model_cal;
    logic        model_caln;
    logic [5:0]  model_trimp;
    logic [5:0]  model_trimn;
    logic [5:0]  model_searched;
    logic        model_response;
    logic        model_valid;
    logic        model_busy;
    logic        model_cal_done;
    logic        model_cal_rail;
    logic        model_err;
    logic        model_clk_en;
    logic        model_rail;
    int          window_fires;
    int          stray_fires = 0;
    int          step_fires_seen = 0;
    int          heavy_fires_seen = 0;
    int          light_fires_seen = 0;
    int          untie_seen = 0;
    int          cal_seen [9];
    int          vote_seen [8];
    int          centring_seen [2];
    int          skipped_seen = 0;
    int          lowest_seen [2];

    function automatic int ones_of(input logic [7:0] bits, input int n);
        int count = 0;
        for (int i = 0; i < n; i++) count += bits[i];
        return count;
    endfunction

    task automatic model_reset();
        phase          = SYNC;
        phase_edges    = 0;
        model_seln     = '0;
        model_cal      = 1'b1;
        model_caln     = 1'b1;
        model_trimp    = 6'd32;
        model_trimn    = 6'd32;
        model_searched = 6'd32;
        model_response = 1'b0;
        model_valid    = 1'b0;
        model_busy     = 1'b1;
        model_cal_done = 1'b0;
        model_cal_rail = 1'b0;
        model_err      = 1'b0;
        model_clk_en   = 1'b0;
        window_fires   = 0;
    endtask

    // The rail flag is held until the tie settle ends.
    task automatic model_finish(input logic [5:0] code, input logic centred);
        phase       = UNTIE;
        phase_edges = 0;
        model_trimp = code;
        model_trimn = code;
        model_caln  = 1'b1;
        model_rail  = centred ? code == 6'd0 : 1'b1;
    endtask

    // Enable of the rising edge before the next sampling edge
    function automatic logic model_fires();
        int next;
        next = phase_edges + 1;
        case (phase)
            CALIBRATE: return next > STARTUP_CYCLES
                              && (next - STARTUP_CYCLES - 1) % STEP_CYCLES >= STEP_WAIT - WARMUP_FIRES;
            RESPOND:   return 1'b1;
            default:   return 1'b0;
        endcase
    endfunction

    // Every counted decision must come from an enabled edge.
    task automatic check_window(input int fires, input int expected, input string what);
        check(ones_of(enables, fires) == fires,
              $sformatf("%s counted %0d disabled edges", what, fires - ones_of(enables, fires)));
        check(window_fires == expected,
              $sformatf("%s fired on %0d edges, expected %0d", what, window_fires, expected));
        window_fires = 0;
    endtask

    task automatic model_edge(input logic take_recal, input logic take_start,
                              input logic [59:0] word);
        int step, bit_index, ones;
        bit centring_ones;

        // break before make on the comparator input
        if (phase != SYNC && model_cal && model_caln) begin
            if (phase == CALIBRATE) model_caln = 1'b0;
            else                    model_cal  = 1'b0;
        end

        phase_edges++;
        case (phase)

            SYNC:
                if (phase_edges == SYNC_CYCLES) begin
                    phase       = CALIBRATE;
                    phase_edges = 0;
                end

            CALIBRATE: begin
                step = phase_edges - STARTUP_CYCLES;
                if (step > 0 && step % STEP_CYCLES == 0) begin
                    ones = ones_of(samples, STEP_FIRES);
                    cal_seen[ones]++;
                    step_fires_seen = window_fires;
                    check_window(STEP_FIRES, WARMUP_FIRES + STEP_FIRES, "calibration step");
                    if (step / STEP_CYCLES <= 6) begin
                        // search step
                        bit_index = 6 - step / STEP_CYCLES;
                        if (ones >= STEP_ONES) model_trimp[bit_index] = 1'b0;
                        if (bit_index > 0) begin
                            model_trimp[bit_index - 1] = 1'b1;
                            model_trimn = model_trimp;
                        end else begin
                            model_searched = model_trimp;
                            model_trimn    = model_trimp;
                            if (model_searched == 6'd63) begin
                                skipped_seen++;
                                model_finish(model_searched, 1'b0);
                            end else begin
                                model_trimp = model_searched + 6'd1;
                            end
                        end
                    end else begin
                        // centring step
                        centring_ones = ones >= STEP_ONES;
                        centring_seen[centring_ones]++;
                        if (model_searched == 6'd0) lowest_seen[centring_ones]++;
                        model_finish(centring_ones ? model_trimn : model_trimp, 1'b1);
                    end
                end
            end

            UNTIE: begin
                untie_seen++;
                if (phase_edges == TIE_SETTLE) begin
                    phase          = IDLE;
                    model_busy     = 1'b0;
                    model_cal_done = 1'b1;
                    model_cal_rail = model_rail;
                end
            end

            IDLE:
                if (take_recal) begin
                    phase          = CALIBRATE;
                    phase_edges    = 0;
                    model_cal      = 1'b1;
                    model_trimp    = 6'd32;
                    model_trimn    = 6'd32;
                    model_busy     = 1'b1;
                    model_cal_done = 1'b0;
                    model_cal_rail = 1'b0;
                    model_err      = 1'b0;
                end else if (take_start) begin
                    model_response = 1'b0;
                    model_valid    = 1'b0;
                    model_err      = word == '0;
                    if (word != '0) begin
                        phase         = RESPOND;
                        phase_edges   = 0;
                        light_request = set_bits(word) < HEAVY_BITS;
                        wait_cycles   = light_request ? LIGHT_WAIT : HEAVY_WAIT;
                        model_seln    = ~word;
                        model_busy    = 1'b1;
                    end
                end

            RESPOND:
                if (phase_edges == wait_cycles + VOTE_FIRES) begin
                    ones = ones_of(samples, VOTE_FIRES);
                    vote_seen[ones]++;
                    if (light_request) begin
                        light_fires_seen = window_fires;
                        check_window(VOTE_FIRES, LIGHT_WAIT + VOTE_FIRES, "light request");
                    end else begin
                        heavy_fires_seen = window_fires;
                        check_window(VOTE_FIRES, HEAVY_WAIT + VOTE_FIRES, "heavy request");
                    end
                    phase          = IDLE;
                    model_seln     = '0;
                    model_response = ones >= VOTE_ONES;
                    model_valid    = 1'b1;
                    model_busy     = 1'b0;
                end

        endcase

        model_clk_en = model_fires();
    endtask

    task automatic compare(input string name, input logic [59:0] seen, input logic [59:0] expected);
        if (seen !== expected)
            check(0, $sformatf("%s is %0h, expected %0h (%s, edge %0d)",
                               name, seen, expected, phase.name(), phase_edges));
    endtask

    initial begin
        model_reset();
        foreach (cal_seen[i]) cal_seen[i] = 0;
        foreach (vote_seen[i]) vote_seen[i] = 0;
        foreach (centring_seen[i]) centring_seen[i] = 0;
        foreach (lowest_seen[i]) lowest_seen[i] = 0;
    end

    // A fire taken just before a reset belongs to the abandoned window.
    always @(negedge rst_n) begin
        model_reset();
        fired = 1'b0;
    end

    always @(negedge clk) begin : sampling_edge
        samples = {samples[6:0], q};
        enables = {enables[6:0], fired};
        if (fired) begin
            if (phase == CALIBRATE || phase == RESPOND) window_fires++;
            else                                        stray_fires++;
        end
        if (rst_n === 1'b1) model_edge(recal, start, challenge);
        #1;
        compare("seln",     seln,          model_seln);
        compare("cal",      60'(cal),      60'(model_cal));
        compare("caln",     60'(caln),     60'(model_caln));
        compare("trimp",    60'(trimp),    60'(model_trimp));
        compare("trimn",    60'(trimn),    60'(model_trimn));
        compare("response", 60'(response), 60'(model_response));
        compare("valid",    60'(valid),    60'(model_valid));
        compare("busy",     60'(busy),     60'(model_busy));
        compare("cal_done", 60'(cal_done), 60'(model_cal_done));
        compare("cal_rail", 60'(cal_rail), 60'(model_cal_rail));
        compare("err",      60'(err),      60'(model_err));
        compare("clk_en",   60'(clk_en),   60'(model_clk_en));
        count_unknown();
        if (phase == UNTIE)
            check(busy === 1'b1 && cal_done === 1'b0 && clk_en === 1'b0 && seln === '0
                  && caln === 1'b1 && (phase_edges == 0 || cal === 1'b0),
                  $sformatf("tie settle cycle %0d: busy %b, cal %b, clk_en %b, %0d cells off",
                            phase_edges, busy, cal, clk_en, set_bits(seln)));
    end

    // CAL and CALN are watched at every change from the first reset on, not
    // only after the edges.
    bit powered = 1'b0;

    always @(negedge rst_n) powered = 1'b1;

    always @(cal or caln)
        if (powered && cal === 1'b0 && caln === 1'b0) check(0, "cal and caln both low");

    // ====================================================================
    // Helpers
    // ====================================================================

    // Requests change on the rising edge, half a cycle from the sampling edge.
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic pulse_start(input logic [59:0] word);
        @(posedge clk);
        challenge = word;
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
    endtask

    task automatic pulse_recal();
        @(posedge clk);
        recal = 1'b1;
        @(posedge clk);
        recal = 1'b0;
    endtask

    // Edges from the call until busy falls
    task automatic wait_idle(output int taken);
        taken = 0;
        while (busy !== 1'b0 && taken < TIMEOUT * 4) begin
            @(negedge clk);
            #2;
            taken++;
        end
        if (busy !== 1'b0) check(0, "busy never fell");
    endtask

    // Code that a noise-free search reaches before the centring step
    function automatic logic [5:0] reference_search(input real offset);
        logic [5:0] code = 6'd32;
        for (int b = 5; b >= 0; b--) begin
            code[b] = 1'b1;
            if (offset + STEP_MV * (real'(code) - 31.5) > 0.0) code[b] = 1'b0;
        end
        return code;
    endfunction

    // Code that a noise-free calibration leaves
    function automatic logic [5:0] reference_code(input real offset);
        logic [5:0] code = reference_search(offset);
        if (code != 6'd63 && !(offset + STEP_MV * (real'(code) + 0.5 - 31.5) > 0.0)) code++;
        return code;
    endfunction

    // Cycles from the edge that takes RECAL to the edge that drops BUSY
    function automatic int calibration_cycles(input logic [5:0] searched);
        return (searched == 6'd63 ? SEARCH_CYCLES : SEARCH_CYCLES + STEP_CYCLES) + TIE_SETTLE;
    endfunction

    task automatic calibrate(input real offset, input real noise, input bit quiet);
        int taken;
        logic [5:0] expect_code;
        logic kept_valid, kept_response;
        offset_mv     = offset;
        noise_mv      = noise;
        kept_valid    = valid;
        kept_response = response;
        pulse_recal();
        @(negedge clk);
        #2;
        check(cal === 1'b1 && busy === 1'b1 && cal_done === 1'b0, "recal starts a calibration");
        wait_idle(taken);
        check(valid === kept_valid && response === kept_response, "recal keeps valid and response");
        check(taken == calibration_cycles(model_searched) - 1,
              $sformatf("calibration from code %0d took %0d cycles", model_searched, taken + 1));
        check(cal === 1'b0 && caln === 1'b1 && cal_done === 1'b1 && clk_en === 1'b0,
              "calibration done, operating input selected");
        check(trimp === trimn, $sformatf("codes %0d and %0d differ after calibration", trimp, trimn));
        check(cal_rail === (trimp == 6'd0 || model_searched == 6'd63), "cal_rail follows the code");
        expect_code = reference_code(offset);
        if (noise == 0.0) begin
            check(model_searched === reference_search(offset),
                  $sformatf("offset %.2f mV: search ended at %0d, expected %0d",
                            offset, model_searched, reference_search(offset)));
            check(trimp === expect_code, $sformatf("offset %.2f mV: code %0d, expected %0d",
                                                   offset, trimp, expect_code));
            if (trimp != 6'd0 && trimp != 6'd63)
                check(code_mv(trimp) <= STEP_MV / 2 && code_mv(trimp) > -STEP_MV / 2,
                      $sformatf("offset %.2f mV: residual %.3f mV", offset, code_mv(trimp)));
        end else if (trimp != 6'd0 && trimp != 6'd63) begin
            check(code_mv(trimp) <= STEP_MV / 2 + 3 * noise && code_mv(trimp) > -STEP_MV / 2 - 3 * noise,
                  $sformatf("noisy offset %.2f mV: residual %.3f mV", offset, code_mv(trimp)));
        end
        if (!quiet)
            $display("offset %7.2f mV  noise %.2f mV  search %2d  code %2d  residual %6.3f mV  rail %0d",
                     offset, noise, model_searched, trimp, code_mv(trimp), cal_rail);
    endtask

    task automatic respond(input logic [59:0] word, input bit check_sign);
        int  taken;
        real settled;
        settled = (forcing ? forced_mv : array_mv(word) + code_mv(trimp));
        pulse_start(word);
        #1;
        check(busy === 1'b1 && valid === 1'b0 && seln === ~word, "start applies the challenge");
        wait_idle(taken);
        check(taken == (set_bits(word) >= HEAVY_BITS ? HEAVY_CYCLES : LIGHT_CYCLES),
              $sformatf("%0d-bit challenge answered after %0d cycles", set_bits(word), taken));
        check(valid === 1'b1 && err === 1'b0, "valid after the response");
        check(seln === '0, "every cell selected between challenges");
        if (check_sign)
            check(response === (settled > 0.0),
                  $sformatf("%0d-bit challenge at %.2f mV gave %0d", set_bits(word), settled, response));
    endtask

    function automatic logic [59:0] random_word(input int bits);
        logic [59:0] word = '0;
        int i;
        while (set_bits(word) < bits) begin
            i = $dist_uniform(seed, 0, 59);
            word[i] = 1'b1;
        end
        return word;
    endfunction

    // ====================================================================
    // Reset state
    // ====================================================================

    int unknown_outputs = 0;

    task automatic count_unknown();
        int n = 0;
        n += (^seln === 1'bx);
        n += (^cal === 1'bx);
        n += (^caln === 1'bx);
        n += (^trimp === 1'bx);
        n += (^trimn === 1'bx);
        n += (^response === 1'bx);
        n += (^valid === 1'bx);
        n += (^busy === 1'bx);
        n += (^cal_done === 1'bx);
        n += (^cal_rail === 1'bx);
        n += (^err === 1'bx);
        n += (^clk_en === 1'bx);
        if (n > unknown_outputs) unknown_outputs = n;
    endtask

    task automatic check_reset_state(input string when);
        count_unknown();
        check(seln === '0 && cal === 1'b1 && caln === 1'b1 && trimp === 6'd32 && trimn === 6'd32
              && busy === 1'b1 && valid === 1'b0 && response === 1'b0 && cal_done === 1'b0
              && cal_rail === 1'b0 && err === 1'b0 && clk_en === 1'b0, {"reset state ", when});
    endtask

    // ====================================================================
    // Sequence
    // ====================================================================

    int          taken;
    logic [59:0] word;
    int          missing;
    real         offsets [10] = '{-23.0, -11.1, -4.2, -0.4, 0.0, 0.35, 2.6, 9.9, 17.7, 22.0};

    // Offset whose zero crossing lies the given fraction of a step above code
    function automatic real crossing_offset(input int code, input real fraction);
        return -STEP_MV * (real'(code) + fraction - 31.5);
    endfunction

    task automatic centred(input int code, input real fraction, input logic [5:0] expected,
                           input string what);
        calibrate(crossing_offset(code, fraction), 0.0, 0);
        check(model_searched === 6'(code) && trimp === expected,
              $sformatf("%s: search %0d, code %0d, expected %0d and %0d",
                        what, model_searched, trimp, code, expected));
    endtask

    initial begin
        for (int i = 0; i < 60; i++) cell_mv[i] = CELL_MV * $dist_normal(seed, 0, 1000) / 1000.0;

        // power-up reset
        // RST_N falls at 1 ns rather than starting low, because Verilator
        // starts every register at 0 and only an edge applies the reset.
        #1 rst_n = 1'b0;
        cycles(3);
        #1;
        check_reset_state("at power-up");

        // first calibration
        offset_mv = 5.3;
        #20 rst_n = 1'b1;
        wait_idle(taken);
        check(taken == SYNC_CYCLES + calibration_cycles(reference_search(5.3)),
              $sformatf("first calibration took %0d cycles", taken));
        check(trimp === reference_code(5.3) && trimn === trimp, "first calibration code");
        count_unknown();

        // noise-free search and range
        foreach (offsets[i]) calibrate(offsets[i], 0.0, 0);
        calibrate(30.0, 0.0, 0);
        check(trimp === 6'd0 && cal_rail === 1'b1, "positive offset beyond range rails at code 0");
        calibrate(-30.0, 0.0, 0);
        check(trimp === 6'd63 && cal_rail === 1'b1, "negative offset beyond range rails at code 63");
        calibrate(1.1, 0.0, 0);
        check(cal_rail === 1'b0, "recal clears cal_rail");

        // centring step, crossing 0.3 and 0.7 of a step above the search's code
        centred(40, 0.3, 6'd40, "crossing 0.3 above 40");
        centred(40, 0.7, 6'd41, "crossing 0.7 above 40");
        centred(17, 0.7, 6'd18, "crossing 0.7 above 17");
        centred(17, 0.3, 6'd17, "crossing 0.3 above 17");
        centred(31, 0.3, 6'd31, "crossing 0.3 above 31");
        centred(31, 0.7, 6'd32, "crossing 0.7 above 31");

        // centring step at the ends
        centred(0, 0.7, 6'd1, "crossing 0.7 above 0");
        check(cal_rail === 1'b0, "code 1 from the centring step is not a rail");
        centred(0, 0.3, 6'd0, "crossing 0.3 above 0");
        check(cal_rail === 1'b1, "code 0 kept by the centring step rails");
        centred(62, 0.7, 6'd63, "crossing 0.7 above 62");
        check(cal_rail === 1'b0, "code 63 from the centring step is not a rail");
        centred(62, 0.3, 6'd62, "crossing 0.3 above 62");
        check(cal_rail === 1'b0, "code 62 kept by the centring step is not a rail");
        centred(63, 0.3, 6'd63, "crossing 0.3 above 63, centring skipped");
        check(cal_rail === 1'b1, "code 63 without the centring step rails");

        // noisy searches, every count of 8
        for (int i = 0; i < 40; i++)
            calibrate(-20.0 + i * 1.013, 1.2, 1);

        // responses, noise-free
        calibrate(-3.3, 0.0, 0);
        respond({60{1'b1}}, 1);
        for (int bits = 1; bits <= 12; bits++) respond(random_word(bits), 1);
        for (int i = 0; i < 8; i++) respond(random_word($dist_uniform(seed, 13, 60)), 1);
        word = '0;
        word[59] = 1'b1;
        respond(word, 1);
        word = '0;
        word[0] = 1'b1;
        respond(word, 1);

        // responses, noisy, every count of 7
        forcing  = 1'b1;
        noise_mv = 1.0;
        for (int i = 0; i < 60; i++) begin
            forced_mv = -1.5 + i * 0.05;
            respond(random_word(20), 0);
        end
        forcing  = 1'b0;
        noise_mv = 0.0;

        // empty challenge refused
        pulse_start('0);
        #1;
        check(err === 1'b1 && busy === 1'b0 && valid === 1'b0, "empty challenge sets err");
        for (int i = 0; i < 4; i++) begin
            @(negedge clk);
            #2;
            check(busy === 1'b0 && seln === '0, "empty challenge never goes busy");
        end
        respond(random_word(30), 1);
        check(err === 1'b0, "next request clears err");
        pulse_start('0);
        pulse_recal();
        #1;
        check(err === 1'b0 && cal === 1'b1, "recal clears err");
        wait_idle(taken);

        // requests while busy
        word = random_word(3);
        pulse_start(word);
        cycles(5);
        challenge = ~word;
        start = 1'b1;
        recal = 1'b1;
        cycles(64);
        start = 1'b0;
        recal = 1'b0;
        check(seln === ~word && cal === 1'b0, "start and recal ignored while busy");
        wait_idle(taken);
        check(valid === 1'b1 && response === (array_mv(word) + code_mv(trimp) > 0.0),
              "busy response unaffected");
        pulse_start(random_word(2));
        cycles(10);
        pulse_start('0);
        #1;
        check(err === 1'b0 && busy === 1'b1, "empty challenge ignored while busy");
        wait_idle(taken);
        check(valid === 1'b1 && err === 1'b0, "response after an ignored empty challenge");

        // requests while calibrating
        pulse_recal();
        cycles(10);
        pulse_recal();
        pulse_start(random_word(40));
        cycles(1);
        check(seln === '0 && cal === 1'b1 && trimp === 6'd32 && trimn === 6'd32,
              "start and recal ignored in start-up");
        cycles(60);
        pulse_recal();
        pulse_start(random_word(40));
        cycles(1);
        check(seln === '0 && cal === 1'b1, "start and recal ignored in a search step");
        wait_idle(taken);
        check(trimp === reference_code(offset_mv), "search unaffected by requests");
        pulse_recal();
        cycles(SEARCH_CYCLES + 4);
        pulse_recal();
        pulse_start(random_word(40));
        cycles(1);
        check(seln === '0 && cal === 1'b1 && busy === 1'b1 && trimp === trimn + 6'd1,
              "start and recal ignored in the centring step");
        wait_idle(taken);
        check(trimp === reference_code(offset_mv) && trimn === trimp, "centring unaffected by requests");
        pulse_recal();
        wait (phase == UNTIE);
        pulse_recal();
        pulse_start(random_word(40));
        cycles(1);
        check(phase == UNTIE && seln === '0 && cal === 1'b0 && busy === 1'b1 && cal_done === 1'b0,
              "start and recal ignored in the tie settle");
        wait_idle(taken);
        check(seln === '0 && trimp === reference_code(offset_mv) && trimn === trimp,
              "tie settle unaffected by requests");

        // start and recal together
        @(posedge clk);
        challenge = random_word(20);
        start = 1'b1;
        recal = 1'b1;
        @(posedge clk);
        start = 1'b0;
        recal = 1'b0;
        check(cal === 1'b1 && busy === 1'b1 && seln === '0, "recal taken over start");
        wait_idle(taken);

        // start held high
        word = random_word(12);
        @(posedge clk);
        challenge = word;
        start = 1'b1;
        @(negedge clk);
        #2;
        wait_idle(taken);
        check(valid === 1'b1 && taken == HEAVY_CYCLES, "first response under a held start");
        @(negedge clk);
        #2;
        check(busy === 1'b1 && valid === 1'b0 && seln === ~word, "held start taken again");
        @(posedge clk);
        start = 1'b0;
        wait_idle(taken);
        check(valid === 1'b1 && taken == HEAVY_CYCLES, "second response under a held start");

        // valid kept through a recal
        respond(random_word(25), 1);
        calibrate(12.4, 0.0, 0);
        check(trimp === reference_code(12.4), "recal tracks a changed offset");
        check(valid === 1'b1, "valid kept through a recal");
        pulse_start(random_word(60));
        #1;
        check(valid === 1'b0 && busy === 1'b1, "start clears valid");
        wait_idle(taken);

        // reset during a response and during calibration
        pulse_start(random_word(5));
        cycles(20);
        #7 rst_n = 1'b0;
        #1 check_reset_state("in a response wait");
        cycles(2);
        #3 rst_n = 1'b1;
        offset_mv = -7.7;
        cycles(60);
        #11 rst_n = 1'b0;
        #1 check_reset_state("during calibration");
        cycles(1);
        #5 rst_n = 1'b1;
        wait_idle(taken);
        check(taken == SYNC_CYCLES + calibration_cycles(reference_search(-7.7)),
              $sformatf("calibration after reset took %0d cycles", taken));
        check(trimp === reference_code(-7.7) && trimn === trimp, "calibration after reset");
        pulse_recal();
        cycles(SEARCH_CYCLES + 10);
        check(busy === 1'b1 && trimp === trimn + 6'd1, "centring step under way before the reset");
        #11 rst_n = 1'b0;
        #1 check_reset_state("in the centring step");
        cycles(1);
        #5 rst_n = 1'b1;
        wait_idle(taken);
        check(taken == SYNC_CYCLES + calibration_cycles(reference_search(-7.7)),
              $sformatf("calibration after a reset in the centring step took %0d cycles", taken));
        check(trimp === reference_code(-7.7) && trimn === trimp, "calibration after a reset in the centring step");
        pulse_recal();
        wait (phase == UNTIE);
        cycles(3);
        #11 rst_n = 1'b0;
        #1 check_reset_state("in the tie settle");
        cycles(1);
        #5 rst_n = 1'b1;
        wait_idle(taken);
        check(taken == SYNC_CYCLES + calibration_cycles(reference_search(-7.7)),
              $sformatf("calibration after a reset in the tie settle took %0d cycles", taken));
        pulse_start(random_word(30));
        cycles(HEAVY_WAIT + 3);
        #9 rst_n = 1'b0;
        #1 check_reset_state("in a vote window");
        cycles(1);
        #4 rst_n = 1'b1;
        cycles(12);
        #6 rst_n = 1'b0;
        #1 check_reset_state("in start-up");
        #10 rst_n = 1'b1;
        wait_idle(taken);
        check(taken == SYNC_CYCLES + calibration_cycles(reference_search(-7.7)),
              $sformatf("calibration after a short reset took %0d cycles", taken));
        respond(random_word(9), 1);
        #7 rst_n = 1'b0;
        #1 check_reset_state("while valid");
        #30 rst_n = 1'b1;
        wait_idle(taken);
        respond(random_word(1), 1);

        // every count of a window and every end of the centring step seen
        missing = 0;
        foreach (cal_seen[i]) missing += (cal_seen[i] == 0);
        foreach (vote_seen[i]) missing += (vote_seen[i] == 0);
        check(missing == 0, $sformatf("%0d window counts never seen", missing));
        missing = (skipped_seen == 0);
        foreach (centring_seen[i]) missing += (centring_seen[i] == 0);
        foreach (lowest_seen[i]) missing += (lowest_seen[i] == 0);
        check(missing == 0, $sformatf("%0d outcomes of the centring step never seen", missing));
        $write("calibration windows by ones:");
        foreach (cal_seen[i]) $write(" %0d", cal_seen[i]);
        $write("\nvote windows by ones:");
        foreach (vote_seen[i]) $write(" %0d", vote_seen[i]);
        $write("\ncentring steps kept %0d and raised %0d (from code 0: %0d and %0d), skipped at 63 %0d",
               centring_seen[1], centring_seen[0], lowest_seen[1], lowest_seen[0], skipped_seen);
        $write("\nfires per window: calibration step %0d, heavy request %0d, light request %0d",
               step_fires_seen, heavy_fires_seen, light_fires_seen);
        $write("\nfires outside a window %0d, tie settle cycles %0d\n", stray_fires, untie_seen);

        check(stray_fires == 0, $sformatf("%0d fires outside a window", stray_fires));
        check(untie_seen > 0, "tie settle never seen");

        check(unknown_outputs == 0, $sformatf("%0d outputs unknown at a sampling edge", unknown_outputs));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
