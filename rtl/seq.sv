module seq (
    input  logic clk,
    input  logic pd,
    output logic ready
);

    logic sync_meta;
    logic run;
    logic gated_clk;
    logic [1:0] count;

    // pd synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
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
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 2'd1;
            ready <= (count == 2'd3);
        end
    end

endmodule
