// Honsar SAR conversion logic

`timescale 1ns / 1ps

module honsar_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [3:0] gain,
    output logic       sample,
    output logic [3:0] track,
    output logic [8:0] pa,
    output logic [8:0] pb,
    output logic [8:0] na,
    output logic [8:0] nb,
    output logic [9:0] data,
    output logic       eoc
);

    localparam logic [3:0] LastTrack    = 4'd4;
    localparam logic [3:0] LastDecision = 4'd14;
    localparam logic [3:0] ResetCycle   = 4'd15;

    logic [3:0] step;
    logic [9:0] decisions;
    logic [3:0] bit_index;

    // Decision made in this step
    // Step 5 gives the sign (bit 9), step 14 gives bit 0.
    assign bit_index = LastDecision - step;

    // Step through one conversion
    // Every register moves on the falling edge, so the DAC and the preamplifier settle while clk is low
    // and the comparator evaluates while it is high.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= ResetCycle;
            sample    <= 1'b0;
            track     <= '0;
            pa        <= '0;
            pb        <= '1;
            na        <= '0;
            nb        <= '1;
            decisions <= '0;
            data      <= '0;
            eoc       <= 1'b0;
        end else begin
            step <= step + 4'd1;

            // Track for five cycles
            // The gain units track with sample, on the bits that the static gain code selects.
            if (step == ResetCycle) begin
                sample <= 1'b1;
                track  <= gain;
                eoc    <= 1'b0;
            end

            if (step == LastTrack) begin
                sample <= 1'b0;
                track  <= '0;
            end

            // Keep the decision and switch the next bit
            // A 1 on an a input pulls that half to vss, a 0 on a b input lifts that half to vref.
            if (step > LastTrack && step < LastDecision) begin
                decisions[bit_index] <= comp;
                if (comp) begin
                    pa[bit_index - 4'd1] <= 1'b1;
                    nb[bit_index - 4'd1] <= 1'b0;
                end else begin
                    pb[bit_index - 4'd1] <= 1'b0;
                    na[bit_index - 4'd1] <= 1'b1;
                end
            end

            // Publish the code and return the DAC to reset
            if (step == LastDecision) begin
                data      <= {decisions[9:1], comp};
                decisions <= '0;
                eoc       <= 1'b1;
                pa        <= '0;
                pb        <= '1;
                na        <= '0;
                nb        <= '1;
            end
        end
    end

endmodule
