`timescale 1ns / 1ps

// word, msb first: en enla refsel trim[5:0]
module qr_ctrl (
    input  logic       rstb,
    input  logic       csb,
    input  logic       sck,
    input  logic       sdi,
    output logic       sdo,
    output logic [5:0] trim,
    output logic       refsel,
    output logic       en,
    output logic       enla
);

    localparam logic [8:0] RESET_WORD = {1'b1, 1'b1, 1'b0, 6'd32};
    localparam logic [3:0] FRAME_EDGES = 4'd9;

    logic [8:0] shift;
    logic [8:0] word;
    logic [3:0] edges;
    logic       clear;

    // shift register
    always_ff @(posedge sck or negedge rstb)
        if (!rstb)
            shift <= RESET_WORD;
        else if (!csb)
            shift <= {shift[7:0], sdi};

    // edge count, held at zero between frames; it saturates so that a long frame never
    // wraps round to nine
    assign clear = csb | ~rstb;

    always_ff @(posedge sck or posedge clear)
        if (clear)
            edges <= '0;
        else if (edges != '1)
            edges <= edges + 4'd1;

    // latch, written when csb rises after exactly nine edges; the count is cleared by
    // the same edge, so the compare relies on the clear-to-output delay for its hold
    always_ff @(posedge csb or negedge rstb)
        if (!rstb)
            word <= RESET_WORD;
        else if (edges == FRAME_EDGES)
            word <= shift;

    assign sdo = shift[8];
    assign {en, enla, refsel, trim} = word;

endmodule
