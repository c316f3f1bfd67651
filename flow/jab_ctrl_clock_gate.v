// ------------------------------------------------------------------------------
// jab_ctrl_clock_gate.v  flow-only clock gate on the kit's ICG cell
// ------------------------------------------------------------------------------
// Replaces the RTL's latch and AND in synthesis only. sg13g2_lgcp_1 holds the
// same negative-level latch and AND as one cell, so the gate cannot be split by
// placement, its enable check comes from the kit's Liberty, and the SDC can name
// a fixed leaf pin (clock_gate.icg/GCLK) for the gated clock.
module jab_ctrl_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);
    sg13g2_lgcp_1 icg (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
endmodule
