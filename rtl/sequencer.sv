// ----------------------------------------------------------------------------
// sequencer.sv: wake-up sequencer for bypass, READY and trim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned BYPASS_CYCLES = 80,
    parameter int unsigned SETTLE_CYCLES = 20
) (
    input  logic       clk,
    input  logic       en,
    input  logic       core_ok,
    input  logic [3:0] trim_in,
    output logic       bypass,
    output logic       ready,
    output logic [3:0] trim
);

    localparam int unsigned LAST = BYPASS_CYCLES + SETTLE_CYCLES;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    // Synchronisers

    // en also resets every flop asynchronously, so EN low closes the bypass
    // and drops READY without a clock. core_ok low clears its own
    // synchroniser at once in the same way. A dip too short for the clock to
    // sample still restarts the sequence, and READY stays low until the count
    // has run again.
    logic [1:0] en_sync;
    logic [1:0] core_ok_sync;
    logic [3:0] trim_meta;
    logic [3:0] trim_sync;
    logic       core_ok_reset_n;

    assign core_ok_reset_n = en & core_ok;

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

    assign cycles_next = (cycles == WIDTH'(LAST)) ? cycles : cycles + 1'b1;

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
            bypass_reg <= (cycles_next < WIDTH'(BYPASS_CYCLES));
            ready_reg  <= (cycles_next == WIDTH'(LAST));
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

endmodule
