`timescale 1ns / 1ps

module record_tb;

    localparam real PERIOD = 100.0;
    localparam real INPUT_STEP = 0.25;
    localparam real PI = 3.14159265358979;

    real inp, inn, outp, outn;
    logic clk, pd, ready;

    sha_model dut (
        .inp(inp),
        .inn(inn),
        .clk(clk),
        .pd(pd),
        .ready(ready),
        .outp(outp),
        .outn(outn)
    );

    // tone of bin cycles in samples periods, amplitude in V differential
    integer bin = 59;
    integer samples = 128;
    integer skip = 12;
    real amplitude = 0.4;
    real vcm = 0.6;
    string output_path = "held.txt";

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // the input moves half a step off the clock edges, so it never changes at a sampling instant
    initial begin
        #(INPUT_STEP / 2);
        forever begin
            inp = vcm + amplitude / 2 * $sin(2 * PI * bin / samples / PERIOD * $realtime);
            inn = vcm - amplitude / 2 * $sin(2 * PI * bin / samples / PERIOD * $realtime);
            #(INPUT_STEP);
        end
    end

    // held value of each sample, read after ph2a has fallen
    integer file, taken;

    initial begin
        void'($value$plusargs("bin=%d", bin));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("out=%s", output_path));
        pd = 1'b0;
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "record_tb cannot write %s", output_path);
        wait (ready === 1'b1);
        repeat (skip) @(posedge clk);
        for (taken = 0; taken < samples; taken++) begin
            @(posedge clk);
            #(2.0);
            $fdisplay(file, "%.12e", outp - outn);
        end
        $fclose(file);
        $finish;
    end

endmodule
