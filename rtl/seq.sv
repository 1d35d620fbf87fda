module seq #(
    parameter int unsigned RELEASE_COUNT = 3,
    parameter int unsigned READY_COUNT = 5
) (
    input  logic clk,
    input  logic pd,
    input  logic por,
    output logic preset,
    output logic ready
);

    logic clear;
    logic sync_meta;
    logic run;
    logic gated_clk;
    logic [2:0] count;

    // the power-on reset acts as pd, so the flops start known with pd low at power-up
    assign clear = pd | por;

    // pd synchroniser
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            sync_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            sync_meta <= 1'b1;
            run <= sync_meta;
        end
    end

    // the counter stays unclocked in power-down to keep the pd current within budget
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK(clk),
        .GATE(run)
    );

    // settle count
    // The cmfb preset ends some cycles before ready, so that the common mode has settled again
    // from the release's charge when the first flagged sample is taken. On the short path through the
    // synchroniser the third counted edge comes 400 ns after the release, the least time in which vbref
    // settles to 1 mV at ss, 85 C, 1.08 V.
    always_ff @(posedge gated_clk or posedge clear) begin
        if (clear) begin
            count <= 3'd0;
            preset <= 1'b1;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 3'd1;
            preset <= (count + 3'd1 < 3'(RELEASE_COUNT));
            ready <= (count + 3'd1 == 3'(READY_COUNT));
        end
    end

endmodule
