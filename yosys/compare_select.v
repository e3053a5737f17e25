module compare_select (
    input a0, input a1, input a2, input a3,
    input b0, input b1, input b2, input b3,
    input s, input k, input en,
    output y0, output y1, output y2, output y3,
    output eq, output odd, output hit, output bus
);
    wire same;
    wire pick;

    // equality chain
    assign same = (a0 ~^ b0) & (a1 ~^ b1) & (a2 ~^ b2) & (a3 ~^ b3);
    assign eq = same;
    assign odd = a0 ^ a1 ^ b2 ^ b3;

    // inverting selector bank on a shared select
    assign y0 = ~(s ? b0 : a0);
    assign y1 = ~(s ? b1 : a1);
    assign y2 = ~(s ? b2 : a2);
    assign y3 = ~(s ? b3 : a3);

    // and-or-invert terms with inverted inputs
    assign hit = ~((~(a0 & k)) & (b1 | s));
    assign pick = ~(~s & same & k);

    `EINVP bus_driver (.A(pick), .TE(en), .Z(bus));
endmodule
