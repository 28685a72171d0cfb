// ----------------------------------------------------------------------------
// sequencer_steady_tb.sv: routed sequencer woken with both outputs enabled
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_steady_tb;

    logic       clk     = 1'b0;
    logic       en      = 1'b0;
    logic       en09    = 1'b0;
    logic       core_ok = 1'b0;
    logic [3:0] trim_in = 4'b1000;
    logic       bypass, bypass09, ready, ready09;
    logic [3:0] trim;

    sequencer dut (
        .clk(clk), .en(en), .en09(en09), .core_ok(core_ok), .trim_in(trim_in),
        .bypass(bypass), .bypass09(bypass09), .ready(ready), .ready09(ready09), .trim(trim)
    );

    always #50 clk = ~clk;

    // The state is read at 30.025 us, in a low phase of the clock and long after READY09.
    initial begin
        $dumpfile("steady.vcd");
        $dumpvars(1, dut);
        #120 en = 1'b1;
        en09    = 1'b1;
        core_ok = 1'b1;
        #30000;
        if (!(ready && ready09 && !bypass && !bypass09 && trim == 4'b1000)) begin
            $display("error: sequencer not settled with both outputs enabled");
            $fatal(1);
        end
        $finish;
    end

endmodule
