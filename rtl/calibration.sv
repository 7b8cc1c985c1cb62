module calibration (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       ready
);

    localparam logic [6:0] MID_CODE = 7'b1000000;
    localparam logic [4:0] FIRST_DECISION = 5'd17;
    localparam logic [4:0] LAST_DECISION = 5'd29;
    localparam logic [4:0] LAST_STEP = 5'd30;

    logic [1:0] sync;
    logic       released;
    logic [4:0] step;
    logic       decide;
    logic [2:0] position;

    // pd release synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];

    // The comparator latches the code set at one edge on the next edge, so
    // each bit is read two edges after its trial value was applied.
    assign decide   = (step >= FIRST_DECISION) && step[0];
    assign position = 3'((LAST_DECISION - step) >> 1);

    // settle and successive approximation
    always_ff @(posedge clk or posedge pd) begin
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

                if (step == LAST_STEP) begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
