// ----------------------------------------------------------------------------
// sequencer_tb.sv: self-checking testbench of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime HALF       = 48.828;    // 10.24 MHz
    localparam int      SLOTS      = 17;
    localparam int      UNIT       = 256;
    localparam int      SHORT_PASS = 2;
    localparam int      COARSE     = 8;
    localparam int      FINE       = 10;
    localparam int      LIMIT      = 16;
    localparam int      RELEASE    = 5;

    // what came before a frame's slot 0
    localparam int      AFTER_RELEASE = 0;
    localparam int      AFTER_COARSE  = 1;
    localparam int      AFTER_SCAN    = 2;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b1;
    logic        cal      = 1'b0;
    logic        stop     = 1'b0;
    logic [4:0]  stop_row = 5'd0;
    logic        cfg_we   = 1'b0;
    logic [4:0]  cfg_addr = 5'd0;
    logic [7:0]  cfg_data = 8'd0;
    logic        range_hi = 1'b0;
    logic        range_lo = 1'b0;
    logic [16:0] sel_n;
    logic [4:0]  code;
    logic        win;
    logic        pr_cal;
    logic [4:0]  slot;
    logic        sample;
    logic        valid;
    logic        alarm;

    logic [4:0]  expected_code [0:16];
    bit          expected_alarm = 1'b0;
    bit          col_high      = 1'b0;
    bit          wander        = 1'b0;
    int          checks        = 0;
    int          mismatches    = 0;
    bit          watch_unknown = 1'b0;
    int          window_opens  = 0;
    realtime     last_rise, last_fall, window_rise, window_fall;
    realtime     sel_change, code_change, fall_before_rise;

    sequencer dut (.*);

    // ---- clock and edge times ----------------------------------------------
    always #HALF clk = ~clk;

    always @(posedge clk) begin
        last_rise        = $realtime;
        fall_before_rise = last_fall;
    end
    always @(negedge clk) last_fall = $realtime;
    always @(posedge win) begin
        window_rise = $realtime;
        window_opens++;
    end
    always @(negedge win) window_fall = $realtime;
    always @(sel_n)       sel_change  = $realtime;
    always @(code)        code_change = $realtime;

    // ---- range detector ----------------------------------------------------
    // strobed as the window closes, held until the next close
    always @(negedge win) range_hi = col_high;

    // ---- stop_row moved across every slot edge -------------------------------
    logic [4:0] wander_row;

    always @(negedge clk)
        if (wander && sample) begin
            wander_row = stop_row;
            #(HALF - 0.1) stop_row = wander_row + 5'd7;
            #0.2 stop_row = wander_row;
        end

    // ---- unknown outputs ---------------------------------------------------
    always @(sel_n, code, win, pr_cal, slot, sample, valid, alarm)
        if (watch_unknown)
            check(!$isunknown({sel_n, code, win, pr_cal, slot, sample, valid, alarm}),
                  "unknown output after a change");

    always @(clk)
        if (watch_unknown) begin
            #1;
            check(!$isunknown({sel_n, code, win, pr_cal, slot, sample, valid, alarm}),
                  "unknown output at a clk edge");
        end

    // ---- helpers -----------------------------------------------------------
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            mismatches++;
            $display("MISMATCH at %0.3f ns: %s (slot %0d sel_n %05h code %0d win %b pr_cal %b sample %b valid %b alarm %b)",
                     $realtime, what, slot, sel_n, code, win, pr_cal, sample, valid, alarm);
        end
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic write_register(input logic [4:0] addr, input logic [7:0] data);
        @(negedge clk);
        cfg_we   = 1'b1;
        cfg_addr = addr;
        cfg_data = data;
        @(negedge clk);
        cfg_we   = 1'b0;
        if (addr <= 5'd16)
            expected_code[addr] = data[4:0];
    endtask

    task automatic wait_slot_start(input int row);
        bit slot_was_ending;
        do begin
            slot_was_ending = sample;
            edges(1);
        end while (!(slot_was_ending && slot == row));
    endtask

    function automatic logic [16:0] selected(input int row);
        return ~(17'd1 << row);
    endfunction

    // ---- mode checks -------------------------------------------------------
    task automatic check_calibration_state(input string where);
        check(sel_n == selected(0), {where, ": calibration row selected"});
        check(code == expected_code[0], {where, ": code of the calibration slot"});
        check(win && pr_cal, {where, ": window open and pseudo-resistors low"});
        check(slot == 5'd0, {where, ": slot 0"});
        check(!valid, {where, ": valid low"});
        check(alarm == expected_alarm, {where, ": alarm"});
    endtask

    task automatic assert_reset();
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1;
        watch_unknown  = 1'b1;
        expected_alarm = 1'b0;
        for (int row = 0; row < SLOTS; row++)
            expected_code[row] = 5'd16;
        check_calibration_state("reset asserted");
        check(!sample, "reset asserted: sample low");
        edges(5);
        check_calibration_state("reset held");
        check(!sample, "reset held: sample low");
    endtask

    // Counts the rising edges from the end of the request until the window shuts.
    task automatic expect_pass(input int units, input int latency);
        int count;
        int expected;
        expected = units * UNIT + latency;
        count    = 0;
        forever begin
            edges(1);
            count++;
            if (!win || count > expected + 8)
                break;
            check_calibration_state("calibration pass");
        end
        check(count == expected,
              $sformatf("pass ended after %0d edges, expected %0d", count, expected));
    endtask

    task automatic expect_release();
        for (int edge_count = 0; edge_count < RELEASE * SLOTS * 4; edge_count++) begin
            if (edge_count > 0)
                edges(1);
            check(sel_n == '1, "release: every row deselected");
            check(!win, "release: window closed");
            check(pr_cal == (edge_count < (RELEASE - 1) * SLOTS * 4),
                  "release: pseudo-resistors low until the last frame");
            check(code == expected_code[0], "release: code of the calibration slot");
            check(!valid, "release: valid low");
        end
    endtask

    // after: what preceded slot 0. early_at_end: this frame's slot 16 hands
    // over to a scanned slot 0. coarse: the calibration row is selected in
    // slot 16 too, and the window opens at the phase 1 edge instead of the phase 2
    // falling edge.
    task automatic check_frame(input bit expect_valid, input int after = AFTER_SCAN,
                               input bit early_at_end = 1'b1, input bit coarse = 1'b0);
        int opens;
        int start;
        int row_selected;
        opens = window_opens;
        start = coarse ? 1 : 2;
        for (int row = 0; row < SLOTS; row++) begin
            row_selected = coarse && row == SLOTS - 1 ? 0 : row;
            for (int phase = 0; phase < 4; phase++) begin
                edges(1);
                check(slot == row, $sformatf("slot %0d phase %0d: slot number", row, phase));
                check(sel_n == selected(row_selected), $sformatf("slot %0d phase %0d: select", row, phase));
                check(code == expected_code[row_selected], $sformatf("slot %0d phase %0d: code", row, phase));
                check(sample == (phase == 3), $sformatf("slot %0d phase %0d: sample", row, phase));
                check(!pr_cal, "scanning: pseudo-resistors high");
                check(valid == expect_valid, $sformatf("slot %0d phase %0d: valid", row, phase));
                check(alarm == expected_alarm, $sformatf("slot %0d phase %0d: alarm", row, phase));
                check(win == (row == 0 && (phase > start || (coarse && phase == start))),
                      $sformatf("slot %0d phase %0d: window", row, phase));
                if (phase == 0 && row == 0 && after == AFTER_SCAN)
                    check(sel_change == fall_before_rise, "calibration row selected at slot 16's last falling edge");
                else if (phase == 0 && row == 0 && after == AFTER_COARSE)
                    check(sel_change < last_rise, "calibration row kept from the coarse slot 16");
                else if (phase == 0)
                    check(sel_change == last_rise, "select changes at the phase 0 edge");
                else
                    check(code_change < last_rise, "code changes with the select only");
                if (row == 0 && phase == start && coarse)
                    check(window_rise == last_rise, "coarse window opens at the phase 1 edge of slot 0");
                if (row == 0 && phase == start && !coarse) begin
                    @(negedge clk);
                    #1;
                    check(win && window_rise == last_fall, "window opens at the phase 2 falling edge of slot 0");
                end
                if (row == SLOTS - 1 && phase == 3) begin
                    @(negedge clk);
                    #1;
                    if (early_at_end) begin
                        check(sel_n == selected(0) && code == expected_code[0] && slot == row,
                              "slot 16: calibration row and code selected at the phase 3 falling edge");
                        check(!sample, "slot 16: sample ends at the phase 3 falling edge");
                        if (!coarse)
                            check(sel_change == last_fall, "slot 16: early select at the phase 3 falling edge");
                    end else begin
                        check(sel_n == selected(row) && sample, "slot 16: held to its end before a stop");
                    end
                end
                if (row == 0 && phase == 3) begin
                    @(negedge clk);
                    #1;
                    check(!win && window_fall == last_fall, "window closes at the next falling edge");
                end
            end
        end
        check(window_opens == opens + 1, "one window a frame");
    endtask

    task automatic expect_coarse(input int frames, input int after);
        for (int frame = 0; frame < frames; frame++)
            check_frame(1'b0, frame == 0 ? after : AFTER_COARSE, 1'b1, 1'b1);
    endtask

    task automatic expect_fine_and_scan();
        for (int frame = 0; frame < FINE; frame++)
            check_frame(1'b0, frame == 0 ? AFTER_COARSE : AFTER_SCAN);
        check_frame(1'b1);
    endtask

    task automatic expect_relock_and_scan();
        expect_release();
        expect_coarse(COARSE, AFTER_RELEASE);
        expect_fine_and_scan();
    endtask

    // From slot 16 of the frame whose close was the first out of range: the
    // second is judged when the next slot 1 ends, and the relock starts there.
    task automatic expect_relock_start();
        wait_slot_start(1);
        edges(3);
        check(valid && slot == 5'd1, "relock: slot 1 scanned with valid high");
        edges(1);
        check(!valid && !pr_cal && slot == 5'd2 && sel_n == selected(2),
              "relock: valid falls at slot 2 after two closes out of range");
        wait_slot_start(16);
        check(sel_n == selected(0) && code == expected_code[0] && !valid,
              "relock: calibration row selected in the coarse slot 16");
        edges(3);
    endtask

    // The coarse part gives up at its sixteenth close out of range, when slot 1
    // of that frame ends: a pass, or alarm and an unlocked scan.
    task automatic expect_give_up(input int after, input bit starts_pass);
        expect_coarse(LIMIT - 1, after);
        edges(8);
        check(slot == 5'd1 && !valid && !pr_cal, "give up: slot 1 of the last coarse frame");
        edges(1);
        if (starts_pass) begin
            check_calibration_state("automatic pass");
        end else begin
            expected_alarm = 1'b1;
            check(alarm && !valid && !pr_cal && slot == 5'd2 && sel_n == selected(2),
                  "third failed relock: alarm raised, scanning on");
        end
    endtask

    task automatic check_stopped(input int row, input int frames);
        int opens;
        opens = window_opens;
        for (int edge_count = 0; edge_count < frames * SLOTS * 4; edge_count++) begin
            edges(1);
            check(slot == row && sel_n == selected(row), "stop: held row selected");
            check(code == expected_code[row], "stop: code of the held row");
            check(!win && !pr_cal, "stop: window closed, pseudo-resistors high");
            check(valid, "stop: valid high");
            check(sample == (edge_count % 4 == 3), "stop: sample in phase 3");
        end
        check(window_opens == opens, "stop: window never opens");
    endtask

    // ---- sequence ----------------------------------------------------------
    initial begin
        logic [4:0] old_code;

        // reset with the default pass
        #20;
        assert_reset();
        @(negedge clk);
        rst_n = 1'b1;
        expect_pass(120, 2);
        expect_relock_and_scan();

        // codes of every slot
        for (int row = 0; row < SLOTS; row++)
            write_register(row[4:0], 8'((row * 7 + 3) % 32));
        write_register(5'd17, 8'(SHORT_PASS));
        wait_slot_start(16);
        edges(3);
        check_frame(1'b1);

        // write during the slot it selects
        wait_slot_start(5);
        old_code = expected_code[5];
        write_register(5'd5, 8'd30);
        edges(1);
        check(code == old_code, "code holds through the rest of its slot");
        edges(1);
        check(code == old_code && slot == 5'd5, "code holds until the next select");
        wait_slot_start(16);
        edges(3);
        check_frame(1'b1);

        // calibration request
        wait_slot_start(7);
        #10 cal = 1'b1;
        edges(3);
        check_calibration_state("cal request");
        repeat (6) @(posedge clk);
        @(negedge clk);
        cal = 1'b0;
        expect_pass(SHORT_PASS, 2);
        expect_relock_and_scan();

        // stop on row 9 from the next slot, stop_row moving across the slot edges
        stop_row = 5'd9;
        wait_slot_start(3);
        #10 stop = 1'b1;
        edges(3);
        wander = 1'b1;
        check(slot == 5'd3 && sel_n == selected(3), "stop: request slot runs to its end");
        check_stopped(9, 3);
        wander = 1'b0;
        @(negedge clk);
        stop = 1'b0;
        edges(2);
        check(!pr_cal && slot == 5'd9, "stop: held until the request is synchronised");
        edges(1);
        check_calibration_state("stop exit");
        expect_pass(SHORT_PASS, 0);
        expect_relock_and_scan();

        // stop held through a reset, stop_row moving through the relock
        stop_row = 5'd12;
        stop     = 1'b1;
        assert_reset();
        fork
            begin
                @(negedge clk);
                rst_n = 1'b1;
                expect_pass(SHORT_PASS, 2);
            end
            begin
                edges(4);
                write_register(5'd17, 8'(SHORT_PASS));
            end
        join
        wander = 1'b1;
        expect_release();
        expect_coarse(COARSE, AFTER_RELEASE);
        for (int frame = 0; frame < FINE; frame++)
            check_frame(1'b0, frame == 0 ? AFTER_COARSE : AFTER_SCAN, frame < FINE - 1);
        check_stopped(12, 2);
        wander = 1'b0;
        @(negedge clk);
        stop = 1'b0;
        edges(3);
        check_calibration_state("stop exit after reset");
        expect_pass(SHORT_PASS, 0);
        expect_relock_and_scan();

        // one close out of range starts nothing
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        col_high = 1'b0;
        wait_slot_start(16);
        edges(3);
        check_frame(1'b1);
        check_frame(1'b1);

        // two closes out of range start a coarse relock with no pass, and the
        // fine part never judges the detector
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        wait_slot_start(16);
        expect_relock_start();
        col_high = 1'b0;
        expect_coarse(COARSE, AFTER_COARSE);
        col_high = 1'b1;
        for (int frame = 0; frame < FINE; frame++)
            check_frame(1'b0, frame == 0 ? AFTER_COARSE : AFTER_SCAN);
        col_high = 1'b0;
        check_frame(1'b1);
        check_frame(1'b1);

        // in range from the twelfth close: the coarse part runs past its limit
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        wait_slot_start(16);
        expect_relock_start();
        expect_coarse(12, AFTER_COARSE);
        col_high = 1'b0;
        expect_coarse(COARSE, AFTER_COARSE);
        expect_fine_and_scan();

        // out of range to the limit: an automatic pass, whose relock clears the count
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        wait_slot_start(16);
        expect_relock_start();
        expect_give_up(AFTER_COARSE, 1'b1);
        col_high = 1'b0;
        expect_pass(SHORT_PASS, 0);
        expect_relock_and_scan();

        // out of range for good: three automatic passes whose relocks fail,
        // then alarm and an unlocked scan
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        wait_slot_start(16);
        expect_relock_start();
        expect_give_up(AFTER_COARSE, 1'b1);
        for (int retry = 0; retry < 3; retry++) begin
            expect_pass(SHORT_PASS, 0);
            expect_release();
            expect_give_up(AFTER_RELEASE, retry < 2);
        end
        wait_slot_start(16);
        edges(3);
        check_frame(1'b0);
        check_frame(1'b0);

        // alarm through a stop: the relock after its pass fails with no pass
        stop_row = 5'd6;
        wait_slot_start(3);
        #10 stop = 1'b1;
        edges(3);
        edges(1);
        check(slot == 5'd6 && sel_n == selected(6) && !valid && alarm, "stop while unlocked: row 6, valid low");
        @(negedge clk);
        stop = 1'b0;
        edges(3);
        check_calibration_state("stop exit unlocked");
        expect_pass(SHORT_PASS, 0);
        expect_release();
        expect_give_up(AFTER_RELEASE, 1'b0);

        // cal clears alarm
        col_high = 1'b0;
        wait_slot_start(4);
        #10 cal = 1'b1;
        edges(2);
        check(alarm, "alarm held until the cal request is synchronised");
        expected_alarm = 1'b0;
        edges(1);
        check_calibration_state("cal after alarm");
        @(negedge clk);
        cal = 1'b0;
        expect_pass(SHORT_PASS, 2);
        expect_relock_and_scan();

        // reset clears alarm
        wait_slot_start(5);
        col_high = 1'b1;
        @(negedge win);
        wait_slot_start(16);
        expect_relock_start();
        expect_give_up(AFTER_COARSE, 1'b1);
        for (int retry = 0; retry < 3; retry++) begin
            expect_pass(SHORT_PASS, 0);
            expect_release();
            expect_give_up(AFTER_RELEASE, retry < 2);
        end
        col_high = 1'b0;
        assert_reset();
        @(negedge clk);
        rst_n = 1'b1;
        expect_pass(120, 2);
        expect_relock_and_scan();

        $display("sequencer_tb: %0d checks, %0d mismatches", checks, mismatches);
        $finish;
    end

    initial begin
        #50ms;
        $display("MISMATCH: testbench timed out");
        $finish;
    end

endmodule
