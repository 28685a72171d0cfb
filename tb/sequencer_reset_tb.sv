// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv: unknown outputs of the sequencer through reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD       = 100.0;
    localparam int  SEED         = 20260118;
    localparam int  AFTER_ENABLE = 120;

    logic       clk;
    logic       clock_mode;
    logic       en;
    logic       core_ok;
    logic [3:0] trim_in;
    logic       bypass;
    logic       ready;
    logic [3:0] trim;

    sequencer dut (
        .clk     (clk),
        .en      (en),
        .core_ok (core_ok),
        .trim_in (trim_in),
        .bypass  (bypass),
        .ready   (ready),
        .trim    (trim)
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
    int unsigned shown           = 20;
    logic        checking        = 1'b0;
    string       scenario        = "start";

    // Every nanosecond, half-way between clock edges' time steps
    int unsigned unknown_bits;

    initial #0.5 forever begin
        #1.0;
        if (checking) begin
            samples++;
            unknown_bits = $countbits({bypass, ready, trim}, 1'bx, 1'bz);
            if (unknown_bits > 0) begin
                unknown_outputs += unknown_bits;
                if (unknown_outputs <= shown)
                    $display("UNKNOWN %0.3f ns [%s] bypass %b ready %b trim %b (en %b core_ok %b trim_in %b clk %b)",
                             $realtime, scenario, bypass, ready, trim, en, core_ok, trim_in, clk);
            end
        end
    end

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

    initial begin
        void'($value$plusargs("shown=%d", shown));

        // EN is unknown until the chip's reset logic holds it low.
        en      = 1'bx;
        core_ok = 1'bx;
        trim_in = 4'bxxxx;
        #3.0;
        en = 1'b0;
        #1.0;
        checking = 1'b1;

        // Every clock, core_ok and TRIM level with EN low
        for (int clock_choice = 0; clock_choice < 3; clock_choice++) begin
            running = (clock_choice == 1);
            unknown = (clock_choice == 2);
            for (int ok_choice = 0; ok_choice < 3; ok_choice++) begin
                for (int code_choice = 0; code_choice < 6; code_choice++) begin
                    scenario = $sformatf("reset, clock %0d, core_ok %b, trim_in %b",
                                         clock_choice, level(ok_choice), code(code_choice));
                    core_ok = level(ok_choice);
                    trim_in = code(code_choice);
                    #(3.0 * PERIOD + phase());
                end
            end
        end

        // Release with each known level, from inputs that were unknown
        running = 1'b1;
        unknown = 1'b0;
        for (int ok_choice = 0; ok_choice < 2; ok_choice++) begin
            for (int code_choice = 0; code_choice < 4; code_choice++) begin
                scenario = $sformatf("release, core_ok %b, trim_in %b", level(ok_choice), code(code_choice));
                core_ok = 1'bx;
                trim_in = 4'bxxxx;
                @(posedge clk);
                #(phase());
                core_ok = level(ok_choice);
                trim_in = code(code_choice);
                @(posedge clk);
                #(phase());
                en = 1'b1;
                repeat (AFTER_ENABLE) @(posedge clk);
                #(phase());
                en = 1'b0;
                repeat (3) @(posedge clk);
            end
        end

        checking = 1'b0;
        $display("sequencer_reset_tb: %0d samples of 6 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #10_000_000;
        $display("ERROR: sequencer_reset_tb did not finish within 10 ms of simulated time");
        $fatal(1);
    end

endmodule
