module parity_gray (
    input g0, input g1, input g2, input g3, input g4,
    input d0, input d1, input d2, input d3, input d4, input d5,
    input en,
    output b0, output b1, output b2, output b3, output nb4,
    output odd, output hold, output keep, output bus
);
    wire parity;

    // gray to binary
    assign nb4 = ~g4;
    assign b3 = g4 ^ g3;
    assign b2 = b3 ^ g2;
    assign b1 = b2 ^ g1;
    assign b0 = b1 ^ g0;

    // parity of the data and the binary value
    assign parity = ((d0 ^ d1) ^ (d2 ^ d3)) ^ ((d4 ^ d5) ^ b0);
    assign odd = ~parity;

    // nand terms with an inverted input
    assign hold = ~(~g4 & d0 & parity);
    assign keep = ~(~d5 & b2 & g0);

    `EINVP bus_driver (.A(parity), .TE(en), .Z(bus));
endmodule
