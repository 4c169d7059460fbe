// -----------------------------------------------------------------------------
// lomar_seq.sv -- wake-up and auto-zero sequencer
// -----------------------------------------------------------------------------
// The test modes are not built yet. tm_az_bypass, tm_hold and tm_step are
// ignored, and tst_en and tst_step stay 0. When bypass is built it must be
// latched at frame start, pd must stay low while tm_az_bypass is high as wake
// falls, and the record that an auto-zero frame has run must be cleared
// whenever pd rises. A bypass frame without stored charge then keeps valid low.

`timescale 1ns/1ps

module lomar_seq #(
    parameter int AZ1_END  = 16,   // cycle at which az1 falls
    parameter int AZ2_END  = 17,   // cycle at which az2 falls
    parameter int LED_ON   = 18,   // cycle at which led_en rises
    parameter int VALID_ON = 26    // cycle at which valid rises
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [1:0] gain_sel,
    input  logic       tm_az_bypass,
    input  logic       tm_hold,
    input  logic       tm_step,
    output logic       pd,
    output logic       az1,
    output logic       az2,
    output logic [1:0] g,
    output logic       tst_en,
    output logic       tst_step,
    output logic       led_en,
    output logic       valid
);

    // The counter stops at VALID_ON, the last event of a frame.
    localparam int CW = $clog2(VALID_ON + 1);

    // ---------------------------------------------------------------------
    // wake synchroniser, two flops
    // ---------------------------------------------------------------------

    logic wake_m, wake_s;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_m <= 1'b0;
            wake_s <= 1'b0;
        end else begin
            wake_m <= wake;
            wake_s <= wake_m;
        end
    end

    // ---------------------------------------------------------------------
    // Frame counter and registered outputs
    // ---------------------------------------------------------------------

    logic          run;    // a frame is in progress
    logic [CW-1:0] cnt;    // cycle number within the frame
    logic [CW-1:0] nxt;    // cycle number at the next edge, held at VALID_ON

    assign nxt = (cnt == CW'(VALID_ON)) ? cnt : cnt + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run    <= 1'b0;
            cnt    <= '0;
            pd     <= 1'b1;
            az1    <= 1'b0;
            az2    <= 1'b0;
            g      <= 2'b00;
            led_en <= 1'b0;
            valid  <= 1'b0;
        end else if (!wake_s) begin
            // idle, or the end of a frame
            run    <= 1'b0;
            cnt    <= '0;
            pd     <= 1'b1;
            az1    <= 1'b0;
            az2    <= 1'b0;
            led_en <= 1'b0;
            valid  <= 1'b0;
        end else if (!run) begin
            // cycle 0
            run    <= 1'b1;
            cnt    <= '0;
            pd     <= 1'b0;
            az1    <= 1'b1;
            az2    <= 1'b1;
            g      <= gain_sel;
            led_en <= 1'b0;
            valid  <= 1'b0;
        end else begin
            cnt    <= nxt;
            az1    <= (nxt < CW'(AZ1_END));
            az2    <= (nxt < CW'(AZ2_END));
            led_en <= (nxt >= CW'(LED_ON));
            valid  <= (nxt >= CW'(VALID_ON));
        end
    end

    assign tst_en   = 1'b0;
    assign tst_step = 1'b0;

endmodule
