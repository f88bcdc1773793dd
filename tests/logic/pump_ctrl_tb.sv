// ==============================================================================
// pump_ctrl_tb.sv    Self-checking bench of the pump control logic
// ==============================================================================
// Each vector line holds en, run and the expected pgood of one slot of
// half a clock period. The edge opens the slot, en and run change in its
// middle, and pgood is compared 5 ns before the next edge.

`timescale 1ns / 1ps

module pump_ctrl_tb;

    localparam real SLOT = 50.0;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic run = 1'b1;
    logic pgood;

    pump_ctrl dut (.clk(clk), .en(en), .run(run), .pgood(pgood));

    integer vector_file, fields, slot, failures, checks;
    integer next_en, next_run, expected;
    string  vector_path;

    initial begin
        if (!$value$plusargs("vectors=%s", vector_path)) begin
            $display("error: no +vectors=FILE");
            $finish;
        end
        vector_file = $fopen(vector_path, "r");
        if (vector_file == 0) begin
            $display("error: cannot open %s", vector_path);
            $finish;
        end

        failures = 0;
        checks   = 0;
        slot     = 0;
        #(SLOT);

        while (!$feof(vector_file)) begin
            fields = $fscanf(vector_file, "%d %d %d\n", next_en, next_run, expected);
            if (fields != 3) begin
                $display("error: vector %0d has %0d fields", slot, fields);
                $finish;
            end

            // Edge
            clk = (slot % 2 == 0);

            // Inputs
            #(SLOT / 2);
            en  = next_en[0];
            run = next_run[0];

            // Check
            #(SLOT / 2 - 5.0);
            checks = checks + 1;
            if (pgood !== expected[0]) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("mismatch in slot %0d: pgood %b, expected %0d", slot, pgood, expected);
            end
            #5.0;
            slot = slot + 1;
        end

        $fclose(vector_file);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
