// ----------------------------------------------------------------------------
// sequencer_cosim.sv: sequencer with flat ports for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [24:0] d_in,
    output logic [31:0] d_out
);

    // d_cosim drives every output low until the first Verilog event, so the
    // outputs whose reset level is high leave here inverted and the netlist
    // inverts them back. The analog operating point then sees the reset state.
    localparam logic [31:0] RESET_LEVELS = {~17'd1, 5'd16, 1'b1, 1'b1, 5'd0, 1'b0, 1'b0, 1'b0};

    logic [16:0] sel_n;
    logic [4:0]  code;
    logic        win;
    logic        pr_cal;
    logic [4:0]  slot;
    logic        sample;
    logic        valid;
    logic        alarm;

    sequencer core (
        .clk      (d_in[24]),
        .rst_n    (d_in[23]),
        .cal      (d_in[22]),
        .stop     (d_in[21]),
        .stop_row (d_in[20:16]),
        .cfg_we   (d_in[15]),
        .cfg_addr (d_in[14:10]),
        .cfg_data (d_in[9:2]),
        .range_hi (d_in[1]),
        .range_lo (d_in[0]),
        .sel_n    (sel_n),
        .code     (code),
        .win      (win),
        .pr_cal   (pr_cal),
        .slot     (slot),
        .sample   (sample),
        .valid    (valid),
        .alarm    (alarm)
    );

    assign d_out = {sel_n, code, win, pr_cal, slot, sample, valid, alarm} ^ RESET_LEVELS;

endmodule
