// Parity of four inputs and a four-to-one mux built from two levels of two-to-one muxes.
module parity_mux (
    input  wire [3:0] data,
    input  wire [1:0] select,
    output wire       parity,
    output wire       chosen
);

    wire low;
    wire high;

    assign parity = (data[0] ^ data[1]) ^ (data[2] ^ data[3]);

    assign low    = select[0] ? data[1] : data[0];
    assign high   = select[0] ? data[3] : data[2];
    assign chosen = select[1] ? high : low;

endmodule
