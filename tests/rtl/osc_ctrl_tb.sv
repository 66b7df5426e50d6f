`timescale 1ns/1ps
module osc_ctrl_tb;
    logic en, clk, nocur, por_n;
    logic [5:0] trim = 6'd28;
    logic [7:0] coarse, fine;
    logic ready, eni, enib;
    int failures = 0;
    int edges;

    osc_ctrl dut (.*);

    task automatic check(input string what, input logic got, input logic want);
        if (got !== want) begin
            failures++;
            $display("miss: %s: %b, expected %b at %0t", what, got, want, $time);
        end
    endtask

    task automatic cycle;
        #15 clk = 1;
        #16 clk = 0;
    endtask

    initial begin
        // inputs leave x after the flops wait, as at power-up
        #1 en = 0;
        clk = 0;
        nocur = 1;
        por_n = 0;

        // decoders
        for (int code = 0; code < 64; code++) begin
            trim = code;
            #1;
            check($sformatf("coarse at %0d", code), coarse == (8'b1 << code[5:3]), 1'b1);
            check($sformatf("fine at %0d", code), fine == (8'b1 << code[2:0]), 1'b1);
        end
        trim = 28;

        // disabled, no current, supply low
        #5;
        check("eni while EN low", eni, 1'b0);
        check("enib while EN low", enib, 1'b1);
        check("ready while EN low", ready, 1'b0);

        // enable, current and supply good before the first edge
        en = 1;
        #1 check("eni follows EN at once", eni, 1'b1);
        #20 por_n = 1;
        #30 nocur = 0;
        edges = 0;
        while (!ready && edges < 40) begin
            cycle();
            edges++;
        end
        check("ready at the 16th rising edge", edges == 16, 1'b1);
        repeat (5) cycle();
        check("ready holds", ready, 1'b1);

        // EN falls while CLK is high: eni waits for the fall
        #15 clk = 1;
        #5 en = 0;
        #1 check("eni held while CLK high", eni, 1'b1);
        check("ready cleared by EN low", ready, 1'b0);
        #10 clk = 0;
        #1 check("eni falls with CLK", eni, 1'b0);
        #20 nocur = 1;

        // EN falls while CLK is low: eni waits for the next fall
        #20 en = 1;
        #20 nocur = 0;
        repeat (20) cycle();
        check("ready again", ready, 1'b1);
        #5 en = 0;
        #1 check("eni held while CLK low", eni, 1'b1);
        check("ready cleared by EN low with CLK low", ready, 1'b0);
        #9 clk = 1;
        #1 check("eni held through the next high phase", eni, 1'b1);
        #15 clk = 0;
        #1 check("eni falls with the next CLK fall", eni, 1'b0);
        #20 nocur = 1;

        // current lost while running with EN high
        #20 en = 1;
        #20 nocur = 0;
        repeat (20) cycle();
        nocur = 1;
        #1 check("ready cleared by no current", ready, 1'b0);
        check("eni stays with EN high", eni, 1'b1);

        // supply dips below the power-on threshold while running
        #20 nocur = 0;
        repeat (20) cycle();
        check("ready before the dip", ready, 1'b1);
        #5 por_n = 0;
        #1 check("ready cleared by the power-on clear", ready, 1'b0);
        check("eni stays with EN high in the dip", eni, 1'b1);
        repeat (20) cycle();
        check("ready held while the clear is asserted", ready, 1'b0);
        #5 por_n = 1;
        edges = 0;
        while (!ready && edges < 40) begin
            cycle();
            edges++;
        end
        check("ready at the 16th rising edge after the clear", edges == 16, 1'b1);

        // power-up with EN tied high: flops unknown, the clear holds READY
        // low with CLK running, then 16 edges follow its release
        dut.count = 4'bx;
        dut.sync_first = 1'bx;
        dut.sync_second = 1'bx;
        dut.hold = 1'bx;
        #1 por_n = 0;
        #1 check("ready cleared from unknown flops", ready, 1'b0);
        repeat (20) cycle();
        check("ready low with the clear asserted and CLK running", ready, 1'b0);
        por_n = 1;
        edges = 0;
        while (!ready && edges < 40) begin
            cycle();
            edges++;
        end
        check("ready at the 16th rising edge after power-up", edges == 16, 1'b1);

        // EN falls while CLK is high with the supply good: eni still waits
        #15 clk = 1;
        #5 en = 0;
        #1 check("eni held while CLK high with the supply good", eni, 1'b1);
        #10 clk = 0;
        #1 check("eni falls with CLK with the supply good", eni, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
