module einvp_inv (
    input a,
    input te,
    output y
);
    wire z;

    {{prefix}}einvp_1 driver (.A(a), .TE(te), .Z(z));
    {{prefix}}inv_8 receiver (.A(z), .Y(y));
endmodule
