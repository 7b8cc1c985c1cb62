module calibration (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       ready
);

    // The comparator evaluates bit 6 half a clock after the edge where step
    // reaches SETTLE. Release comes more than one clock after pd falls, so that
    // evaluation is more than SETTLE + 1.5 clocks (0.875 us at 20 MHz) after pd.
    localparam logic [4:0] SETTLE = 5'd16;
    localparam logic [4:0] LAST_READ = SETTLE + 5'd6;
    localparam logic [4:0] DONE = LAST_READ + 5'd1;
    localparam logic [6:0] MID_CODE = 7'b1000000;

    logic [1:0] sync;
    logic       released;
    logic [4:0] step;
    logic       decide;
    logic [2:0] position;
    logic       clk_gated;

    // the flops take no clock in power-down
    sg13g2_lgcp_1 clock_gate (.GCLK(clk_gated), .CLK(clk), .GATE(~pd));

    // pd release synchroniser
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];

    // The comparator decides on the falling edge after a trial code is set and
    // holds the decision until the next falling edge, so each bit is read on
    // the rising edge after its trial was applied.
    assign decide   = (step >= SETTLE) && (step <= LAST_READ);
    assign position = 3'(LAST_READ - step);

    // settle and successive approximation
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) begin
            step  <= '0;
            trim  <= MID_CODE;
            cal   <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (sync[0] && !ready) cal <= 1'b1;

            if (released && !ready) begin
                step <= step + 5'd1;

                if (decide) begin
                    trim[position] <= ~cmp;
                    if (position != 3'd0) trim[position - 3'd1] <= 1'b1;
                end

                if (step == DONE) begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
