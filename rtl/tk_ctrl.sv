// ------------------------------------------------------------------------
// tk_ctrl.sv  Calibration and voting controller of trait-key
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module tk_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        start,
    input  logic [59:0] challenge,
    input  logic        q,
    output logic [59:0] seln,
    output logic        cal,
    output logic        caln,
    output logic [5:0]  trimp,
    output logic [5:0]  trimn,
    output logic        response,
    output logic        valid,
    output logic        busy,
    output logic        cal_done,
    output logic        cal_rail,
    output logic        err,
    output logic        clk_en
);

    // ====================================================================
    // Timing
    // ====================================================================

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

    localparam logic [2:0] STARTUP = 3'd0,
                           SETTLE  = 3'd1,
                           COUNT   = 3'd2,
                           IDLE    = 3'd3,
                           UNTIE   = 3'd4;

    // ====================================================================
    // Reset release
    // ====================================================================

    // Reset asserts at once and releases on the second falling edge, so
    // no register leaves reset close to an active edge.
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // ====================================================================
    // Request decode
    // ====================================================================

    logic [5:0] set_bits;
    logic       heavy;
    logic       empty;

    always_comb begin
        set_bits = '0;
        for (int i = 0; i < 60; i++) set_bits = set_bits + 6'(challenge[i]);
    end

    assign heavy = set_bits >= 6'(HEAVY_BITS);
    assign empty = challenge == '0;

    // ====================================================================
    // Sequencer
    // ====================================================================

    logic [2:0] state;
    logic       calibrating;
    logic       centring;
    logic       long_wait;
    logic [2:0] bit_index;
    logic [6:0] ticks;
    logic [3:0] ones;
    logic [3:0] total;
    logic [5:0] cleared;
    logic [5:0] kept;
    logic [5:0] nearer;
    logic [5:0] found;
    logic       finished;
    logic       last_settle;
    logic       last_fire;
    logic [6:0] first_fire;

    // Ones of the window, the sample taken on this edge included
    assign total = ones + 4'(q);

    assign last_settle = calibrating ? ticks == 7'(STEP_WAIT - 1)
                                     : ticks == (long_wait ? 7'(LIGHT_WAIT - 1) : 7'(HEAVY_WAIT - 1));
    assign last_fire   = calibrating ? ticks == 7'(STEP_FIRES - 1) : ticks == 7'(VOTE_FIRES - 1);

    // A request fires through its whole wait. A one-bit array node has a
    // time constant of 2 to 9 cycles, and an eight-bit node closes about
    // half its distance to the clocked level each cycle after the select
    // step, so both must be fired to that level before the vote.
    assign first_fire  = calibrating ? 7'(STEP_WAIT - WARMUP_FIRES) : 7'd0;

    // A majority of ones means the trim pushes the decision high, so the
    // bit under test is cleared. Both trees hold the same code during the
    // search.
    assign cleared     = trimp & ~(6'b1 << bit_index);
    assign kept        = total >= 4'(STEP_ONES) ? cleared : trimp;

    // The centring step fires with TRIMP at code + 1 and TRIMN at code,
    // half-way between the two codes. A majority of ones there puts the
    // zero crossing below the half step, so the lower code is the nearer.
    // Code 63 has no upper neighbour and ends the search without it.
    assign nearer      = total >= 4'(STEP_ONES) ? trimn : trimp;
    assign found       = centring ? nearer : kept;
    assign finished    = centring || (bit_index == 3'd0 && kept == 6'd63);

    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) begin
            state       <= STARTUP;
            calibrating <= 1'b1;
            centring    <= 1'b0;
            long_wait   <= 1'b0;
            bit_index   <= 3'd5;
            ticks       <= '0;
            ones        <= '0;
            seln        <= '0;
            cal         <= 1'b1;
            caln        <= 1'b1;
            trimp       <= 6'd32;
            trimn       <= 6'd32;
            response    <= 1'b0;
            valid       <= 1'b0;
            busy        <= 1'b1;
            cal_done    <= 1'b0;
            cal_rail    <= 1'b0;
            err         <= 1'b0;
            clk_en      <= 1'b0;
        end else begin
            // The sequencer only ever raises one of CAL and CALN, and the
            // other follows one edge later, so the tie's two devices change
            // one cycle apart and both lines are high for that cycle.
            if (cal && caln) begin
                if (calibrating) caln <= 1'b0;
                else             cal  <= 1'b0;
            end

            // comparator enable for the next rising edge
            clk_en <= 1'b0;

            case (state)

                // bias and DAC settle with every cell selected
                STARTUP: begin
                    ticks <= ticks + 7'd1;
                    if (ticks == 7'(STARTUP_CYCLES - 1)) begin
                        state <= SETTLE;
                        ticks <= '0;
                    end
                end

                // discard the fires until the inputs settle
                SETTLE: begin
                    ticks  <= ticks + 7'd1;
                    clk_en <= ticks + 7'd1 >= first_fire;
                    if (last_settle) begin
                        state <= COUNT;
                        ticks <= '0;
                        ones  <= '0;
                    end
                end

                // count the ones of one window
                COUNT: begin
                    ticks  <= ticks + 7'd1;
                    ones   <= total;
                    clk_en <= !last_fire;
                    if (last_fire) begin
                        ticks <= '0;
                        if (calibrating) begin
                            if (finished) begin
                                state       <= UNTIE;
                                trimp       <= found;
                                trimn       <= found;
                                calibrating <= 1'b0;
                                caln        <= 1'b1;
                            end else if (bit_index == 3'd0) begin
                                // centring step, half a step above the kept code
                                state    <= SETTLE;
                                centring <= 1'b1;
                                trimp    <= kept + 6'd1;
                                trimn    <= kept;
                            end else begin
                                state     <= SETTLE;
                                bit_index <= bit_index - 3'd1;
                                trimp     <= kept | (6'b1 << (bit_index - 3'd1));
                                trimn     <= kept | (6'b1 << (bit_index - 3'd1));
                            end
                        end else begin
                            // Every cell is selected again between requests,
                            // so the arrays stay biased and every challenge
                            // starts from the same all-selected state.
                            state    <= IDLE;
                            seln     <= '0;
                            response <= total >= 4'(VOTE_ONES);
                            valid    <= 1'b1;
                            busy     <= 1'b0;
                        end
                    end
                end

                // tie opened, every cell selected
                // The channel charge of the opening tie must settle on the
                // array nodes before a request. CENTRING still tells whether
                // the centring step ran, and only code 0 kept by it, or a
                // search that ended at 63, may leave the offset out of range.
                UNTIE: begin
                    ticks <= ticks + 7'd1;
                    if (ticks == 7'(TIE_SETTLE - 1)) begin
                        state    <= IDLE;
                        centring <= 1'b0;
                        busy     <= 1'b0;
                        cal_done <= 1'b1;
                        cal_rail <= centring ? trimp == 6'd0 : 1'b1;
                    end
                end

                // wait for a request
                IDLE: begin
                    // RESPONSE and VALID are kept through a recalibration,
                    // because VALID may only fall on the next START.
                    if (recal) begin
                        state       <= STARTUP;
                        calibrating <= 1'b1;
                        bit_index   <= 3'd5;
                        ticks       <= '0;
                        cal         <= 1'b1;
                        trimp       <= 6'd32;
                        trimn       <= 6'd32;
                        busy        <= 1'b1;
                        cal_done    <= 1'b0;
                        cal_rail    <= 1'b0;
                        err         <= 1'b0;
                    end else if (start) begin
                        response <= 1'b0;
                        valid    <= 1'b0;
                        err      <= empty;
                        // An empty challenge would leave the array output
                        // floating, so it is refused without going busy.
                        if (!empty) begin
                            state     <= SETTLE;
                            long_wait <= !heavy;
                            ticks     <= '0;
                            seln      <= ~challenge;
                            busy      <= 1'b1;
                            clk_en    <= 1'b1;
                        end
                    end
                end

                default: state <= STARTUP;
            endcase
        end
    end

endmodule
