`timescale 1ns / 1ps

module seq_bench;

    localparam real PERIOD = 100.0;
    localparam real SETTLE_V = 100e-6;

    // two synchroniser edges, then the fifth counted edge
    localparam int READY_EDGE = 7;

    // samples between the first flagged one and its reference
    localparam int LATER = 40;

    real inp = 0.6;
    real inn = 0.6;
    logic clk = 1'b0;
    logic pd;
    logic ready;
    real outp;
    real outn;

    sha_model dut (
        .inp(inp),
        .inn(inn),
        .clk(clk),
        .pd(pd),
        .ready(ready),
        .outp(outp),
        .outn(outn)
    );

    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("%t: failed: %s", $realtime, what);
        end
    endtask

    // clock, held at its level while clock_on is low
    bit clock_on = 1'b1;
    int edges = 0;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    always @(posedge clk) edges++;

    task automatic stop_clock(input logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #1 clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    // ready known at every clock edge, and low in power-down
    always @(clk) begin
        #1;
        check(!$isunknown(ready), "ready is known");
        if (pd === 1'b1)
            check(ready === 1'b0, "ready is low in power-down");
    end

    // first rise of ready since the last release
    int rise_edge = -1;

    always @(posedge ready) if (rise_edge < 0) rise_edge = edges;

    task automatic set_input(input real diff);
        inp = 0.6 + diff / 2;
        inn = 0.6 - diff / 2;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real held();
        return outp - outn;
    endfunction

    // called at the end of the first flagged hold: its output against the same input many samples later
    task automatic check_settled(input real diff, input string what);
        real first;
        real later;
        first = held();
        repeat (LATER) @(posedge clk);
        #(PERIOD - 1.0);
        later = held();
        check(magnitude(first - later) <= SETTLE_V,
              $sformatf("%s: first flagged sample %.1f uV from its final value", what, (first - later) * 1e6));
        check(magnitude(later - diff) <= 0.1 * magnitude(diff),
              $sformatf("%s: held %.4f V for an input of %.4f V", what, later, diff));
    endtask

    // ready on the seventh rising edge after the release, its first sample settled
    task automatic expect_ready(input int release_edge, input real diff, input string what);
        fork : watch
            wait (edges == release_edge + READY_EDGE);
            #(PERIOD * (READY_EDGE + 2)) $display("%t: %s: the clock stopped", $realtime, what);
        join_any
        disable watch;
        #(PERIOD / 4);
        check(ready === 1'b1, $sformatf("%s: ready high after edge %0d", what, READY_EDGE));
        check(rise_edge == release_edge + READY_EDGE,
              $sformatf("%s: ready rose on edge %0d after the release", what, rise_edge - release_edge));
        #(PERIOD * 3 / 4 - 1.0);
        check_settled(diff, what);
    endtask

    task automatic power_down(input int cycles);
        @(posedge clk);
        #10 pd = 1'b1;
        #1 check(ready === 1'b0, "ready falls at once with pd");
        repeat (cycles) @(posedge clk);
    endtask

    // pd released offset ns after a rising edge
    task automatic wake(input real offset, input real diff, input string what);
        int release_edge;
        set_input(diff);
        @(posedge clk);
        #(offset) pd = 1'b0;
        release_edge = edges;
        rise_edge = -1;
        expect_ready(release_edge, diff, what);
    endtask

    // a pd pulse shorter than a period, offset ns after the rising edge count edges after the release
    task automatic interrupted_wake(input int count, input real offset, input real width, input real diff,
                                    input string what);
        int release_edge;
        set_input(diff);
        @(posedge clk);
        #(13.0) pd = 1'b0;
        rise_edge = -1;
        repeat (count) @(posedge clk);
        #(offset) pd = 1'b1;
        #1 check(ready === 1'b0, $sformatf("%s: ready low at once", what));
        #(width - 1.0) pd = 1'b0;
        release_edge = edges;
        rise_edge = -1;
        expect_ready(release_edge, diff, what);
    endtask

    real offsets[] = '{0.2, 12.5, 25.0, 37.5, 49.8, 50.2, 62.5, 75.0, 87.5, 99.8};
    real inputs[] = '{0.4, -0.4, 0.2, -0.1, 0.3, -0.3, 0.05, -0.2, 0.35, -0.05};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with pd low: the power-on reset starts the count
        pd = 1'b0;
        set_input(0.3);
        fork : power_up
            wait (ready === 1'b1);
            #(PERIOD * 60);
        join_any
        disable power_up;
        check(ready === 1'b1, "ready rises after power-up with pd low");
        if (ready === 1'b1) begin
            #(PERIOD - 1.0);
            check_settled(0.3, "power-up");
        end

        // release at each phase of the clock
        foreach (offsets[i]) begin
            power_down(10);
            wake(offsets[i], inputs[i], $sformatf("release %.1f ns after the edge", offsets[i]));
        end

        // short pd pulses while ready is high and during the count
        power_down(10);
        wake(30.0, 0.4, "release before the pulses");
        interrupted_wake(8, 10.0, 30.0, -0.4, "pulse of 30 ns with ready high");
        interrupted_wake(8, 80.0, 40.0, 0.2, "pulse of 40 ns across an edge with ready high");
        interrupted_wake(1, 20.0, 30.0, -0.2, "pulse after the first synchroniser edge");
        interrupted_wake(3, 60.0, 90.0, 0.3, "pulse of 90 ns during the count");
        interrupted_wake(6, 95.0, 10.0, -0.3, "pulse of 10 ns across the edge before ready");

        // pd with the clock stopped
        stop_clock(1'b0);
        #200 pd = 1'b1;
        #1 check(ready === 1'b0, "pd brings ready low at once with the clock stopped low");
        #1000 check(ready === 1'b0, "ready stays low with the clock stopped low");
        start_clock();
        wake(40.0, 0.25, "release after a stop low");
        stop_clock(1'b1);
        #200 pd = 1'b1;
        #1 check(ready === 1'b0, "pd brings ready low at once with the clock stopped high");
        #1000 check(ready === 1'b0, "ready stays low with the clock stopped high");
        start_clock();
        wake(40.0, -0.25, "release after a stop high");

        // clock stopped during power-down
        power_down(5);
        stop_clock(1'b0);
        #2000 check(ready === 1'b0, "ready low with pd high and the clock stopped low");
        start_clock();
        stop_clock(1'b1);
        #2000 check(ready === 1'b0, "ready low with pd high and the clock stopped high");
        start_clock();
        wake(70.0, 0.4, "release after the clock stopped in power-down");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
