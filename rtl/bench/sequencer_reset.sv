`timescale 1ns / 1ps

module sequencer_reset;

    logic clk, rst_n = 0;
    logic [17:0] ctrl;
    int unknown, samples;

    sequencer dut (.in({rst_n, clk}), .ctrl(ctrl));

    initial clk = 0;
    always #781.25 clk = ~clk;

    task automatic sample();
        #1;
        samples++;
        for (int i = 0; i < 18; i++)
            if (ctrl[i] !== 1'b0 && ctrl[i] !== 1'b1) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown: bit %0d is %b at %0t ns", i, ctrl[i], $time);
            end
    endtask

    // rst_n is low from time zero, so the outputs are known from the first clock edge on
    initial begin
        @(posedge clk);
        sample();
        repeat (5) begin
            @(clk);
            sample();
        end

        @(negedge clk);
        #300 rst_n = 1;
        sample();

        // four frames after the release, at both edges
        repeat (2 * 4 * 40) begin
            @(clk);
            sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
