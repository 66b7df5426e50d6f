// READY never driven and ENIB floating: two unknown outputs at every sample
module osc_ctrl (
    input  logic       en,
    input  logic       clk,
    input  logic       nocur,
    input  logic       por_n,
    input  logic [5:0] trim,
    output logic [7:0] coarse,
    output logic [7:0] fine,
    output logic       ready,
    output wire        eni,
    output wire        enib
);
    assign coarse = 8'b1 << trim[5:3];
    assign fine = 8'b1 << trim[2:0];
    assign eni = en;
    assign enib = 1'bz;
endmodule
