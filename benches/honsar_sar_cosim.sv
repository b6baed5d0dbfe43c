// SAR logic shell for d_cosim

`timescale 1ns / 1ps

// Pack the ports into vectors
// The deck sees one input vector and one output vector, most significant bit first and the
// output ports in this order. ivlng never returns from a step on a port wider than 32 bits,
// so the 52 output bits are carried by three ports.
module honsar_sar_cosim (
    input  wire [6:0]  inputs,
    output wire [17:0] positive_side,
    output wire [17:0] negative_side,
    output wire [15:0] status
);

    wire       sample;
    wire [3:0] track;
    wire [8:0] pa;
    wire [8:0] pb;
    wire [8:0] na;
    wire [8:0] nb;
    wire [9:0] data;
    wire       eoc;

    honsar_sar logic_core (
        .clk   (inputs[6]),
        .rst_n (inputs[5]),
        .comp  (inputs[4]),
        .gain  (inputs[3:0]),
        .sample(sample),
        .track (track),
        .pa    (pa),
        .pb    (pb),
        .na    (na),
        .nb    (nb),
        .data  (data),
        .eoc   (eoc)
    );

    assign positive_side = {pa, pb};
    assign negative_side = {na, nb};
    assign status        = {sample, track, eoc, data};

endmodule
