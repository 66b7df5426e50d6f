// READY unknown while the power-on clear is asserted, which is not sampled, and
// ENI unknown until the third rising CLK edge after the release, five samples
module osc_ctrl (
    input  logic       en,
    input  logic       clk,
    input  logic       nocur,
    input  logic       por_n,
    input  logic [5:0] trim,
    output logic [7:0] coarse,
    output logic [7:0] fine,
    output logic       ready,
    output logic       eni,
    output logic       enib
);
    logic [1:0] edges;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) edges <= 2'd0;
        else if (!nocur && edges != 2'd3) edges <= edges + 2'd1;
    end

    assign coarse = 8'b1 << trim[5:3];
    assign fine = 8'b1 << trim[2:0];
    assign ready = por_n ? 1'b0 : 1'bx;
    assign eni = (edges == 2'd3) ? en : 1'bx;
    assign enib = ~en;
endmodule
