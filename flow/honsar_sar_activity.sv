// Honsar SAR logic activity testbench

`timescale 1ns / 1ps

module honsar_sar_activity;

    localparam real Period = 312.5;
    localparam int Conversions = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic [3:0] gain;
    logic       sample;
    logic [3:0] track;
    logic [8:0] pa, pb, na, nb;
    logic [9:0] data;
    logic       eoc;
    integer     seed = 7;
    string      dump;

    honsar_sar dut (.*);

    // Static gain code
    // Code 5 is about the one that the drawn DAC needs (Cp of 6 to 7.6 units less 2).
    initial gain = 4'd5;

    // Clock at 3.2 MHz
    always #(Period / 2) clk = ~clk;

    // Comparator decision
    // A fresh random decision settles 10 ns after each rising edge, as from a busy input.
    always @(posedge clk) comp <= #10 $random(seed) & 1;

    // Check each code
    // An unknown output at the end of a conversion means the routed netlist lost its function.
    always @(posedge eoc) begin
        if ($isunknown({data, sample, track, pa, pb, na, nb})) begin
            $display("activity: unknown output at %0t ns", $time / 1000);
            $fatal(1);
        end
    end

    // Stop a netlist that never ends a conversion
    initial begin
        #(Period * 16 * (Conversions + 2));
        $display("activity: fewer than %0d conversions in %0d cycles", Conversions, 16 * (Conversions + 2));
        $fatal(1);
    end

    // Reset, then whole conversions
    // The dump covers the reset too, since the power reader averages over the whole dump; two cycles of
    // reset are 0.2% of it.
    initial begin
        if (!$value$plusargs("dump=%s", dump)) begin
            $display("activity: no +dump=FILE given");
            $fatal(1);
        end
        $dumpfile(dump);
        $dumpvars(0, dut);
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (Conversions) @(posedge eoc);
        @(negedge eoc);
        $display("activity: %0d conversions dumped to %s", Conversions, dump);
        $finish;
    end

endmodule
