// -----------------------------------------------------------------------------
// lomar_seq.sv -- wake-up and auto-zero sequencer
// -----------------------------------------------------------------------------
// tm_az_bypass is latched at cycle 0 of every frame, and tm_step and gain_sel
// at cycle 0 of an auto-zero frame only. A bypass frame keeps az1 and az2 low,
// runs on the charge of the last auto-zero and takes g and tm_step from that
// frame, because C_T's plates and the gain code must stand as they did when the
// charge was stored. The record is made as az2 falls at AZ2_END, and is cleared
// by reset, by the start of an auto-zero frame and whenever pd rises. A bypass
// frame without it keeps valid low. If tm_az_bypass is high as the
// synchronised wake falls, pd stays low until tm_az_bypass is seen low, so the
// stored charge is not disturbed by power-down, and tst_en keeps its level
// meanwhile. A tm_step frame holds tst_en high and raises tst_step at LED_ON in
// place of led_en. While the synchronised tm_hold is high during a frame, the
// counter and every output are held. A frame still starts at cycle 0 under
// tm_hold and holds there, and wake low still ends it.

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
    // wake and tm_hold synchronisers, two flops each
    // ---------------------------------------------------------------------

    logic wake_m, wake_s;
    logic hold_m, hold_s;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_m <= 1'b0;
            wake_s <= 1'b0;
            hold_m <= 1'b0;
            hold_s <= 1'b0;
        end else begin
            wake_m <= wake;
            wake_s <= wake_m;
            hold_m <= tm_hold;
            hold_s <= hold_m;
        end
    end

    // ---------------------------------------------------------------------
    // Frame counter and registered outputs
    // ---------------------------------------------------------------------
    // tm_az_bypass and tm_step are static tester pins and are sampled
    // without a synchroniser, as gain_sel is.

    logic          run;       // a frame is in progress
    logic          bypass;    // tm_az_bypass latched at cycle 0
    logic          step;      // tm_step of the last auto-zero frame
    logic          az_done;   // an auto-zero frame has run since pd last rose
    logic [CW-1:0] cnt;       // cycle number within the frame
    logic [CW-1:0] nxt;       // cycle number at the next edge, held at VALID_ON

    assign nxt = (cnt == CW'(VALID_ON)) ? cnt : cnt + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run      <= 1'b0;
            bypass   <= 1'b0;
            step     <= 1'b0;
            az_done  <= 1'b0;
            cnt      <= '0;
            pd       <= 1'b1;
            az1      <= 1'b0;
            az2      <= 1'b0;
            g        <= 2'b00;
            tst_en   <= 1'b0;
            tst_step <= 1'b0;
            led_en   <= 1'b0;
            valid    <= 1'b0;
        end else if (!wake_s) begin
            // idle, or the end of a frame
            run      <= 1'b0;
            cnt      <= '0;
            pd       <= pd | !tm_az_bypass;
            az_done  <= az_done & tm_az_bypass;
            az1      <= 1'b0;
            az2      <= 1'b0;
            tst_en   <= step && !pd && tm_az_bypass;
            tst_step <= 1'b0;
            led_en   <= 1'b0;
            valid    <= 1'b0;
        end else if (!run) begin
            // cycle 0
            run      <= 1'b1;
            bypass   <= tm_az_bypass;
            cnt      <= '0;
            pd       <= 1'b0;
            az1      <= !tm_az_bypass;
            az2      <= !tm_az_bypass;
            tst_step <= 1'b0;
            led_en   <= 1'b0;
            valid    <= 1'b0;
            if (tm_az_bypass) begin
                tst_en   <= step;
            end else begin
                step     <= tm_step;
                g        <= gain_sel;
                tst_en   <= tm_step;
                az_done  <= 1'b0;
            end
        end else if (!hold_s) begin
            cnt      <= nxt;
            az1      <= !bypass && (nxt < CW'(AZ1_END));
            az2      <= !bypass && (nxt < CW'(AZ2_END));
            tst_step <= step && (nxt >= CW'(LED_ON));
            led_en   <= !step && (nxt >= CW'(LED_ON));
            valid    <= (!bypass || az_done) && (nxt >= CW'(VALID_ON));
            if (!bypass && nxt == CW'(AZ2_END))
                az_done <= 1'b1;
        end
    end

endmodule
