// ==============================================================================
// pump_ctrl.sv    Power-good monitor of the charge pump
// ==============================================================================
// Each clock edge is one transfer slot, and run sampled at an edge decides
// that slot's transfer, as in the clock generator. The rising edge handles
// two slots at once. The falling slot's run is held in a negative-edge flop
// and counted first, then the rising slot's. pgood is registered at the
// rising edge, so it follows a slot by up to one clock period.

`timescale 1ns / 1ps

module pump_ctrl (
    input  logic clk,
    input  logic en,
    input  logic run,
    output logic pgood
);

    localparam logic [6:0] LIMIT = 7'd64;

    // --------------------------------------------------------------------------
    // Enable release
    // --------------------------------------------------------------------------
    // en low clears every flop at once. Its release is taken through two
    // flops, since en may come from another clock domain.

    logic [1:0] release_sync;
    logic       active;

    always_ff @(posedge clk or negedge en) begin
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};
    end

    assign active = release_sync[1];

    // --------------------------------------------------------------------------
    // Falling slot
    // --------------------------------------------------------------------------

    logic skip_fall;

    always_ff @(negedge clk or negedge active) begin
        if (!active) skip_fall <= 1'b0;
        else         skip_fall <= !run;
    end

    // --------------------------------------------------------------------------
    // Two-slot count
    // --------------------------------------------------------------------------
    // count holds the running transfers since the last skip and stops at the
    // limit. seen is set by the first skip after enable. pgood stays low for
    // a cycle when the limit is reached in the falling slot, even if the
    // rising slot skips.

    logic [6:0] count, count_fall, count_rise;
    logic       seen, seen_fall, seen_rise;
    logic       good_fall, good_rise;

    always_comb begin
        seen_fall  = seen | skip_fall;
        count_fall = skip_fall ? 7'd0 : (count == LIMIT ? LIMIT : count + 7'd1);
        good_fall  = seen_fall && count_fall != LIMIT;

        seen_rise  = seen_fall | !run;
        count_rise = !run ? 7'd0 : (count_fall == LIMIT ? LIMIT : count_fall + 7'd1);
        good_rise  = seen_rise && count_rise != LIMIT;
    end

    always_ff @(posedge clk or negedge active) begin
        if (!active) begin
            count <= 7'd0;
            seen  <= 1'b0;
            pgood <= 1'b0;
        end else begin
            count <= count_rise;
            seen  <= seen_rise;
            pgood <= good_fall && good_rise;
        end
    end

endmodule
