// ----------------------------------------------------------------------------
// clock_gate.sv: latch-based clock gate of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The flow maps the gate to the kit's integrated clock gate through
// OpenROAD-flow-scripts' OPENROAD_CLKGATE, which is a plain wire unless
// OPENROAD_CLKGATE is defined. A wire would clock the gated registers on every
// edge, and they carry no enable of their own, so synthesis stops without it.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
`ifndef OPENROAD_CLKGATE
    $error("clock_gate: define OPENROAD_CLKGATE so that the kit's clock gate is used");
`endif
    OPENROAD_CLKGATE kit_gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
