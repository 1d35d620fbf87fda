`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD = 100.0;

    logic clk_running = 1'b0;
    logic clk_stopped = 1'b0;
    logic clk_power_up = 1'b0;
    logic pd_high;
    logic pd_low = 1'b0;
    logic por_low = 1'b0;
    logic por;

    logic preset_running, ready_running;
    logic preset_stopped, ready_stopped;
    logic preset_power_up, ready_power_up;

    int unknown_bits = 0;
    int samples = 0;

    // pd held high, clock running
    seq running (
        .clk(clk_running),
        .pd(pd_high),
        .por(por_low),
        .preset(preset_running),
        .ready(ready_running)
    );

    // pd held high, clock stopped low
    seq stopped (
        .clk(clk_stopped),
        .pd(pd_high),
        .por(por_low),
        .preset(preset_stopped),
        .ready(ready_stopped)
    );

    // pd low at power-up, por high for a while
    seq power_up (
        .clk(clk_power_up),
        .pd(pd_low),
        .por(por),
        .preset(preset_power_up),
        .ready(ready_power_up)
    );

    always #(PERIOD / 2) begin
        clk_running = ~clk_running;
        clk_power_up = ~clk_power_up;
    end

    function automatic int unknown(input logic [1:0] bits);
        int count = 0;
        for (int i = 0; i < 2; i++)
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    task automatic sample(input string instance_name, input logic preset, input logic ready);
        int count = unknown({preset, ready});
        samples++;
        unknown_bits += count;
        if (count != 0)
            $display("%t: %s has preset = %b, ready = %b", $time, instance_name, preset, ready);
    endtask

    task automatic sample_all();
        sample("running", preset_running, ready_running);
        sample("stopped", preset_stopped, ready_stopped);
        if (!por)
            sample("power_up", preset_power_up, ready_power_up);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        pd_high = 1'b1;
        por = 1'b1;

        // during reset
        #1;
        sample_all();
        repeat (5) begin
            #(PERIOD);
            sample_all();
        end

        // after the power-on reset falls, before and after the count
        #(PERIOD / 4) por = 1'b0;
        #1;
        sample_all();
        repeat (10) begin
            #(PERIOD);
            sample_all();
        end
        if (ready_power_up !== 1'b1) begin
            $display("power_up: ready did not rise after the power-on reset");
            unknown_bits++;
        end

        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
