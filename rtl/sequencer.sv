// ----------------------------------------------------------------------------
// sequencer.sv: wake-up sequencer for both bypasses, READY flags and trim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned BYPASS_CYCLES   = 120,
    parameter int unsigned SETTLE_CYCLES   = 20,
    parameter int unsigned BYPASS09_CYCLES = 120,
    parameter int unsigned SETTLE09_CYCLES = 20
) (
    input  logic       clk,
    input  logic       en,
    input  logic       en09,
    input  logic       core_ok,
    input  logic [3:0] trim_in,
    output logic       bypass,
    output logic       bypass09,
    output logic       ready,
    output logic       ready09,
    output logic [3:0] trim
);

    localparam int unsigned LAST = BYPASS_CYCLES + SETTLE_CYCLES;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    localparam int unsigned LAST09  = BYPASS09_CYCLES + SETTLE09_CYCLES;
    localparam int unsigned WIDTH09 = $clog2(LAST09 + 1);

    // Synchronisers

    // en also resets every flop asynchronously, so EN low closes the bypass
    // and drops READY without a clock. core_ok low and EN09 low clear their
    // own synchronisers at once in the same way. A dip too short for the
    // clock to sample still restarts the sequence, and READY stays low until
    // the count has run again.
    logic [1:0] en_sync;
    logic [1:0] en09_sync;
    logic [1:0] core_ok_sync;
    logic [3:0] trim_meta;
    logic [3:0] trim_sync;
    logic       core_ok_reset_n;
    logic       en09_reset_n;

    assign core_ok_reset_n = en & core_ok;
    assign en09_reset_n    = en & en09;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_sync   <= 2'b00;
            trim_meta <= 4'b1111;
            trim_sync <= 4'b1111;
        end else begin
            en_sync   <= {en_sync[0], 1'b1};
            trim_meta <= trim_in;
            trim_sync <= trim_meta;
        end
    end

    always_ff @(posedge clk or negedge core_ok_reset_n) begin
        if (!core_ok_reset_n)
            core_ok_sync <= 2'b00;
        else
            core_ok_sync <= {core_ok_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge en09_reset_n) begin
        if (!en09_reset_n)
            en09_sync <= 2'b00;
        else
            en09_sync <= {en09_sync[0], 1'b1};
    end

    logic       run;
    logic       new_code;
    logic       bypass_reg;
    logic       ready_reg;
    logic [3:0] trim_reg;

    assign run      = en_sync[1] & core_ok_sync[1];
    assign new_code = (trim_sync != trim_reg);

    // Sequence counter and outputs

    logic [WIDTH-1:0] cycles;
    logic [WIDTH-1:0] cycles_next;
    logic             bypass_next;

    assign cycles_next = (cycles == WIDTH'(LAST)) ? cycles : cycles + 1'b1;
    assign bypass_next = (cycles_next < WIDTH'(BYPASS_CYCLES));

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            cycles     <= '0;
            bypass_reg <= 1'b1;
            ready_reg  <= 1'b0;
            trim_reg   <= 4'b1111;
        end else if (!run || new_code) begin
            cycles     <= '0;
            bypass_reg <= 1'b1;
            ready_reg  <= 1'b0;
            if (!ready_reg)
                trim_reg <= trim_sync;
        end else begin
            cycles     <= cycles_next;
            bypass_reg <= bypass_next;
            ready_reg  <= (cycles_next == WIDTH'(LAST));
        end
    end

    // Second output counter

    // The second count waits at BYPASS09_CYCLES while the main bypass is
    // still closed, so its settle count starts when byp09 really opens. Its
    // reset is released while en09_sync[1] is still low, when every flop
    // below loads its reset value, so the release time needs no margin.
    logic [WIDTH09-1:0] cycles09;
    logic [WIDTH09-1:0] cycles09_next;
    logic               bypass09_reg;
    logic               ready09_reg;
    logic               run09;

    assign run09 = run & ~new_code & en09_sync[1];

    always_comb begin
        if (cycles09 == WIDTH09'(LAST09))
            cycles09_next = cycles09;
        else if (cycles09 == WIDTH09'(BYPASS09_CYCLES) && bypass09_reg)
            cycles09_next = cycles09;
        else
            cycles09_next = cycles09 + 1'b1;
    end

    always_ff @(posedge clk or negedge en09_reset_n) begin
        if (!en09_reset_n) begin
            cycles09     <= '0;
            bypass09_reg <= 1'b1;
            ready09_reg  <= 1'b0;
        end else if (!run09) begin
            cycles09     <= '0;
            bypass09_reg <= 1'b1;
            ready09_reg  <= 1'b0;
        end else begin
            cycles09     <= cycles09_next;
            bypass09_reg <= bypass_next | (cycles09_next < WIDTH09'(BYPASS09_CYCLES));
            ready09_reg  <= (cycles09_next == WIDTH09'(LAST09));
        end
    end

    // Outputs

    // The raw inputs gate the outputs as well, so READY falls as soon as EN,
    // core_ok or TRIM moves, and EN low defines every output before the
    // first clock edge. run holds READY low after a core_ok dip until
    // ready_reg has cleared. On a new code trim_reg is loaded one cycle after
    // ready_reg has cleared, so the comparison cannot pulse READY.
    assign bypass = bypass_reg | ~en;
    assign ready  = ready_reg & run & en & core_ok & (trim_in == trim_reg);
    assign trim   = en ? trim_reg : 4'b1111;

    // READY09 is gated by READY itself, which keeps it low from the moment
    // READY falls, also in the cycles before a new TRIM code reaches the
    // counters.
    assign bypass09 = bypass09_reg | bypass | ~en09;
    assign ready09  = ready09_reg & ready & en09;

endmodule
