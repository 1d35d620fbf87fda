`timescale 1ns / 1ps

module wake_tb;

    real inp, inn, outp, outn;
    logic clk, pd, ready;

    sha_model dut (.inp(inp), .inn(inn), .clk(clk), .pd(pd), .ready(ready), .outp(outp), .outn(outn));

    initial begin
        clk = 1'b0;
        forever #50 clk = ~clk;
    end

    // a dc input of 0.3 V differential, pd released at 3 us, after the power-on reset
    initial begin
        inp = 0.75;
        inn = 0.45;
        pd = 1'b1;
        #2502 $display("powered_down %0d %.9f %.9f", ready, outp, outn);
        #500 pd = 1'b0;
        repeat (12) begin
            @(posedge clk);
            #2 $display("held %.3f %0d %.9f", $realtime, ready, outp - outn);
        end
        $finish;
    end

endmodule
