// ----------------------------------------------------------------------------
// sequencer_tb.sv: self-checking bench of the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// With SPEC_COUNTS the sequencer runs on its own defaults, which d_cosim and
// the flow use, and which must be the counts below. Other N4 and N5, given
// with iverilog -P, reach the sequencer as parameters and exercise the cases
// that the defaults hide, such as READY09 rising after READY.
module sequencer_tb #(
    parameter int N4          = 120,
    parameter int N5          = 20,
    parameter bit SPEC_COUNTS = 1
);

    localparam int  N1     = 120;
    localparam int  N2     = 20;
    localparam int  LAST   = N1 + N2;
    localparam int  LAST09 = N4 + N5;
    localparam real PERIOD = 100.0;
    localparam int  SEED   = 20260117;

    // Cycle relation

    // EN, EN09 and core_ok reach the counters through two-flop synchronisers,
    // so the logic acts at each clock edge on inputs that have been high since
    // before the edge SYNC_EDGES earlier. The bypass opens at clock edge
    // SYNC_EDGES + N1 after EN and core_ok are both high, and READY rises N2
    // edges later. The second bypass opens N4 edges after the second count
    // starts, but never before the bypass, and READY09 rises N5 edges after
    // it and never before READY. A new TRIM code first takes one restart edge
    // to be latched, and one more when it arrives with READY high, because
    // the latch waits for READY to clear.
    localparam int SYNC_EDGES = 2;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       en;
    logic       en09;
    logic       core_ok;
    logic [3:0] trim_in;
    logic       bypass;
    logic       bypass09;
    logic       ready;
    logic       ready09;
    logic [3:0] trim;

    if (SPEC_COUNTS) begin : spec_counts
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
    end else begin : given_counts
        sequencer #(
            .BYPASS_CYCLES   (N1),
            .SETTLE_CYCLES   (N2),
            .BYPASS09_CYCLES (N4),
            .SETTLE09_CYCLES (N5)
        ) dut (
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
    end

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

    // The second output counts its edges to N4, then the edges since its
    // bypass opened up to N5.
    int unsigned en09_edges;
    int unsigned model09_count;
    int unsigned model09_settle;
    logic        model09_open;
    logic        model09_ready;
    logic        restart;

    task automatic model09_reset;
        model09_count  = 0;
        model09_settle = 0;
        model09_open   = 1'b0;
        model09_ready  = 1'b0;
    endtask

    task automatic model_reset;
        ok_edges    = 0;
        code_first  = 4'b1111;
        code_second = 4'b1111;
        model_code  = 4'b1111;
        model_count = 0;
        model_open  = 1'b0;
        model_ready = 1'b0;
        en09_edges  = 0;
        model09_reset();
    endtask

    initial model_reset;

    always @(negedge en)
        model_reset;

    always @(negedge core_ok)
        ok_edges = 0;

    always @(negedge en09) begin
        en09_edges = 0;
        model09_reset();
    end

    always @(posedge clk) begin
        if (en === 1'b1) begin
            restart = ok_edges < SYNC_EDGES || code_second != model_code;
            if (restart) begin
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

            if (restart || en09_edges < SYNC_EDGES) begin
                model09_reset();
            end else begin
                if (model09_open && model09_settle < N5)
                    model09_settle++;
                if (model09_count < N4)
                    model09_count++;
                model09_open  = model_open && model09_count >= N4;
                model09_ready = model09_open && model09_settle >= N5;
            end

            code_second = code_first;
            code_first  = trim_in;
            if (core_ok && ok_edges < SYNC_EDGES)
                ok_edges++;
            if (en09 && en09_edges < SYNC_EDGES)
                en09_edges++;
        end
    end

    function automatic logic expected_bypass();
        return !en || !model_open;
    endfunction

    function automatic logic expected_ready();
        return en && core_ok && model_ready && ok_edges >= SYNC_EDGES
               && trim_in == model_code;
    endfunction

    function automatic logic expected_bypass09();
        return expected_bypass() || !en09 || !model09_open;
    endfunction

    function automatic logic expected_ready09();
        return expected_ready() && en09 && model09_ready;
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
                $display("FAIL %0.3f ns [%s] %s (bypass %b %b ready %b %b trim %b, en %b %b core_ok %b trim_in %b)",
                         $realtime, scenario, what, bypass, bypass09, ready, ready09, trim,
                         en, en09, core_ok, trim_in);
        end
    endtask

    task automatic check_outputs(input string when);
        if (!checking)
            return;
        check(bypass === expected_bypass(), {"bypass against the model ", when});
        check(ready === expected_ready(), {"ready against the model ", when});
        check(trim === expected_trim(), {"trim against the model ", when});
        check(bypass09 === expected_bypass09(), {"bypass09 against the model ", when});
        check(ready09 === expected_ready09(), {"ready09 against the model ", when});
        check(bypass09 === 1'b1 || bypass === 1'b0, {"bypass09 closed while bypass is closed ", when});
        check(ready09 === 1'b0 || ready === 1'b1, {"ready09 low while ready is low ", when});
        if (en === 1'b0) begin
            check(bypass === 1'b1, {"bypass closed with EN low ", when});
            check(ready === 1'b0, {"ready low with EN low ", when});
            check(trim === 4'b1111, {"trim at its power-down code with EN low ", when});
        end
        if (en === 1'b0 || en09 === 1'b0) begin
            check(bypass09 === 1'b1, {"bypass09 closed with EN or EN09 low ", when});
            check(ready09 === 1'b0, {"ready09 low with EN or EN09 low ", when});
        end
    endtask

    always @(posedge clk) begin
        #0.001;
        check_outputs("after the clock edge");
    end

    always @(negedge clk)
        check_outputs("in mid-cycle");

    always @(en, en09, core_ok, trim_in) begin
        #0.001;
        check_outputs("after an input change");
    end

    // The READY flags must fall in the time step of the input change that
    // drops them, so the fall time is compared with the change time.
    realtime ready_rise   = -1.0;
    realtime ready_fall   = -1.0;
    realtime ready09_rise = -1.0;
    realtime ready09_fall = -1.0;

    always @(posedge ready)   ready_rise   = $realtime;
    always @(negedge ready)   ready_fall   = $realtime;
    always @(posedge ready09) ready09_rise = $realtime;
    always @(negedge ready09) ready09_fall = $realtime;

    function automatic logic was_high(input realtime rise, input realtime fall, input realtime now_time);
        return rise >= 0.0 && rise < now_time && (fall < rise || fall == now_time);
    endfunction

    task automatic check_ready_drop(input string cause, input logic main);
        realtime now_time = $realtime;
        logic    main_high;
        logic    second_high;
        main_high   = was_high(ready_rise, ready_fall, now_time);
        second_high = was_high(ready09_rise, ready09_fall, now_time);
        #0.001;
        if (checking && main && main_high)
            check(ready === 1'b0 && ready_fall == now_time,
                  {"ready falls in the same time step as ", cause});
        if (checking && second_high)
            check(ready09 === 1'b0 && ready09_fall == now_time,
                  {"ready09 falls in the same time step as ", cause});
    endtask

    always @(negedge en) check_ready_drop("EN low", 1'b1);
    always @(negedge core_ok) check_ready_drop("core_ok low", 1'b1);
    always @(trim_in) check_ready_drop("a new TRIM code", 1'b1);
    always @(negedge en09) check_ready_drop("EN09 low", 1'b0);

    // The second bypass must stay closed for SYNC_EDGES + N4 clock edges after
    // the last input event that can start the second count.
    int unsigned start09_edges = 0;

    always @(posedge en, posedge en09, posedge core_ok, trim_in)
        start09_edges = 0;

    always @(posedge clk)
        start09_edges++;

    always @(negedge bypass09)
        if (checking)
            check(start09_edges >= SYNC_EDGES + N4,
                  $sformatf("bypass09 closed for %0d edges after the second count can start, opened after %0d",
                            SYNC_EDGES + N4, start09_edges));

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

    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    // From the event that starts a count, each clock edge is checked against
    // the cycle relation without the model. With EN09 high the second output
    // runs beside the main one.
    task automatic expect_sequence(input int extra);
        int   open_edge    = SYNC_EDGES + N1 + extra;
        int   ready_edge   = open_edge + N2;
        int   open09_edge  = SYNC_EDGES + larger(N1, N4) + extra;
        int   ready09_edge = larger(open09_edge + N5, ready_edge);
        logic second       = (en09 === 1'b1);
        int   last_edge    = second ? ready09_edge : ready_edge;
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            #0.001;
            if (edge_count > SYNC_EDGES)
                check(bypass === (edge_count < open_edge),
                      $sformatf("bypass closed until edge %0d, at edge %0d", open_edge, edge_count));
            check(ready === (edge_count >= ready_edge),
                  $sformatf("ready low until edge %0d, at edge %0d", ready_edge, edge_count));
            if (edge_count > SYNC_EDGES + extra)
                check(trim === trim_in, "trim at the latched code");
            if (second && edge_count > SYNC_EDGES)
                check(bypass09 === (edge_count < open09_edge),
                      $sformatf("bypass09 closed until edge %0d, at edge %0d", open09_edge, edge_count));
            else if (!second)
                check(bypass09 === 1'b1, "bypass09 closed with EN09 low");
            check(ready09 === (second && edge_count >= ready09_edge),
                  $sformatf("ready09 low until edge %0d, at edge %0d", ready09_edge, edge_count));
        end
    endtask

    // From the EN09 rise that starts the second count with READY high. The
    // bypass and READY do not move.
    task automatic expect_second();
        int open_edge  = SYNC_EDGES + N4;
        int ready_edge = open_edge + N5;
        for (int edge_count = 1; edge_count <= ready_edge; edge_count++) begin
            @(posedge clk);
            #0.001;
            check(bypass09 === (edge_count < open_edge),
                  $sformatf("bypass09 closed until edge %0d, at edge %0d", open_edge, edge_count));
            check(ready09 === (edge_count >= ready_edge),
                  $sformatf("ready09 low until edge %0d, at edge %0d", ready_edge, edge_count));
            check(bypass === 1'b0 && ready === 1'b1, "bypass open and ready high through the second count");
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

    task automatic second_dip(input real low_time);
        en09 = 1'b0;
        hold(low_time);
        en09 = 1'b1;
    endtask

    function automatic int new_code_edges(input logic [3:0] code);
        return code != 4'b1111;
    endfunction

    // Short dips, some between two edges and some across one or two
    function automatic real short_dip(input int index);
        case (index)
            0:       return 5.0;
            1:       return 30.0;
            2:       return 60.0;
            3:       return 110.0;
            4:       return 150.0;
            5:       return 210.0;
            6:       return 260.0;
            default: return 330.0;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("shown=%d", shown));
        en      = 1'bx;
        en09    = 1'bx;
        trim_in = 4'b1000;
        #1;
        en   = 1'b0;
        en09 = 1'b0;
        #1;
        checking = 1'b1;

        // Power-down
        scenario = "power-down";
        after_edge(2);
        trim_in = 4'b0011;
        en09    = 1'b1;
        after_edge(2);
        core_up = 1'b1;
        en09    = 1'b0;
        after_edge(2);
        core_up = 1'b0;
        trim_in = 4'b1000;
        en09    = 1'b1;
        after_edge(2);

        // Enable, EN09 already high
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

        for (int index = 0; index < 8; index++) begin
            scenario = $sformatf("short dip of %0.0f ns with READY high", short_dip(index));
            after_edge(2);
            supply_dip(short_dip(index));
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
        check(bypass09 === 1'b1 && ready09 === 1'b0, "bypass09 closed and ready09 low with the clock stopped");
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

        // --------------------------------------------------------------------
        // Second output
        // --------------------------------------------------------------------

        scenario = "EN09 low and high with READY high";
        en09 = 1'b0;
        after_edge(5);
        en09 = 1'b1;
        expect_second();

        // A dip between two clock edges is never sampled by the clock, but
        // its pull-down has collapsed VREF09, so READY09 must wait for a
        // whole second count.
        for (int index = 0; index < 4; index++) begin
            scenario = $sformatf("EN09 dip of 50 ns between clock edges, case %0d", index);
            @(posedge clk);
            #(2.0 + 15.0 * index);
            second_dip(50.0);
            expect_second();
        end

        for (int index = 0; index < 8; index++) begin
            scenario = $sformatf("short EN09 dip of %0.0f ns with READY09 high", short_dip(index));
            after_edge(2);
            second_dip(short_dip(index));
            expect_second();
        end

        // EN09 low at every cycle of the second count, READY high
        for (int edge_count = -SYNC_EDGES; edge_count <= LAST09 + 3; edge_count++) begin
            scenario = $sformatf("EN09 low at second count %0d", edge_count);
            wait_edges(SYNC_EDGES + edge_count);
            #(phase());
            second_dip(40.0 + (edge_count & 7) * 45.0);
        end
        after_edge(LAST09 + 5);

        // EN09 rising at every cycle of the main count
        for (int edge_count = -SYNC_EDGES; edge_count <= LAST + 3; edge_count++) begin
            scenario = $sformatf("EN09 high from count %0d", edge_count);
            en09 = 1'b0;
            after_edge(1);
            supply_dip(150.0 + (edge_count & 3) * 100.0);
            wait_edges(SYNC_EDGES + edge_count);
            #(phase());
            en09 = 1'b1;
            after_edge(LAST09 + SYNC_EDGES + 3 + (edge_count < N1 ? N1 - edge_count : 0));
        end

        // EN09 low at every cycle of the main count
        for (int edge_count = -SYNC_EDGES; edge_count <= LAST + 3; edge_count++) begin
            scenario = $sformatf("EN09 low at count %0d", edge_count);
            supply_dip(150.0 + (edge_count & 3) * 100.0);
            wait_edges(SYNC_EDGES + edge_count);
            #(phase());
            second_dip(40.0 + (edge_count & 7) * 45.0);
            after_edge(edge_count & 3);
        end
        after_edge(LAST + LAST09 + 5);

        // A TRIM code that arrives a few edges before READY09 would rise drops
        // READY at once, while the old code still runs the count.
        for (int offset = 1; offset <= 4; offset++) begin
            scenario = $sformatf("new TRIM code %0d edges before READY09 rises", offset);
            en09 = 1'b0;
            after_edge(2);
            en09 = 1'b1;
            wait_edges(SYNC_EDGES + LAST09 - offset);
            #(phase());
            trim_in = trim_in ^ 4'(offset);
            expect_sequence(2);
        end

        scenario = "new TRIM code with READY09 high";
        after_edge(3);
        trim_in = 4'b1000;
        expect_sequence(2);

        // EN rising with EN09 low, then EN09 after READY
        scenario = "EN09 after EN";
        disable_macro();
        en09 = 1'b0;
        after_edge(3);
        enable(800.0);
        expect_sequence(0);
        after_edge(4);
        en09 = 1'b1;
        expect_second();

        // EN pulsed low with both READY flags high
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

    // The longest run is about 5 ms of simulated time.
    initial begin
        #20_000_000;
        $display("ERROR: sequencer_tb did not finish within 20 ms of simulated time");
        $fatal(1);
    end

endmodule
