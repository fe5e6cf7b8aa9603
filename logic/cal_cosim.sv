// Calibration logic for d_cosim

`timescale 1ns / 1ps

module cal_cosim (
    input  logic [10:0] in,   // in[10:5] trim_in, in[4] trim_load, in[3] cmp, in[2] en, in[1] rst_n, in[0] clk
    output logic [15:0] out   // out[15:10] trim_code, out[9] done, out[8] cmp_clk, out[7] cmp_en, out[6] mute, out[5:0] trim
);

    cal_sar calibration (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .en        (in[2]),
        .cmp       (in[3]),
        .trim_load (in[4]),
        .trim_in   (in[10:5]),
        .trim      (out[5:0]),
        .mute      (out[6]),
        .cmp_en    (out[7]),
        .cmp_clk   (out[8]),
        .done      (out[9]),
        .trim_code (out[15:10])
    );

endmodule
