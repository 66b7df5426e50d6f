`timescale 1ns/1ps
module reset_tb;
    parameter int CYCLES = 40;

    // the flops are never initialised, so they start unknown as at power-up
    logic en, clk, nocur, por_n;
    logic [5:0] trim;
    logic [7:0] coarse, fine;
    logic ready, eni, enib;
    logic released = 1'b0;
    int samples = 0;
    int unknowns = 0;

    osc_ctrl dut (.*);

    wire [18:0] outputs = {ready, eni, enib, coarse, fine};

    function automatic string output_name(int index);
        if (index == 18) return "ready";
        if (index == 17) return "eni";
        if (index == 16) return "enib";
        if (index >= 8) return $sformatf("coarse[%0d]", index - 8);
        return $sformatf("fine[%0d]", index);
    endfunction

    // 16 MHz, running from time zero
    initial begin
        clk = 1'b0;
        forever #31.25 clk = ~clk;
    end

    // EN high from time zero; the supply comes good, then current flows
    initial begin
        en = 1'b1;
        trim = 6'd28;
        nocur = 1'b1;
        por_n = 1'b0;
        #510 por_n = 1'b1;
        #290 nocur = 1'b0;
        released = 1'b1;
    end

    // every output shortly after each CLK edge, once the clear is released
    always @(clk) begin
        if (released) begin
            #2;
            samples++;
            for (int index = 0; index < $bits(outputs); index++) begin
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= 10)
                        $display("unknown: %s = %b at %0t", output_name(index), outputs[index], $realtime);
                end
            end
            if (samples == 2 * CYCLES) begin
                $display("samples = %0d", samples);
                $display("unknown_outputs = %0d", unknowns);
                $finish;
            end
        end
    end
endmodule
