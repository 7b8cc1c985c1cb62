`timescale 1ns/10ps

module calibration_analog (
    input  logic       clk,
    input  logic       pd,
    input  logic       cal,
    input  logic [6:0] trim,
    output logic       cmp
);

    // the half-LSB source lowers outp - outn by half a code step while cal is high
    localparam real HALF_SOURCE_STEPS = 0.5;

    // Set by the testbench. The settle time stands for the bias and dc loop
    // start, which must fit in the 0.8 us after the synchroniser.
    real offset_mv = 0.0;
    real lsb_mv = 2.2;
    real comparator_mv = 0.0;
    real settle_ns = 800.0;
    real trim_delay_ns = 5.0;
    real decision_delay_ns = 1.0;
    real flip_after_rise_ns = 0.0;

    logic [6:0]  trim_seen;
    logic        cal_seen;
    realtime     wake_time = 0;
    int unsigned epoch = 0;
    int unsigned landings = 0;
    logic        held = 1'bx;

    // level shifters and dac settling
    always @(trim) trim_seen <= #(trim_delay_ns) trim;
    always @(cal) cal_seen <= #(trim_delay_ns) cal;

    function automatic real output_mv(input int code, input logic calibrating);
        return offset_mv + lsb_mv * (code - 63.5) - (calibrating ? HALF_SOURCE_STEPS * lsb_mv : 0.0);
    endfunction

    // outp above outn by more than the comparator's offset gives cmp = 1
    function automatic logic decision();
        logic high;
        // $isunknown of a concatenation gave 1 for known values in Icarus 13,
        // so an unknown is found through the reduction instead
        if ((^{trim_seen, cal_seen}) === 1'bx) return 1'bx;
        high = output_mv(int'(trim_seen), cal_seen) > comparator_mv;
        // An output still starting up is taken to give the wrong decision, so
        // that a read before the settle window ends is seen.
        if ($realtime - wake_time < settle_ns) return !high;
        return high;
    endfunction

    // power-down clears the output latch and stops the latch clock
    always @(posedge pd) begin
        epoch = epoch + 1;
        held = 1'b0;
    end

    always @(negedge pd) wake_time = $realtime;

    // The latch evaluates when its clock, clk low and pd low, rises, so also
    // when pd falls with clk low. The decision lands about a nanosecond later
    // and is held until the next evaluation.
    wire evaluate = !clk && !pd;

    task automatic land(input int unsigned tag, input logic value);
        #(decision_delay_ns);
        if (tag == epoch && !pd) begin
            held = value;
            landings = landings + 1;
        end
    endtask

    always @(posedge evaluate) begin
        fork
            land(epoch, decision());
        join_none
    end

    // The testbench can flip cmp for a few nanoseconds just after each rising
    // edge, which a logic that reads on that edge must not see.
    task automatic flip(input int unsigned tag);
        logic kept;
        int unsigned mark;
        #(flip_after_rise_ns);
        kept = held;
        mark = landings;
        if (tag != epoch || pd) return;
        held = !kept;
        #5;
        if (tag == epoch && landings == mark && !pd) held = kept;
    endtask

    always @(posedge clk) begin
        if (flip_after_rise_ns > 0.0) begin
            fork
                flip(epoch);
            join_none
        end
    end

    assign cmp = held;

endmodule
