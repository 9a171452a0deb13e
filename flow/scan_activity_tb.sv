// ----------------------------------------------------------------------------
// scan_activity_tb.sv: continuous-scan activity of the routed sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module scan_activity_tb;

    localparam realtime HALF         = 48.828;    // 10.24 MHz
    localparam int      FRAME_CLOCKS = 68;
    localparam int      RESET_CLOCKS = 4;
    localparam int      START_LIMIT  = 40000;     // clocks from reset to the first scan frame

    // trimmed codes of a typical column, slot 16 first
    localparam logic [84:0]      CODES = {5'd15, 5'd22, 5'd11, 5'd20, 5'd16, 5'd9, 5'd18, 5'd13, 5'd23,
                                          5'd14, 5'd17, 5'd10, 5'd21, 5'd15, 5'd19, 5'd12, 5'd16};

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        cal      = 1'b0;
    logic        stop     = 1'b0;
    logic [4:0]  stop_row = 5'd0;
    logic        cfg_we   = 1'b0;
    logic [4:0]  cfg_addr = 5'd0;
    logic [7:0]  cfg_data = 8'd0;
    logic [4:0]  slot;
    logic [4:0]  code;
    logic        valid;
    logic [4:0]  last_slot;

    int          frames   = 8;
    int          unknown  = 0;
    int          wrong    = 0;
    int          checked  = 0;
    int          clocks   = 0;
    realtime     start;
    string       vcd;

    // The port list comes from the netlist, so that inputs this bench does not
    // drive are tied low and new outputs are left open.
    sequencer dut (
`include "scan_activity_ports.svh"
    );

    always #HALF clk = ~clk;

    task automatic write_register(input logic [4:0] address, input logic [7:0] value);
        @(negedge clk);
        cfg_we   = 1'b1;
        cfg_addr = address;
        cfg_data = value;
        @(negedge clk);
        cfg_we   = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "scan_activity.vcd";
        void'($value$plusargs("frames=%d", frames));

        // reset, then the codes and a one-unit pass length through the register port
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        for (int address = 0; address < 17; address++)
            write_register(address[4:0], {3'd0, CODES[5 * address +: 5]});
        write_register(5'd17, 8'd1);

        // a short calibration pass, then release and relock
        @(negedge clk);
        cal = 1'b1;
        repeat (4) @(negedge clk);
        cal = 1'b0;
        while (!(valid === 1'b1 && slot === 5'd0) && clocks < START_LIMIT) begin
            @(negedge clk);
            clocks++;
        end
        if (clocks >= START_LIMIT) begin
            $display("scan_activity_tb: no continuous scan within %0d clocks", START_LIMIT);
            $finish;
        end

        // dump from the first rising edge of a scan frame
        @(posedge clk);
        #1;
        start = $realtime;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        last_slot = slot;
        repeat (frames * FRAME_CLOCKS) begin
            @(negedge clk);
            if ((^{slot, code, valid}) === 1'bx || valid !== 1'b1) unknown++;

            // each slot's code from its first phase on
            if (slot !== last_slot) begin
                checked++;
                if (code !== CODES[5 * slot +: 5]) wrong++;
            end
            last_slot = slot;
        end
        @(posedge clk);
        #1;
        $dumpflush;
        $display("scan_activity_tb: %0d frames dumped from %0.1f ns, %0d unknown or invalid samples, %0d of %0d codes wrong",
                 frames, start, unknown, wrong, checked);
        $finish;
    end

endmodule
