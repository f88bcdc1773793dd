// ==============================================================================
// logic_broken.sv    RTL that does not compile
// ==============================================================================

`timescale 1ns / 1ps

module pump_ctrl (input logic clk, input logic en, input logic run, output logic pgood);
    always_ff @(posedge clk) pgood <= run
endmodule
