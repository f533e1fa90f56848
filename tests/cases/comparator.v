module comparator (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       gt,
    output wire       eq,
    output wire       lt,
    output wire [3:0] max
);

    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
    assign max = gt ? a : b;

endmodule
