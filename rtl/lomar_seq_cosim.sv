// -----------------------------------------------------------------------------
// lomar_seq_cosim.sv -- lomar_seq with one input and one output vector
// -----------------------------------------------------------------------------
// d_cosim holds every output at 0 until the logic has run, the operating
// point included. pd therefore leaves inverted and the deck inverts it back,
// so the amplifier starts in power-down. The first node of each d_cosim
// bracket is the most significant bit of its vector.

`timescale 1ns/1ps

module lomar_seq_cosim (
    input  wire [7:0] d_in,
    output wire [8:0] d_out
);

    wire pd;

    assign d_out[8] = ~pd;

    lomar_seq u_seq (
        .clk          (d_in[7]),
        .rst_n        (d_in[6]),
        .wake         (d_in[5]),
        .gain_sel     (d_in[4:3]),
        .tm_az_bypass (d_in[2]),
        .tm_hold      (d_in[1]),
        .tm_step      (d_in[0]),
        .pd           (pd),
        .az1          (d_out[7]),
        .az2          (d_out[6]),
        .g            (d_out[5:4]),
        .tst_en       (d_out[3]),
        .tst_step     (d_out[2]),
        .led_en       (d_out[1]),
        .valid        (d_out[0])
    );

endmodule
