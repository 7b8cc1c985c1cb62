`timescale 1ns/10ps

module tb_reset;

    // One copy of the logic for each clock state and each level that pd
    // starts from. Nothing is given an initial value, so every flop, the
    // clock gate's latch and cmp start unknown.
    localparam int COPIES = 8;

    logic             clock_running = 1'b0;
    wire  [COPIES-1:0] clk;
    logic [COPIES-1:0] pd;
    logic             cmp;
    wire  [6:0]       trim [COPIES];
    wire  [COPIES-1:0] cal;
    wire  [COPIES-1:0] ready;
    logic [8:0]       unknown [COPIES];
    int               unknown_outputs = 0;
    int               unknown_before = 0;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        calibration dut (.clk(clk[copy]), .pd(pd[copy]), .cmp, .trim(trim[copy]), .cal(cal[copy]), .ready(ready[copy]));
    end

    // clock states: unknown, low, high, running
    always #25 clock_running = ~clock_running;

    assign clk = {clock_running, 1'b1, 1'b0, 1'bx, clock_running, 1'b1, 1'b0, 1'bx};

    function automatic string output_name(input int bit_index);
        if (bit_index == 0) return "ready";
        if (bit_index == 1) return "cal";
        return $sformatf("trim[%0d]", bit_index - 2);
    endfunction

    task automatic look(input string when);
        logic [8:0] outputs;
        for (int copy = 0; copy < COPIES; copy++) begin
            outputs = {trim[copy], cal[copy], ready[copy]};
            for (int bit_index = 0; bit_index < 9; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (!unknown[copy][bit_index])
                        $display("UNKNOWN copy %0d, %s %s: trim %b cal %b ready %b",
                                 copy, output_name(bit_index), when, trim[copy], cal[copy], ready[copy]);
                    unknown[copy][bit_index] = 1'b1;
                end
        end
    endtask

    initial begin
        logic [8:0] outputs;
        for (int copy = 0; copy < COPIES; copy++) unknown[copy] = '0;

        // pd unknown in the first four copies, low in the others
        pd = {4'b0000, 4'bxxxx};
        #110;
        for (int copy = 0; copy < COPIES; copy++) begin
            outputs = {trim[copy], cal[copy], ready[copy]};
            for (int bit_index = 0; bit_index < 9; bit_index++)
                unknown_before += (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
        end
        pd = '1;

        #1 look("1 ns after pd rose");
        #9 look("10 ns after pd rose");
        #200 look("210 ns after pd rose");

        for (int copy = 0; copy < COPIES; copy++)
            for (int bit_index = 0; bit_index < 9; bit_index++)
                unknown_outputs += unknown[copy][bit_index];

        $display("copies: %0d, output bits: %0d, unknown before pd: %0d", COPIES, 9 * COPIES, unknown_before);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
