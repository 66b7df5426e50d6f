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

    localparam logic [3:0] READY_COUNT = 4'd14;

    logic clear_n;
    logic clear_n_hold;
    logic hold;
    logic sync_first, sync_second;
    logic [3:0] count;

    // string decoders
    assign coarse = 8'b1 << trim[5:3];
    assign fine = 8'b1 << trim[2:0];

    // EN low, no current or a low supply clears everything that counts
    assign clear_n = en & ~nocur & por_n;

    assign clear_n_hold = ~nocur & por_n;

    // hold follows EN at each CLK fall, so the oscillator stops only at a
    // CLK fall, a whole half period before the next rise. Dropping the
    // enable at once while CLK was low cut a rise already under way in the
    // latch into a runt pulse. The no-current flag clears hold, so a latch
    // that wakes high with EN low is not kept running.
    always_ff @(negedge clk or negedge clear_n_hold) begin
        if (!clear_n_hold) hold <= 1'b0;
        else hold <= en;
    end

    assign eni = en | hold;
    assign enib = ~eni;

    // release synchronised to CLK
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // saturating count; with the two synchroniser edges READY rises at the
    // 16th rising CLK edge after the clear is released
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) count <= 4'd0;
        else if (sync_second && count != READY_COUNT) count <= count + 4'd1;
    end

    assign ready = (count == READY_COUNT);

endmodule
