// SAR logic self-checking testbench

`timescale 1ns / 1ps

module honsar_sar_tb;

    localparam real PeriodNs = 312.5;
    localparam real Reference = 0.9;
    localparam int Conversions = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic [3:0] gain = 4'd0;
    logic       sample;
    logic [3:0] track;
    logic [8:0] pa, pb, na, nb;
    logic [9:0] data;
    logic       eoc;

    int seed = 20261225;
    int failures = 0;
    int unknown_outputs = 0;
    int conversions_checked = 0;
    logic [15:0] gain_codes_tracked = '0;
    bit edge_checks = 1'b0;

    honsar_sar dut (.clk(clk), .rst_n(rst_n), .comp(comp), .gain(gain), .sample(sample), .track(track),
                    .pa(pa), .pb(pb), .na(na), .nb(nb), .data(data), .eoc(eoc));

    always #(PeriodNs / 2) clk = ~clk;

    // Ideal DAC and comparator
    // Each side holds its sampled input; a 1 on an a input lowers that side by the half's share of
    // vref, a 0 on a b input raises it. The comparator decides while clk is high.
    real held_positive, held_negative, input_difference, input_difference_at_sample;

    function automatic real side_voltage(real held, logic [8:0] a, logic [8:0] b);
        real level = held;
        for (int k = 0; k <= 8; k++) begin
            if (a[k]) level -= Reference * (2.0 ** k) / 1024.0;
            if (!b[k]) level += Reference * (2.0 ** k) / 1024.0;
        end
        return level;
    endfunction

    always @(posedge clk) begin
        #5 comp = side_voltage(held_positive, pa, pb) > side_voltage(held_negative, na, nb);
    end

    // Track the input while sample is high
    always @(negedge sample) begin
        held_positive = 0.45 + input_difference / 2;
        held_negative = 0.45 - input_difference / 2;
        input_difference_at_sample = input_difference;
    end

    // Check each code against the ideal one
    int expected;
    always @(posedge eoc) begin
        expected = $floor(input_difference_at_sample / (1.8 / 1024.0)) + 512;
        if (expected < 0) expected = 0;
        if (expected > 1023) expected = 1023;
        conversions_checked++;
        if (data !== expected[9:0]) begin
            failures++;
            $display("sar_logic: input %f V gave code %0d, expected %0d", input_difference_at_sample, data, expected);
        end
    end

    // Check the DAC controls on every falling edge
    // P's a half and N's b half always move together, and so do P's b half and N's a half.
    always @(negedge clk) begin
        #20;
        if (rst_n && (pa !== ~nb || pb !== ~na)) begin
            failures++;
            $display("sar_logic: DAC controls out of step at %t: pa %b nb %b pb %b na %b", $time, pa, nb, pb, na);
        end
        if (rst_n && sample && (pa !== 9'd0 || pb !== 9'h1ff)) begin
            failures++;
            $display("sar_logic: DAC not at reset while tracking at %t", $time);
        end
    end

    // Step the gain code once a conversion
    // The code is static on the chip, so it changes only as sample falls, and the 200 conversions
    // visit every code.
    always @(negedge sample) gain = gain + 4'd1;

    // Check the gain units' track outputs after every clock edge
    // Each track bit rises and falls with sample, where its gain bit is set.
    always @(clk) begin
        #1;
        if (edge_checks) begin
            if (track !== ({4{sample}} & gain)) begin
                failures++;
                $display("sar_logic: track %b with sample %b and gain %b at %t", track, sample, gain, $time);
            end
            if (rst_n && sample === 1'b1) gain_codes_tracked[gain] = 1'b1;
        end
    end

    // Reset test
    // Every output must be known one period after reset is asserted, from any start.
    task automatic check_known(string when);
        if ((^{sample, track, pa, pb, na, nb, data, eoc}) === 1'bx) begin
            unknown_outputs++;
            $display("sar_logic: unknown output %s: sample %b track %b pa %b pb %b na %b nb %b data %b eoc %b", when, sample, track, pa, pb, na, nb, data, eoc);
        end
    endtask

    initial begin
        input_difference = 0.0;
        comp = 1'b0;

        $display("sar_logic: reset test");
        #(2 * PeriodNs);
        check_known("after reset");
        edge_checks = 1'b1;
        rst_n = 1'b1;

        $display("sar_logic: %0d conversions of random inputs, gain codes 0 to 15 in turn", Conversions);
        for (int n = 0; n < Conversions; n++) begin
            @(posedge sample);
            case (n)
                0: input_difference = 0.0005;
                1: input_difference = -0.0005;
                2: input_difference = 0.899;
                3: input_difference = -0.899;
                default: input_difference = ($urandom(seed) % 1000000) / 1000000.0 * 1.79 - 0.895;
            endcase
        end
        @(posedge eoc);
        #(PeriodNs);

        $display("sar_logic: reset in the middle of a conversion");
        @(posedge clk);
        repeat (7) @(negedge clk);
        rst_n = 1'b0;
        #(2 * PeriodNs);
        check_known("after a second reset");
        if (sample !== 1'b0 || track !== 4'd0 || eoc !== 1'b0 || pa !== 9'd0 || pb !== 9'h1ff || na !== 9'd0 || nb !== 9'h1ff) begin
            failures++;
            $display("sar_logic: outputs not at their reset values");
        end

        $display("sar_logic: reset while tracking with gain code 15");
        rst_n = 1'b1;
        @(negedge sample);
        #(PeriodNs / 4);
        gain = 4'hf;
        @(posedge sample);
        repeat (2) @(negedge clk);
        #(PeriodNs / 4);
        if (sample !== 1'b1 || track !== 4'hf) begin
            failures++;
            $display("sar_logic: sample %b track %b while tracking with gain code 15", sample, track);
        end
        rst_n = 1'b0;
        #1;
        if (sample !== 1'b0 || track !== 4'd0) begin
            failures++;
            $display("sar_logic: sample %b track %b not cleared at once by reset", sample, track);
        end
        #(2 * PeriodNs);
        check_known("after a reset while tracking");

        $display("sar_logic: gain codes tracked %b", gain_codes_tracked);
        if (gain_codes_tracked !== 16'hffff) begin
            failures++;
            $display("sar_logic: not every gain code 0 to 15 was tracked");
        end

        $display("sar_logic: %0d conversions checked", conversions_checked);
        if (conversions_checked < Conversions) begin
            failures++;
            $display("sar_logic: only %0d of %0d conversions finished", conversions_checked, Conversions);
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
