// -----------------------------------------------------------------------------
// tb_lomar_seq.sv -- lomar_seq against a reference model, and reset test
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_lomar_seq;

    localparam real PERIOD        = 62.5;
    localparam int  AZ1_FALL      = 16;
    localparam int  AZ2_FALL      = 17;
    localparam int  LED_RISE      = 18;
    localparam int  VALID_RISE    = 26;
    localparam int  SYNC_EDGES    = 3;       // wake change to output change, in clock edges
    localparam int  SEED          = 7411;
    localparam int  RANDOM_CYCLES = 20000;
    localparam int  SHOWN         = 10;      // mismatches printed in full

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake;
    logic [1:0] gain_sel;
    logic       tm_az_bypass;
    logic       tm_hold;
    logic       tm_step;
    logic       pd, az1, az2, tst_en, tst_step, led_en, valid;
    logic [1:0] g;

    lomar_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .wake         (wake),
        .gain_sel     (gain_sel),
        .tm_az_bypass (tm_az_bypass),
        .tm_hold      (tm_hold),
        .tm_step      (tm_step),
        .pd           (pd),
        .az1          (az1),
        .az2          (az2),
        .g            (g),
        .tst_en       (tst_en),
        .tst_step     (tst_step),
        .led_en       (led_en),
        .valid        (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // The model is clocked at each rising edge from the inputs that the bench
    // set at the falling edge before. Its outputs are functions of its phase,
    // its frame cycle and the settings of the last auto-zero frame, so freezing
    // the cycle holds every output.

    typedef enum {POWER_DOWN, HELD_IDLE, IN_FRAME} phase_t;

    phase_t   phase;
    int       frame_cycle;
    bit       frame_bypass;
    bit       frame_pins_differ;   // a bypass frame whose own pins differ from the zeroed settings
    bit       zeroed_step;         // tm_step of the last auto-zero frame
    bit [1:0] zeroed_gain;         // gain_sel of the last auto-zero frame
    bit       charge_stored;
    bit [1:0] wake_pipe;
    bit [1:0] hold_pipe;

    task automatic model_reset();
        phase             = POWER_DOWN;
        frame_cycle       = 0;
        frame_bypass      = 1'b0;
        frame_pins_differ = 1'b0;
        zeroed_step       = 1'b0;
        zeroed_gain       = 2'b00;
        charge_stored     = 1'b0;
        wake_pipe         = 2'b00;
        hold_pipe         = 2'b00;
    endtask

    task automatic start_frame();
        phase             = IN_FRAME;
        frame_cycle       = 0;
        frame_bypass      = tm_az_bypass;
        frame_pins_differ = tm_az_bypass && (tm_step != zeroed_step || gain_sel != zeroed_gain);

        // an auto-zero frame overwrites the charge, so the record waits for az2 to fall
        if (!frame_bypass) begin
            zeroed_step   = tm_step;
            zeroed_gain   = gain_sel;
            charge_stored = 1'b0;
        end
    endtask

    task automatic power_down();
        phase         = POWER_DOWN;
        charge_stored = 1'b0;
    endtask

    task automatic model_clock();
        bit wake_seen;
        bit hold_seen;

        wake_seen = wake_pipe[1];
        hold_seen = hold_pipe[1];
        wake_pipe = {wake_pipe[0], wake};
        hold_pipe = {hold_pipe[0], tm_hold};

        case (phase)
            POWER_DOWN:
                if (wake_seen)
                    start_frame();
            HELD_IDLE:
                if (wake_seen)
                    start_frame();
                else if (!tm_az_bypass)
                    power_down();
            IN_FRAME:
                if (!wake_seen) begin
                    if (tm_az_bypass)
                        phase = HELD_IDLE;
                    else
                        power_down();
                end else if (!hold_seen) begin
                    if (frame_cycle < 1000)
                        frame_cycle++;
                    if (!frame_bypass && frame_cycle == AZ2_FALL)
                        charge_stored = 1'b1;
                end
        endcase
    endtask

    function automatic bit in_frame();
        return phase == IN_FRAME;
    endfunction

    function automatic bit powered();
        return phase != POWER_DOWN;
    endfunction

    function automatic bit expect_az(input int fall);
        return in_frame() && !frame_bypass && frame_cycle < fall;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input string signal, input logic got, input bit expected);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns: %s expected %0b got %b", $realtime, signal, expected, got);
        end
    endtask

    task automatic compare_outputs();
        check("pd",       pd,       phase == POWER_DOWN);
        check("az1",      az1,      expect_az(AZ1_FALL));
        check("az2",      az2,      expect_az(AZ2_FALL));
        check("g[1]",     g[1],     zeroed_gain[1]);
        check("g[0]",     g[0],     zeroed_gain[0]);
        check("tst_en",   tst_en,   powered() && zeroed_step);
        check("tst_step", tst_step, in_frame() && zeroed_step && frame_cycle >= LED_RISE);
        check("led_en",   led_en,   in_frame() && !zeroed_step && frame_cycle >= LED_RISE);
        check("valid",    valid,    in_frame() && frame_cycle >= VALID_RISE && (!frame_bypass || charge_stored));
    endtask

    // -------------------------------------------------------------------------
    // Edge log for the directed cases
    // -------------------------------------------------------------------------
    // Each output's last rise and fall is kept as an edge count, together with
    // whether it was ever high or low since watch_start.

    int       edge_count = 0;
    int       pd_fall, pd_rise, az1_fall, az2_fall, led_rise, tst_step_rise, valid_rise;
    bit [8:0] last_outputs;
    bit [8:0] seen_high;
    bit [8:0] seen_low;
    bit [1:0] first_g;
    bit       g_moved;
    bit       tst_en_apart;    // tst_en differed from !pd

    function automatic bit [8:0] output_word();
        return {pd, az1, az2, g, tst_en, tst_step, led_en, valid};
    endfunction

    task automatic watch_start();
        seen_high    = '0;
        seen_low     = '0;
        first_g      = g;
        g_moved      = 1'b0;
        tst_en_apart = 1'b0;
    endtask

    task automatic log_edges();
        bit [8:0] now;

        now = output_word();
        if (last_outputs[8] && !now[8])  pd_fall       = edge_count;
        if (!last_outputs[8] && now[8])  pd_rise       = edge_count;
        if (last_outputs[7] && !now[7])  az1_fall      = edge_count;
        if (last_outputs[6] && !now[6])  az2_fall      = edge_count;
        if (!last_outputs[2] && now[2])  tst_step_rise = edge_count;
        if (!last_outputs[1] && now[1])  led_rise      = edge_count;
        if (!last_outputs[0] && now[0])  valid_rise    = edge_count;
        seen_high    |= now;
        seen_low     |= ~now;
        g_moved      |= (now[5:4] != first_g);
        tst_en_apart |= (now[3] == now[8]);
        last_outputs  = now;
    endtask

    // -------------------------------------------------------------------------
    // Coverage of the random run
    // -------------------------------------------------------------------------

    int frames_started = 0;
    int bypass_valid   = 0;
    int bypass_blocked = 0;
    int held_entries   = 0;
    int hold_cycles    = 0;
    int step_frames    = 0;
    int other_pins     = 0;
    int resets         = 0;

    task automatic count_coverage(input phase_t phase_before, input int cycle_before);
        if (phase_before != IN_FRAME && phase == IN_FRAME)
            frames_started++;
        if (phase_before == IN_FRAME && phase == HELD_IDLE)
            held_entries++;
        if (phase_before == IN_FRAME && phase == IN_FRAME && frame_cycle == cycle_before)
            hold_cycles++;
        if (phase == IN_FRAME && frame_cycle == VALID_RISE && cycle_before == VALID_RISE - 1) begin
            if (frame_bypass && charge_stored) bypass_valid++;
            if (frame_bypass && !charge_stored) bypass_blocked++;
            if (frame_bypass && charge_stored && frame_pins_differ) other_pins++;
            if (zeroed_step) step_frames++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Clocking
    // -------------------------------------------------------------------------
    // Inputs change only at the falling edge. Outputs are compared a quarter
    // period after each rising edge.

    task automatic tick();
        phase_t phase_before;
        int     cycle_before;

        @(posedge clk);
        edge_count++;
        phase_before = phase;
        cycle_before = frame_cycle;
        if (rst_n === 1'b1)
            model_clock();
        count_coverage(phase_before, cycle_before);
        #(PERIOD / 4);
        compare_outputs();
        log_edges();
        @(negedge clk);
    endtask

    task automatic ticks(input int count);
        repeat (count) tick();
    endtask

    task automatic pulse_reset(input int cycles);
        rst_n = 1'b0;
        model_reset();
        resets++;
        #(1);
        compare_outputs();
        log_edges();
        ticks(cycles);
        rst_n = 1'b1;
    endtask

    task automatic quiet_inputs();
        wake         = 1'b0;
        tm_az_bypass = 1'b0;
        tm_hold      = 1'b0;
        tm_step      = 1'b0;
    endtask

    task automatic expect_value(input string what, input int got, input int expected);
        checks++;
        if (got != expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.3f ns: %s expected %0d got %0d", $realtime, what, expected, got);
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    // Every output bit is sampled each quarter period from 1 ps after the
    // first reset assertion to the end of the run.

    int unknown_outputs = 0;
    int reset_samples   = 0;

    initial begin
        logic [8:0] word;

        #(0.001);
        forever begin
            word = {pd, az1, az2, g, tst_en, tst_step, led_en, valid};
            reset_samples++;
            for (int i = 0; i < 9; i++)
                if ($isunknown(word[i]))
                    unknown_outputs++;
            #(PERIOD / 4);
        end
    end

    // -------------------------------------------------------------------------
    // Directed cases
    // -------------------------------------------------------------------------

    task automatic normal_frames();
        for (int code = 0; code < 4; code++) begin
            int wake_edge;

            gain_sel  = code[1:0];
            wake      = 1'b1;
            wake_edge = edge_count;
            watch_start();
            ticks(40);
            expect_value("normal frame: wake to pd fall",  pd_fall  - wake_edge, SYNC_EDGES);
            expect_value("normal frame: az1 fall",         az1_fall - pd_fall,   AZ1_FALL);
            expect_value("normal frame: az2 fall",         az2_fall - pd_fall,   AZ2_FALL);
            expect_value("normal frame: led_en rise",      led_rise - pd_fall,   LED_RISE);
            expect_value("normal frame: valid rise",       valid_rise - pd_fall, VALID_RISE);
            expect_value("normal frame: g",                g,                    code);
            expect_value("normal frame: tst_en seen high", seen_high[3],         0);

            wake      = 1'b0;
            wake_edge = edge_count;
            ticks(6);
            expect_value("normal frame: wake to pd rise", pd_rise - wake_edge, SYNC_EDGES);
            expect_value("normal frame: outputs low",     output_word() & 9'b011001111, 0);
        end
    endtask

    task automatic bypass_after_reset();
        pulse_reset(2);
        ticks(2);
        tm_az_bypass = 1'b1;
        wake         = 1'b1;
        watch_start();
        ticks(40);
        expect_value("bypass after reset: valid seen high", seen_high[0], 0);
        expect_value("bypass after reset: az1 seen high",   seen_high[7], 0);
        expect_value("bypass after reset: az2 seen high",   seen_high[6], 0);
        expect_value("bypass after reset: led_en",          led_en,       1);

        wake = 1'b0;
        ticks(6);
        tm_az_bypass = 1'b0;
        ticks(3);
        expect_value("bypass after reset: pd after bypass low", pd, 1);
    endtask

    task automatic bypass_chain(input string name, input bit zero_step, input bit [1:0] zero_code,
                                input bit bypass_step, input bit [1:0] bypass_code);
        int wake_edge;

        // auto-zero frame, bypass raised once the frame has started
        tm_step  = zero_step;
        gain_sel = zero_code;
        wake     = 1'b1;
        ticks(10);
        tm_az_bypass = 1'b1;
        ticks(20);
        watch_start();
        ticks(10);
        wake = 1'b0;
        ticks(4);

        // other pins while the amplifier idles powered
        tm_step  = bypass_step;
        gain_sel = bypass_code;
        ticks(4);

        // bypass frame on the stored charge
        wake      = 1'b1;
        wake_edge = edge_count;
        ticks(40);
        expect_value({name, ": az1 seen high"},    seen_high[7], 0);
        expect_value({name, ": pd seen high"},     seen_high[8], 0);
        expect_value({name, ": valid"},            valid,        1);
        expect_value({name, ": led_en"},           led_en,       !zero_step);
        expect_value({name, ": tst_step"},         tst_step,     zero_step);
        expect_value({name, ": tst_en seen high"}, seen_high[3], zero_step);
        expect_value({name, ": tst_en seen low"},  seen_low[3],  !zero_step);
        expect_value({name, ": g moved"},          g_moved,      0);
        expect_value({name, ": g"},                g,            zero_code);
        if (zero_step) begin
            expect_value({name, ": tst_step rise"},    tst_step_rise - wake_edge, SYNC_EDGES + LED_RISE);
            expect_value({name, ": led_en seen high"}, seen_high[1],              0);
        end else begin
            expect_value({name, ": tst_step seen high"}, seen_high[2], 0);
        end

        // held idle keeps the zeroed settings, then power-down once bypass is released
        wake = 1'b0;
        ticks(8);
        expect_value({name, ": pd held low"},       pd,     0);
        expect_value({name, ": tst_en while held"}, tst_en, zero_step);
        expect_value({name, ": g while held"},      g,      zero_code);
        tm_az_bypass = 1'b0;
        tm_step      = 1'b0;
        tick();
        expect_value({name, ": pd at release"},     pd,     1);
        expect_value({name, ": tst_en at release"}, tst_en, 0);
        ticks(3);
    endtask

    task automatic bypass_after_cut_auto_zero();
        // a full auto-zero frame, held powered
        wake = 1'b1;
        ticks(10);
        tm_az_bypass = 1'b1;
        ticks(30);
        wake = 1'b0;
        ticks(6);

        // tm_az_bypass is low only at the edge of cycle 0, so pd never rises
        wake = 1'b1;
        ticks(SYNC_EDGES - 1);
        tm_az_bypass = 1'b0;
        tick();
        tm_az_bypass = 1'b1;
        ticks(8);
        wake = 1'b0;
        watch_start();
        ticks(6);

        // the cut frame overwrote the charge, so the bypass frame has no record
        wake = 1'b1;
        ticks(40);
        expect_value("bypass after a cut auto-zero: pd seen high",    seen_high[8], 0);
        expect_value("bypass after a cut auto-zero: valid seen high", seen_high[0], 0);
        wake = 1'b0;
        ticks(6);
        tm_az_bypass = 1'b0;
        ticks(3);
    endtask

    task automatic bypass_after_power_down();
        wake = 1'b1;
        ticks(40);
        wake = 1'b0;
        ticks(8);
        tm_az_bypass = 1'b1;
        ticks(2);
        wake = 1'b1;
        watch_start();
        ticks(40);
        expect_value("bypass after power-down: valid seen high", seen_high[0], 0);
        wake = 1'b0;
        ticks(6);
        tm_az_bypass = 1'b0;
        ticks(3);

        // the record must also clear when pd rises from the held state
        wake = 1'b1;
        ticks(40);
        tm_az_bypass = 1'b1;
        wake         = 1'b0;
        ticks(6);
        tm_az_bypass = 1'b0;
        ticks(3);
        tm_az_bypass = 1'b1;
        wake         = 1'b1;
        watch_start();
        ticks(40);
        expect_value("bypass after held power-down: valid seen high", seen_high[0], 0);
        wake = 1'b0;
        ticks(6);
        tm_az_bypass = 1'b0;
        ticks(3);
    endtask

    task automatic hold_at(input int cycle, input int length);
        string name;

        name = $sformatf("hold at cycle %0d", cycle);
        wake = 1'b1;
        ticks(SYNC_EDGES + cycle - 2);
        tm_hold = 1'b1;
        ticks(2);
        watch_start();
        ticks(length);
        expect_value({name, ": az1"},           az1,                  cycle < AZ1_FALL);
        expect_value({name, ": led_en"},        led_en,               cycle >= LED_RISE);
        expect_value({name, ": valid"},         valid,                cycle >= VALID_RISE);
        expect_value({name, ": outputs moved"}, seen_high & seen_low, 0);
        tm_hold = 1'b0;
        ticks(40);
        expect_value({name, ": valid after release"}, valid, 1);
        wake = 1'b0;
        ticks(6);
    endtask

    task automatic hold_then_wake_low();
        wake = 1'b1;
        ticks(10);
        tm_hold = 1'b1;
        ticks(8);
        wake = 1'b0;
        ticks(6);
        expect_value("wake low during hold: pd", pd, 1);
        tm_hold = 1'b0;
        ticks(4);
    endtask

    task automatic step_frame();
        tm_step = 1'b1;
        wake    = 1'b1;
        watch_start();
        ticks(40);
        tm_step = 1'b0;
        expect_value("tm_step: led_en seen high",     seen_high[1],            0);
        expect_value("tm_step: tst_en apart from pd", tst_en_apart,            0);
        expect_value("tm_step: tst_step rise",        tst_step_rise - pd_fall, LED_RISE);
        wake = 1'b0;
        ticks(6);
        expect_value("tm_step: tst_en after frame", tst_en, 0);
    endtask

    task automatic gain_mid_frame();
        gain_sel = 2'b10;
        wake     = 1'b1;
        ticks(6);
        watch_start();
        gain_sel = 2'b01;
        ticks(10);
        gain_sel = 2'b11;
        ticks(20);
        expect_value("gain change mid-frame: g moved", g_moved, 0);
        expect_value("gain change mid-frame: g",       g,       2);
        wake = 1'b0;
        ticks(6);
    endtask

    task automatic wake_drops();
        wake = 1'b1;
        ticks(10);
        wake = 1'b0;
        ticks(6);
        expect_value("wake low in auto-zero: az1", az1, 0);
        expect_value("wake low in auto-zero: pd",  pd,  1);
        wake = 1'b1;
        ticks(35);
        wake = 1'b0;
        ticks(6);
        expect_value("wake low after valid: valid", valid, 0);
        wake = 1'b1;
        ticks(1);
        wake = 1'b0;
        ticks(6);
    endtask

    task automatic reset_mid_frame();
        wake = 1'b1;
        ticks(12);
        pulse_reset(2);
        expect_value("reset mid-frame: pd", pd, 1);
        ticks(40);
        wake = 1'b0;
        ticks(6);

        // reset in the held idle state
        wake = 1'b1;
        ticks(30);
        tm_az_bypass = 1'b1;
        wake         = 1'b0;
        ticks(6);
        pulse_reset(1);
        expect_value("reset while held: pd", pd, 1);
        wake = 1'b1;
        ticks(40);
        expect_value("reset while held: valid", valid, 0);
        wake = 1'b0;
        tm_az_bypass = 1'b0;
        ticks(6);
    endtask

    // -------------------------------------------------------------------------
    // Random run
    // -------------------------------------------------------------------------

    int seed = SEED;

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_run();
        int wake_left;

        wake_left = 1;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            wake_left--;
            if (wake_left <= 0) begin
                wake      = !wake;
                wake_left = wake ? 1 + draw(60) : 1 + draw(25);
            end
            if (draw(10) == 0)  gain_sel     = draw(4);
            if (draw(50) == 0)  tm_az_bypass = !tm_az_bypass;
            if (draw(60) == 0)  tm_step      = !tm_step;
            if (tm_hold ? draw(4) == 0 : draw(25) == 0)
                tm_hold = !tm_hold;
            if (draw(3000) == 0)
                pulse_reset(1 + draw(3));
            tick();
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        // reset from time zero with random known inputs
        rst_n        <= 1'b0;
        wake          = draw(2);
        gain_sel      = draw(4);
        tm_az_bypass  = draw(2);
        tm_hold       = draw(2);
        tm_step       = draw(2);
        model_reset();
        #(PERIOD / 4);
        last_outputs = output_word();
        ticks(4);
        rst_n = 1'b1;
        ticks(4);
        quiet_inputs();
        gain_sel = 2'b00;
        ticks(8);

        normal_frames();
        bypass_after_reset();
        bypass_chain("bypass after auto-zero",                1'b0, 2'b11, 1'b0, 2'b11);
        bypass_chain("tm_step in both frames",                1'b1, 2'b11, 1'b1, 2'b11);
        bypass_chain("tm_step raised for the bypass frame",   1'b0, 2'b11, 1'b1, 2'b11);
        bypass_chain("tm_step dropped for the bypass frame",  1'b1, 2'b11, 1'b0, 2'b11);
        bypass_chain("gain code changed for the bypass frame", 1'b0, 2'b11, 1'b0, 2'b00);
        bypass_chain("gain code raised for the bypass frame",  1'b1, 2'b01, 1'b1, 2'b10);
        bypass_after_cut_auto_zero();
        bypass_after_power_down();
        hold_at(0, 4);
        hold_at(5, 6);
        hold_at(AZ1_FALL, 4);
        hold_at(AZ2_FALL, 3);
        hold_at(LED_RISE + 2, 5);
        hold_at(VALID_RISE + 3, 5);
        hold_then_wake_low();
        step_frame();
        gain_mid_frame();
        wake_drops();
        reset_mid_frame();
        $display("directed cases: %0d edges, %0d checks, failures %0d", edge_count, checks, failures);

        random_run();
        $display("random run: %0d cycles, seed %0d", RANDOM_CYCLES, SEED);
        $display("random coverage: %0d frames, %0d bypass frames with valid, %0d of them with other tm_step or gain_sel pins, %0d bypass frames held invalid, %0d held idle entries, %0d hold cycles, %0d step frames, %0d resets",
                 frames_started, bypass_valid, other_pins, bypass_blocked, held_entries, hold_cycles, step_frames, resets);
        $display("reset test: %0d samples of 9 output bits", reset_samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("bench finished");
        $finish;
    end

endmodule
