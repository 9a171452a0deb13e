// ----------------------------------------------------------------------------
// sequencer.sv: slot, trim code and mode sequencer of the column
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        stop,
    input  logic [4:0]  stop_row,
    input  logic        cfg_we,
    input  logic [4:0]  cfg_addr,
    input  logic [7:0]  cfg_data,
    input  logic        range_hi,
    input  logic        range_lo,
    output logic [16:0] sel_n,
    output logic [4:0]  code,
    output logic        win,
    output logic        pr_cal,
    output logic [4:0]  slot,
    output logic        sample,
    output logic        valid,
    output logic        alarm
);

    localparam logic [4:0] LAST_SLOT       = 5'd16;
    localparam logic [3:0] LAST_RELEASE    = 4'd4;
    localparam logic [3:0] LAST_FINE       = 4'd9;
    localparam logic [4:0] CODE_RESET      = 5'd16;
    localparam logic [7:0] LENGTH_RESET    = 8'd120;
    localparam logic [4:0] ADDR_LENGTH     = 5'd17;
    localparam logic [1:0] WINDOW_START    = 2'd2;     // continuous window from the falling edge in phase 2 (244 ns)
    localparam logic [1:0] COARSE_START    = 2'd1;     // coarse window from 98 ns
    localparam logic [3:0] IN_RANGE_CLOSES = 4'd8;
    localparam logic [4:0] COARSE_LIMIT    = 5'd16;
    localparam logic [1:0] OUT_OF_RANGE    = 2'd2;
    localparam logic [1:0] RETRIES         = 2'd3;

    typedef enum logic [2:0] {
        CALIBRATE,
        RELEASE,
        COARSE,
        FINE,
        CONTINUOUS,
        UNLOCKED,
        STOP
    } mode_t;

    function automatic logic scans(input mode_t value);
        return value == COARSE || value == FINE || value == CONTINUOUS || value == UNLOCKED;
    endfunction

    // ---- reset and request synchronisers -----------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] cal_sync;
    logic [1:0] stop_sync;
    logic       cal_request;
    logic       stop_request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_sync  <= 2'b00;
            stop_sync <= 2'b00;
        end else begin
            cal_sync  <= {cal_sync[0], cal};
            stop_sync <= {stop_sync[0], stop};
        end
    end

    assign cal_request  = cal_sync[1];
    assign stop_request = stop_sync[1];

    // ---- stopped row -------------------------------------------------------
    // stop_row is taken once, on the edge where the synchronised stop request
    // rises. A row set with the request has been steady for a clk by then, and
    // a change at any other time, a slot edge included, is never seen.
    logic [4:0] stop_row_held;
    logic       row_clk;

    clock_gate row_gate (.clk(clk), .enable(stop_sync[0] & ~stop_sync[1]), .gated_clk(row_clk));

    always_ff @(posedge row_clk or negedge reset_n) begin
        if (!reset_n) stop_row_held <= 5'd0;
        else          stop_row_held <= stop_row;
    end

    // ---- configuration registers -------------------------------------------
    // clocked by a write alone
    logic [16:0][4:0] row_code;
    logic [7:0]       pass_length;
    logic             config_clk;

    clock_gate config_gate (.clk(clk), .enable(cfg_we), .gated_clk(config_clk));

    always_ff @(posedge config_clk or negedge reset_n) begin
        if (!reset_n) begin
            row_code    <= {17{CODE_RESET}};
            pass_length <= LENGTH_RESET;
        end else if (cfg_addr <= LAST_SLOT) begin
            row_code[cfg_addr] <= cfg_data[4:0];
        end else if (cfg_addr == ADDR_LENGTH) begin
            pass_length <= cfg_data;
        end
    end

    // ---- mode and slot counters --------------------------------------------
    mode_t       mode, mode_next;
    logic [1:0]  phase, phase_next;
    logic [4:0]  slot_count, slot_next;
    logic [3:0]  frame, frame_next;
    logic [15:0] pass_count, pass_next;
    logic        slot_end, frame_end, pass_end;
    logic [4:0]  hold_slot;
    logic        relock_request, give_up, auto_request, coarse_done;

    assign slot_end  = phase == 2'd3;
    assign frame_end = slot_end && slot_count == LAST_SLOT;
    // stop rows above 16 hold row 16
    assign hold_slot = stop_row_held > LAST_SLOT ? LAST_SLOT : stop_row_held;

    // A programmed length of 0 gives the longest pass (256 units), never a
    // missing one, because the electrodes must settle before the gates float.
    assign pass_end = pass_count[7:0] == 8'hff &&
                      {1'b0, pass_count[15:8]} + 9'd1 >= {pass_length == 8'd0, pass_length};

    always_comb begin
        mode_next  = mode;
        phase_next = phase + 2'd1;
        slot_next  = slot_count;
        frame_next = frame;
        pass_next  = 16'd0;

        if (slot_end)
            slot_next = frame_end ? 5'd0 : slot_count + 5'd1;

        case (mode)
            CALIBRATE: begin
                slot_next  = 5'd0;
                frame_next = 4'd0;
                pass_next = pass_count + 16'd1;
                if (pass_end) begin
                    mode_next  = RELEASE;
                    phase_next = 2'd0;
                end
            end
            // Four frames with every row deselected and the pseudo-resistors
            // still low let each gate settle at V1 in the deselected state,
            // select step and all. The last frame ramps them off.
            RELEASE: begin
                if (frame_end) begin
                    frame_next = frame + 4'd1;
                    if (frame == LAST_RELEASE) begin
                        mode_next  = COARSE;
                        frame_next = 4'd0;
                    end
                end
            end
            COARSE: begin
                if (frame_end && coarse_done) begin
                    mode_next  = FINE;
                    frame_next = 4'd0;
                end
            end
            FINE: begin
                if (frame_end) begin
                    frame_next = frame + 4'd1;
                    if (frame == LAST_FINE && stop_request) begin
                        mode_next = STOP;
                        slot_next = hold_slot;
                    end else if (frame == LAST_FINE) begin
                        mode_next = CONTINUOUS;
                    end
                end
            end
            CONTINUOUS: begin
                if (slot_end && stop_request) begin
                    mode_next = STOP;
                    slot_next = hold_slot;
                end else if (relock_request) begin
                    mode_next = COARSE;
                end
            end
            UNLOCKED: begin
                if (slot_end && stop_request) begin
                    mode_next = STOP;
                    slot_next = hold_slot;
                end
            end
            STOP: begin
                slot_next = slot_count;
                if (!stop_request) begin
                    mode_next  = CALIBRATE;
                    phase_next = 2'd0;
                    slot_next  = 5'd0;
                end
            end
            default: mode_next = CALIBRATE;
        endcase

        // A coarse relock that gives up starts a pass as a cal request does,
        // or after three such passes scans on unlocked.
        if (give_up)
            mode_next = UNLOCKED;
        if (cal_request || auto_request) begin
            mode_next  = CALIBRATE;
            phase_next = 2'd0;
            slot_next  = 5'd0;
            pass_next  = 16'd0;
        end
    end

    // ---- gated clocks --------------------------------------------------------
    // The mode, the slot, the frame and the registered selects and code change
    // only on the edge that starts a slot (phase 0), because every request and
    // every mode change restarts the phase there, so they are clocked one edge
    // in four. The pass counter counts only in a calibration pass and is
    // cleared on the edge that enters one, so it is clocked only then.
    logic slot_edge;
    logic slot_clk;
    logic pass_clk;

    assign slot_edge = phase_next == 2'd0;

    clock_gate slot_gate (.clk(clk), .enable(slot_edge), .gated_clk(slot_clk));
    clock_gate pass_gate (.clk(clk), .enable(mode_next == CALIBRATE), .gated_clk(pass_clk));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) phase <= 2'd0;
        else          phase <= phase_next;
    end

    always_ff @(posedge slot_clk or negedge reset_n) begin
        if (!reset_n) begin
            mode       <= CALIBRATE;
            slot_count <= 5'd0;
            frame      <= 4'd0;
        end else begin
            mode       <= mode_next;
            slot_count <= slot_next;
            frame      <= frame_next;
        end
    end

    always_ff @(posedge pass_clk or negedge reset_n) begin
        if (!reset_n) pass_count <= 16'd0;
        else          pass_count <= pass_next;
    end

    // ---- range detector and recovery ---------------------------------------
    // The detector's comparators are strobed by the falling clk edge that
    // closes the window in slot 0 and hold their decision until the next one.
    // They are read on the rising edge that ends slot 1's phase 0, 146 ns after
    // the strobe, which leaves the latches time to resolve a COL that sits on a
    // threshold, and judged on the edge that ends slot 1. Only the coarse part
    // and continuous scan are judged, never the fine part. A coarse relock
    // ends at the frame end after eight closes in range in a row, and gives up
    // at any close out of range from its sixteenth on. In continuous scan two
    // closes out of range in a row start a coarse relock, with no pass.
    logic       judged_mode;
    logic       read_range;
    logic       verdict;
    logic       out_of_range;
    logic [4:0] closes;
    logic [3:0] in_range_run;
    logic [1:0] out_of_range_run;
    logic [1:0] auto_passes;
    logic       detector_clk;

    assign judged_mode    = mode == COARSE || mode == CONTINUOUS;
    assign read_range     = judged_mode && slot_count == 5'd1 && phase == 2'd0;
    assign verdict        = judged_mode && slot_count == 5'd1 && slot_end;
    assign coarse_done    = in_range_run == IN_RANGE_CLOSES;
    assign relock_request = verdict && mode == CONTINUOUS && out_of_range &&
                            out_of_range_run == OUT_OF_RANGE - 2'd1;
    assign give_up        = verdict && mode == COARSE && out_of_range && closes >= COARSE_LIMIT - 5'd1;
    assign auto_request   = give_up && auto_passes != RETRIES;

    // Clocked on the read, the verdict, a mode change and a cal request; every
    // mode change clears the runs, so each relock and each scan counts afresh.
    clock_gate detector_gate (.clk(clk),
                              .enable(read_range | cal_request | (slot_edge & (verdict | mode_next != mode))),
                              .gated_clk(detector_clk));

    always_ff @(posedge detector_clk or negedge reset_n) begin
        if (!reset_n) begin
            out_of_range     <= 1'b0;
            closes           <= 5'd0;
            in_range_run     <= 4'd0;
            out_of_range_run <= 2'd0;
            auto_passes      <= 2'd0;
            alarm            <= 1'b0;
        end else begin
            if (read_range)
                out_of_range <= range_hi | range_lo;

            if (slot_edge && mode_next != mode) begin
                closes           <= 5'd0;
                in_range_run     <= 4'd0;
                out_of_range_run <= 2'd0;
            end else if (verdict && mode == COARSE) begin
                if (closes != COARSE_LIMIT)
                    closes <= closes + 5'd1;
                if (out_of_range)
                    in_range_run <= 4'd0;
                else if (!coarse_done)
                    in_range_run <= in_range_run + 4'd1;
            end else if (verdict) begin
                out_of_range_run <= out_of_range ? out_of_range_run + 2'd1 : 2'd0;
            end

            if (cal_request) begin
                auto_passes <= 2'd0;
                alarm       <= 1'b0;
            end else if (auto_request) begin
                auto_passes <= auto_passes + 2'd1;
            end else if (give_up) begin
                alarm       <= 1'b1;
            end else if (slot_edge && mode == COARSE && mode_next == FINE) begin
                auto_passes <= 2'd0;
            end
        end
    end

    // ---- registered outputs ------------------------------------------------
    // The selects and the code are registered, so that a decoder glitch
    // never reaches a row driver or the DAC. The coarse part selects the
    // calibration row in slot 16 too, so both windows see COL settled on it.
    logic [4:0]  select_row;
    logic [4:0]  code_slot;
    logic        scanning_next;
    logic        cal_open;
    logic        settling;
    logic        window_rise;
    logic        window_late;
    logic        window_coarse;
    logic        window_fall;
    logic        early_select;
    logic [1:0]  window_start;
    logic [16:0] sel_n_slot;
    logic [4:0]  code_slot_reg;
    logic        sample_slot;

    assign select_row    = mode_next == COARSE && slot_next == LAST_SLOT ? 5'd0 : slot_next;
    assign code_slot     = mode_next == RELEASE ? 5'd0 : select_row;
    assign scanning_next = scans(mode_next);
    assign window_start  = mode_next == COARSE ? COARSE_START : WINDOW_START;

    // A stop keeps valid as it entered: high after a relock, low when unlocked.
    always_ff @(posedge slot_clk or negedge reset_n) begin
        if (!reset_n) begin
            sel_n_slot    <= ~17'd1;
            code_slot_reg <= CODE_RESET;
            valid         <= 1'b0;
            cal_open      <= 1'b1;
            settling      <= 1'b0;
        end else begin
            sel_n_slot    <= mode_next == RELEASE ? '1 : ~(17'd1 << select_row);
            code_slot_reg <= row_code[code_slot];
            valid         <= mode_next == CONTINUOUS ||
                             (mode_next == STOP && (mode == STOP ? valid : mode != UNLOCKED));
            cal_open      <= mode_next == CALIBRATE;
            settling      <= mode_next == RELEASE && frame_next != LAST_RELEASE;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample_slot   <= 1'b0;
            window_rise   <= 1'b0;
            window_coarse <= 1'b0;
        end else begin
            sample_slot   <= phase_next == 2'd3;
            window_rise   <= scanning_next && slot_next == 5'd0 && phase_next >= window_start;
            window_coarse <= mode_next == COARSE;
        end
    end

    // ---- servo window ------------------------------------------------------
    // A negedge flop closes the window half a clk period into phase 3, so that
    // the next select step never reaches the hold capacitor.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) window_fall <= 1'b0;
        else          window_fall <= window_rise & sample_slot;
    end

    // Outside the coarse part the window opens half a clk period after its
    // phase edge, at 244 ns: a window of 98 ns corrects 0.35 to 0.39 of COL's
    // error a frame at every corner, where 147 ns corrects more than half.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) window_late <= 1'b0;
        else          window_late <= window_rise;
    end

    // ---- early calibration select ------------------------------------------
    // While scanning, the calibration row and its code take over on the
    // falling clk edge of slot 16's phase 3, just after OUT has been read
    // (340 ns), so that row 16's step has 49 ns more to settle before the
    // servo window. sample ends there too, because OUT no longer shows row 16.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) early_select <= 1'b0;
        else          early_select <= slot_end && slot_count == LAST_SLOT &&
                                      scans(mode) && scans(mode_next) && slot_next == 5'd0;
    end

    assign sel_n  = early_select ? ~17'd1 : sel_n_slot;
    assign code   = early_select ? row_code[0] : code_slot_reg;
    assign sample = sample_slot & ~early_select;
    assign win    = cal_open | (window_rise & (window_coarse | window_late) & ~window_fall);
    assign pr_cal = cal_open | settling;
    assign slot   = slot_count;

endmodule
