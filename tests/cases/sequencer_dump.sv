`timescale 1ns / 1ps

module sequencer_dump;
    logic clk = 0, rst_n = 0;
    logic [17:0] ctrl;

    sequencer dut (.in({rst_n, clk}), .ctrl(ctrl));

    always #781.25 clk = ~clk;

    initial begin
        @(posedge clk);
        #10 $display("reset %b", ctrl);
        #1000 rst_n = 1;
        repeat (90) begin
            @(posedge clk);
            #10 $display("tick %b", ctrl);
        end
        $finish;
    end
endmodule
