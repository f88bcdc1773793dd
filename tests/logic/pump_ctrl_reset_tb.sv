// ==============================================================================
// pump_ctrl_reset_tb.sv    Reset test of the pump control logic
// ==============================================================================
// en starts unknown, is held low for ten clock periods and released. pgood
// is checked for x or z in every slot from 5 ns after en falls, with run
// drawn at random from a fixed seed.

`timescale 1ns / 1ps

module pump_ctrl_reset_tb;

    localparam real SLOT  = 50.0;
    localparam int  SLOTS = 400;

    logic clk = 1'b0;
    logic en;
    logic run = 1'b1;
    logic pgood;

    pump_ctrl dut (.clk(clk), .en(en), .run(run), .pgood(pgood));

    integer slot, seed, unknown, checks;

    // Clock
    always #(SLOT) clk = !clk;

    initial begin
        seed    = 11;
        unknown = 0;
        checks  = 0;

        // Reset
        #12.0;
        en = 1'b0;
        #5.0;

        for (slot = 0; slot < SLOTS; slot = slot + 1) begin
            if (slot == 20) en = 1'b1;
            run = ($random(seed) % 8) != 0;
            #(SLOT / 2);
            checks = checks + 1;
            if (pgood !== 1'b0 && pgood !== 1'b1) unknown = unknown + 1;
            #(SLOT / 2);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
