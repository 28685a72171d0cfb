// ----------------------------------------------------------------------------
// sequencer_tb.sv: self-checking bench of the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  N1     = 80;
    localparam int  N2     = 20;
    localparam int  LAST   = N1 + N2;
    localparam real PERIOD = 100.0;
    localparam int  SEED   = 20260117;

    // Cycle relation

    // EN and core_ok reach the counter through two-flop synchronisers, so the
    // logic acts at each clock edge on inputs that have been high since before
    // the edge SYNC_EDGES earlier. The bypass opens at clock edge SYNC_EDGES +
    // N1 after EN and core_ok are both high, and READY rises N2 edges later.
    // A new TRIM code first takes one restart edge to be latched, and one more
    // when it arrives with READY high, because the latch waits for READY to
    // clear.
    localparam int SYNC_EDGES = 2;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       en;
    logic       core_ok;
    logic [3:0] trim_in;
    logic       bypass;
    logic       ready;
    logic [3:0] trim;

    sequencer #(
        .BYPASS_CYCLES (N1),
        .SETTLE_CYCLES (N2)
    ) dut (
        .clk     (clk),
        .en      (en),
        .core_ok (core_ok),
        .trim_in (trim_in),
        .bypass  (bypass),
        .ready   (ready),
        .trim    (trim)
    );

    // Rising edges fall at 50 ns plus whole periods. A stopped clock finishes
    // its high half, and restarts only at a rising edge of that grid.
    int unsigned half_periods = 0;

    always begin
        #(PERIOD / 2);
        half_periods++;
        if (clk || (clock_run && half_periods % 2 == 1))
            clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Analog side
    // ------------------------------------------------------------------------
    // core_ok needs EN, a started core and VDDA above the detector's trip.

    logic core_up   = 1'b0;
    logic supply_ok = 1'b1;

    assign core_ok = en & core_up & supply_ok;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    int unsigned ok_edges;
    logic [3:0]  code_first;
    logic [3:0]  code_second;
    logic [3:0]  model_code;
    int unsigned model_count;
    logic        model_open;
    logic        model_ready;

    task automatic model_reset;
        ok_edges    = 0;
        code_first  = 4'b1111;
        code_second = 4'b1111;
        model_code  = 4'b1111;
        model_count = 0;
        model_open  = 1'b0;
        model_ready = 1'b0;
    endtask

    initial model_reset;

    always @(negedge en)
        model_reset;

    always @(negedge core_ok)
        ok_edges = 0;

    always @(posedge clk) begin
        if (en === 1'b1) begin
            if (ok_edges < SYNC_EDGES || code_second != model_code) begin
                if (!model_ready)
                    model_code = code_second;
                model_count = 0;
                model_open  = 1'b0;
                model_ready = 1'b0;
            end else begin
                if (model_count < LAST)
                    model_count++;
                model_open  = (model_count >= N1);
                model_ready = (model_count == LAST);
            end
            code_second = code_first;
            code_first  = trim_in;
            if (core_ok && ok_edges < SYNC_EDGES)
                ok_edges++;
        end
    end

    function automatic logic expected_bypass();
        return !en || !model_open;
    endfunction

    function automatic logic expected_ready();
        return en && core_ok && model_ready && ok_edges >= SYNC_EDGES
               && trim_in == model_code;
    endfunction

    function automatic logic [3:0] expected_trim();
        return en ? model_code : 4'b1111;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int unsigned checks   = 0;
    int unsigned shown    = 40;
    int unsigned failures = 0;
    string       scenario = "start";
    logic        checking = 1'b0;

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= shown)
                $display("FAIL %0.3f ns [%s] %s (bypass %b ready %b trim %b, en %b core_ok %b trim_in %b)",
                         $realtime, scenario, what, bypass, ready, trim, en, core_ok, trim_in);
        end
    endtask

    task automatic check_outputs(input string when);
        if (!checking)
            return;
        check(bypass === expected_bypass(), {"bypass against the model ", when});
        check(ready === expected_ready(), {"ready against the model ", when});
        check(trim === expected_trim(), {"trim against the model ", when});
        if (en === 1'b0) begin
            check(bypass === 1'b1, {"bypass closed with EN low ", when});
            check(ready === 1'b0, {"ready low with EN low ", when});
            check(trim === 4'b1111, {"trim at its power-down code with EN low ", when});
        end
    endtask

    always @(posedge clk) begin
        #0.001;
        check_outputs("after the clock edge");
    end

    always @(negedge clk)
        check_outputs("in mid-cycle");

    always @(en, core_ok, trim_in) begin
        #0.001;
        check_outputs("after an input change");
    end

    // READY must fall in the time step of the input change that restarts the
    // sequence, so the fall time is compared with the change time.
    realtime ready_rise = -1.0;
    realtime ready_fall = -1.0;

    always @(posedge ready) ready_rise = $realtime;
    always @(negedge ready) ready_fall = $realtime;

    task automatic check_ready_drop(input string cause);
        realtime now_time = $realtime;
        logic    was_high;
        was_high = ready_rise >= 0.0 && ready_rise < now_time
                   && (ready_fall < ready_rise || ready_fall == now_time);
        #0.001;
        if (checking && was_high)
            check(ready === 1'b0 && ready_fall == now_time,
                  {"ready falls in the same time step as ", cause});
    endtask

    always @(negedge en) check_ready_drop("EN low");
    always @(negedge core_ok) check_ready_drop("core_ok low");
    always @(trim_in) check_ready_drop("a new TRIM code");

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    int seed = SEED;

    // A random point in the clock cycle, at least 2 ns from either edge.
    function automatic real phase();
        return 2.0 + (($random(seed) & 32'h7fff_ffff) % 9600) / 100.0;
    endfunction

    task automatic after_edge(input int edges);
        repeat (edges) @(posedge clk);
        #(phase());
    endtask

    // A delay stretched in 3 ns steps until it ends at least 2 ns from a
    // rising edge, so that no input moves in the time step of a clock edge.
    task automatic hold(input real delay);
        real offset;
        forever begin
            offset = $realtime + delay - PERIOD / 2;
            offset = offset - PERIOD * $floor(offset / PERIOD);
            if (offset >= 2.0 && offset <= PERIOD - 2.0)
                break;
            delay = delay + 3.0;
        end
        #(delay);
    endtask

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge clk);
    endtask

    // From the event that starts a count, each clock edge is checked against
    // the cycle relation without the model.
    task automatic expect_sequence(input int extra);
        int open_edge  = SYNC_EDGES + N1 + extra;
        int ready_edge = open_edge + N2;
        for (int edge_count = 1; edge_count <= ready_edge; edge_count++) begin
            @(posedge clk);
            #0.001;
            if (edge_count > SYNC_EDGES)
                check(bypass === (edge_count < open_edge),
                      $sformatf("bypass closed until edge %0d, at edge %0d", open_edge, edge_count));
            check(ready === (edge_count >= ready_edge),
                  $sformatf("ready low until edge %0d, at edge %0d", ready_edge, edge_count));
            if (edge_count > SYNC_EDGES + extra)
                check(trim === trim_in, "trim at the latched code");
        end
    endtask

    // EN high, then the core starts after a delay
    task automatic enable(input real startup);
        en = 1'b1;
        hold(startup);
        core_up = 1'b1;
    endtask

    task automatic disable_macro();
        en      = 1'b0;
        core_up = 1'b0;
    endtask

    task automatic supply_dip(input real low_time);
        supply_ok = 1'b0;
        hold(low_time);
        supply_ok = 1'b1;
    endtask

    function automatic int new_code_edges(input logic [3:0] code);
        return code != 4'b1111;
    endfunction

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    real low_time;

    initial begin
        void'($value$plusargs("shown=%d", shown));
        en      = 1'bx;
        trim_in = 4'b1000;
        #1;
        en = 1'b0;
        #1;
        checking = 1'b1;

        // Power-down
        scenario = "power-down";
        after_edge(2);
        trim_in = 4'b0011;
        after_edge(2);
        core_up = 1'b1;
        after_edge(2);
        core_up = 1'b0;
        trim_in = 4'b1000;
        after_edge(2);

        // Enable
        scenario = "enable";
        enable(2350.0);
        expect_sequence(0);
        after_edge(20);

        // Supply dips
        scenario = "dip with READY high";
        supply_dip(1500.0);
        expect_sequence(0);

        scenario = "dip in the bypass phase";
        after_edge(3);
        supply_dip(600.0);
        wait_edges(SYNC_EDGES + 30);
        #(phase());
        supply_dip(800.0);
        expect_sequence(0);

        scenario = "dip in the settle phase";
        after_edge(3);
        supply_dip(600.0);
        wait_edges(SYNC_EDGES + N1 + 5);
        #(phase());
        supply_dip(450.0);
        expect_sequence(0);

        // Short dips, some between two edges and some across one or two
        for (int index = 0; index < 8; index++) begin
            case (index)
                0: low_time = 5.0;
                1: low_time = 30.0;
                2: low_time = 60.0;
                3: low_time = 110.0;
                4: low_time = 150.0;
                5: low_time = 210.0;
                6: low_time = 260.0;
                default: low_time = 330.0;
            endcase
            scenario = $sformatf("short dip of %0.0f ns with READY high", low_time);
            after_edge(2);
            supply_dip(low_time);
            expect_sequence(0);
        end

        // TRIM changes
        scenario = "new TRIM code with READY high";
        after_edge(3);
        trim_in = 4'b0110;
        expect_sequence(2);

        scenario = "new TRIM code in the bypass phase";
        after_edge(3);
        trim_in = 4'b1111;
        wait_edges(SYNC_EDGES + 40);
        #(phase());
        trim_in = 4'b1001;
        expect_sequence(1);

        scenario = "new TRIM code in the settle phase";
        after_edge(3);
        trim_in = 4'b0000;
        wait_edges(SYNC_EDGES + 2 + N1 + 7);
        #(phase());
        trim_in = 4'b1110;
        expect_sequence(1);

        // Bits that move a few ns apart across a clock edge give one
        // intermediate code, which restarts the count before the final one.
        scenario = "skewed TRIM bits with READY high";
        after_edge(3);
        @(posedge clk);
        #(PERIOD - 2.0);
        trim_in[0] = 1'b1;
        #1.0;
        trim_in[1] = 1'b0;
        #2.0;
        trim_in[2] = 1'b0;
        #2.0;
        trim_in[3] = 1'b0;
        expect_sequence(1);
        after_edge(4);

        // Clock stopped in the bypass phase
        scenario = "clock stopped in the bypass phase";
        disable_macro();
        after_edge(3);
        enable(700.0);
        wait_edges(SYNC_EDGES + 1 + 30);
        clock_run = 1'b0;
        hold(3000.0);
        check(bypass === 1'b1 && ready === 1'b0, "bypass closed and ready low with the clock stopped");
        clock_run = 1'b1;
        after_edge(N1 + N2);

        // EN low at every cycle of the count
        for (int edge_count = -SYNC_EDGES - 1; edge_count <= LAST + 3; edge_count++) begin
            scenario = $sformatf("EN low at count %0d", edge_count);
            trim_in = (edge_count & 1) ? 4'b1000 : 4'b0111;
            enable(300.0 + 5.0 * (edge_count + 10));
            wait_edges(SYNC_EDGES + 1 + edge_count);
            #(phase());
            disable_macro();
            after_edge(1 + (edge_count & 3));
        end

        // core_ok low at every cycle of the count
        scenario = "core_ok low at every cycle";
        enable(500.0);
        for (int edge_count = -SYNC_EDGES; edge_count <= LAST + 3; edge_count++) begin
            scenario = $sformatf("core_ok low at count %0d", edge_count);
            wait_edges(SYNC_EDGES + edge_count);
            #(phase());
            supply_dip(40.0 + (edge_count & 7) * 45.0);
        end
        after_edge(LAST + 5);

        // EN pulsed low with READY high
        scenario = "EN pulsed low with READY high";
        after_edge(1);
        en = 1'b0;
        #20.0;
        en = 1'b1;
        expect_sequence(new_code_edges(trim_in));
        after_edge(1);
        disable_macro();
        after_edge(3);

        checking = 1'b0;
        $display("sequencer_tb: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // The longest run is about 3 ms of simulated time.
    initial begin
        #20_000_000;
        $display("ERROR: sequencer_tb did not finish within 20 ms of simulated time");
        $fatal(1);
    end

endmodule
