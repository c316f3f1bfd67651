// ------------------------------------------------------------------------------
// jab_ctrl_cosim.sv  jab_ctrl with one vector each way, for d_cosim
// ------------------------------------------------------------------------------
`timescale 1ns / 1ns

// d_cosim maps its node lists onto these vectors from the most significant bit down.
module jab_ctrl_cosim (
    input  wire [8:0]  din,    // clk rst_n pg_raw up_raw force_en force_cfg[1:0] dbn[1:0]
    output wire [14:0] dout    // strobe hold ser[2:0] parh[2:0] parl[2:0] pgood cfg[1:0] kept
);
    jab_ctrl ctrl (
        .clk       (din[8]),
        .rst_n     (din[7]),
        .pg_raw    (din[6]),
        .up_raw    (din[5]),
        .force_en  (din[4]),
        .force_cfg (din[3:2]),
        .dbn       (din[1:0]),
        .strobe    (dout[14]),
        .hold      (dout[13]),
        .ser       (dout[12:10]),
        .parh      (dout[9:7]),
        .parl      (dout[6:4]),
        .pgood     (dout[3]),
        .cfg       (dout[2:1]),
        .kept      (dout[0])
    );
endmodule
