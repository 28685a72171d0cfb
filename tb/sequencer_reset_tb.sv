// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv: outputs of the sequencer through reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD       = 100.0;
    localparam int  SEED         = 20260118;
    localparam int  AFTER_ENABLE = 160;

    logic       clk;
    logic       en;
    logic       en09;
    logic       core_ok;
    logic [3:0] trim_in;
    logic       bypass;
    logic       bypass09;
    logic       ready;
    logic       ready09;
    logic [3:0] trim;

    sequencer dut (
        .clk      (clk),
        .en       (en),
        .en09     (en09),
        .core_ok  (core_ok),
        .trim_in  (trim_in),
        .bypass   (bypass),
        .bypass09 (bypass09),
        .ready    (ready),
        .ready09  (ready09),
        .trim     (trim)
    );

    // Clock

    // In reset the clock may run, stop low or be unknown. With EN high it
    // runs, as the macro's pins require.
    logic running = 1'b0;
    logic unknown = 1'b0;

    initial clk = 1'b0;

    always begin
        #(PERIOD / 2);
        if (unknown)
            clk = 1'bx;
        else if (running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
        else
            clk = 1'b0;
    end

    // Sampling

    int unsigned samples         = 0;
    int unsigned unknown_outputs = 0;
    int unsigned failures        = 0;
    int unsigned shown           = 20;
    logic        checking        = 1'b0;
    string       scenario        = "start";

    // Every nanosecond, half-way between clock edges' time steps. With EN low
    // every output must also hold its power-down value.
    int unsigned unknown_bits;

    initial #0.5 forever begin
        #1.0;
        if (checking) begin
            samples++;
            unknown_bits = $countbits({bypass, bypass09, ready, ready09, trim}, 1'bx, 1'bz);
            if (unknown_bits > 0) begin
                unknown_outputs += unknown_bits;
                if (unknown_outputs <= shown)
                    $display("UNKNOWN %0.3f ns [%s] bypass %b %b ready %b %b trim %b (en %b %b core_ok %b trim_in %b clk %b)",
                             $realtime, scenario, bypass, bypass09, ready, ready09, trim,
                             en, en09, core_ok, trim_in, clk);
            end
            if (en === 1'b0)
                check_outputs(1'b1, 1'b1, 1'b0, 1'b0, 4'b1111, "power-down values");
        end
    end

    task automatic check_outputs(input logic bypass_value, input logic bypass09_value,
                                 input logic ready_value, input logic ready09_value,
                                 input logic [3:0] trim_value, input string what);
        if (bypass !== bypass_value || bypass09 !== bypass09_value || ready !== ready_value
                || ready09 !== ready09_value || trim !== trim_value) begin
            failures++;
            if (failures <= shown)
                $display("FAIL %0.3f ns [%s] %s: bypass %b %b ready %b %b trim %b, expected %b %b %b %b %b",
                         $realtime, scenario, what, bypass, bypass09, ready, ready09, trim,
                         bypass_value, bypass09_value, ready_value, ready09_value, trim_value);
        end
    endtask

    // Input levels

    int seed = SEED;

    function automatic logic level(input int choice);
        case (choice % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic [3:0] code(input int choice);
        case (choice % 6)
            0:       return 4'b0000;
            1:       return 4'b1111;
            2:       return 4'b1000;
            3:       return 4'b0111;
            4:       return 4'bxxxx;
            default: return 4'b1x0z;
        endcase
    endfunction

    function automatic real phase();
        return 2.0 + (($random(seed) & 32'h7fff_ffff) % 9600) / 100.0;
    endfunction

    // ------------------------------------------------------------------------
    // Reset and release
    // ------------------------------------------------------------------------

    logic ok_level;
    logic en09_level;

    initial begin
        void'($value$plusargs("shown=%d", shown));

        // EN is unknown until the chip's reset logic holds it low.
        en      = 1'bx;
        en09    = 1'bx;
        core_ok = 1'bx;
        trim_in = 4'bxxxx;
        #3.0;
        en = 1'b0;
        #1.0;
        checking = 1'b1;

        // Every clock, EN09, core_ok and TRIM level with EN low
        for (int clock_choice = 0; clock_choice < 3; clock_choice++) begin
            running = (clock_choice == 1);
            unknown = (clock_choice == 2);
            for (int en09_choice = 0; en09_choice < 3; en09_choice++) begin
                for (int ok_choice = 0; ok_choice < 3; ok_choice++) begin
                    for (int code_choice = 0; code_choice < 6; code_choice++) begin
                        scenario = $sformatf("reset, clock %0d, en09 %b, core_ok %b, trim_in %b",
                                             clock_choice, level(en09_choice), level(ok_choice),
                                             code(code_choice));
                        en09    = level(en09_choice);
                        core_ok = level(ok_choice);
                        trim_in = code(code_choice);
                        #(3.0 * PERIOD + phase());
                    end
                end
            end
        end

        // Release with each known level, from inputs that were unknown. By
        // the end both counts have run out where core_ok is high.
        running = 1'b1;
        unknown = 1'b0;
        for (int en09_choice = 0; en09_choice < 2; en09_choice++) begin
            for (int ok_choice = 0; ok_choice < 2; ok_choice++) begin
                for (int code_choice = 0; code_choice < 4; code_choice++) begin
                    en09_level = level(en09_choice);
                    ok_level   = level(ok_choice);
                    scenario   = $sformatf("release, en09 %b, core_ok %b, trim_in %b",
                                           en09_level, ok_level, code(code_choice));
                    en09    = 1'bx;
                    core_ok = 1'bx;
                    trim_in = 4'bxxxx;
                    @(posedge clk);
                    #(phase());
                    en09    = en09_level;
                    core_ok = ok_level;
                    trim_in = code(code_choice);
                    @(posedge clk);
                    #(phase());
                    en = 1'b1;
                    repeat (AFTER_ENABLE) @(posedge clk);
                    #(phase());
                    check_outputs(!ok_level, !(ok_level && en09_level), ok_level, ok_level && en09_level,
                                  code(code_choice), "values after the counts");
                    en = 1'b0;
                    repeat (3) @(posedge clk);
                end
            end
        end

        checking = 1'b0;
        $display("sequencer_reset_tb: %0d samples of 8 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10_000_000;
        $display("ERROR: sequencer_reset_tb did not finish within 10 ms of simulated time");
        $fatal(1);
    end

endmodule
