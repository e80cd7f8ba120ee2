module estimate_adder8 (
    input wire clk,
    input wire [7:0] a,
    input wire [7:0] b,
    input wire ci,
    output reg [7:0] s,
    output reg co
);
    reg [7:0] a_q;
    reg [7:0] b_q;
    reg ci_q;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        ci_q <= ci;
        {co, s} <= a_q + b_q + ci_q;
    end
endmodule
