`timescale 1ns/10ps

module tb_calibration;

    localparam real HALF_PERIOD_NS = 25.0;
    localparam int CAL_EDGE = 2;
    localparam int READY_EDGE = 26;
    localparam int SEARCH_EDGE = 19;
    localparam real READY_LIMIT_NS = 2000.0;
    localparam int HOLD_CLOCKS = 8;

    logic       clk = 1'b0;
    logic       pd;
    logic       clock_on = 1'b1;
    wire        cmp;
    wire  [6:0] trim;
    wire        cal;
    wire        ready;

    calibration dut (.clk, .pd, .cmp, .trim, .cal, .ready);
    calibration_analog analog (.clk, .pd, .cal, .trim, .cmp);

    // clock on a fixed 25 ns grid, so a stopped clock resumes in phase
    initial forever begin
        #(HALF_PERIOD_NS);
        if (clock_on) clk = ~clk;
    end

    // a hung case ends the run without a result line
    initial begin
        #20ms;
        $fatal(1, "the cases did not end within 20 ms of simulated time");
    end

    // case bookkeeping
    string   case_name;
    int      cases = 0;
    int      failures = 0;
    bit      case_failed;
    bit      pd_seen = 0;

    task automatic fail(input string reason);
        if (!case_failed) failures++;
        case_failed = 1;
        $display("FAIL %s: %s at %0.1f ns", case_name, reason, $realtime);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failed = 0;
        cases++;
    endtask

    // edges and output events since pd last fell
    int      edge_count = 0;
    realtime pd_fall_time = 0;
    realtime ready_rise_time;
    int      cal_rise_edge;
    int      cal_fall_edge;
    int      ready_rise_edge;
    int      ready_rises;
    bit      released_on_edge = 0;
    logic    last_cal;
    logic    last_ready;

    // A release at the same instant as a rising edge may or may not take that
    // edge in a zero-delay simulation, so either count is accepted then.
    realtime clock_rise_time = -1;

    always @(negedge pd) begin
        pd_fall_time = $realtime;
        released_on_edge = (clock_rise_time == $realtime);
        edge_count = 0;
        cal_rise_edge = -1;
        cal_fall_edge = -1;
        ready_rise_edge = -1;
        ready_rises = 0;
        last_cal = 1'b0;
        last_ready = 1'b0;
    end

    always @(posedge ready) begin
        ready_rise_time = $realtime;
        ready_rises++;
    end

    // Outputs are sampled 2 ns after each rising edge, once every flop has
    // switched, and are numbered by rising edges strictly after pd fell.
    always @(posedge clk) begin
        clock_rise_time = $realtime;
        if (pd === 1'b0 && $realtime == pd_fall_time) released_on_edge = 1;
        if (pd === 1'b0 && $realtime > pd_fall_time) begin
            edge_count++;
            #2;
            if (pd === 1'b0) begin
                if (cal === 1'b1 && last_cal === 1'b0) cal_rise_edge = edge_count;
                if (cal === 1'b0 && last_cal === 1'b1) cal_fall_edge = edge_count;
                if (ready === 1'b1 && last_ready === 1'b0) ready_rise_edge = edge_count;
                if (ready === 1'b1 && cal !== 1'b0) fail("cal high with ready high");
                if (edge_count < SEARCH_EDGE - released_on_edge && trim !== 7'd64) fail($sformatf("trim %0d before the search", trim));
                last_cal = cal;
                last_ready = ready;
            end
        end
    end

    // no unknown output once pd has been asserted, judged once the netlist has settled
    always @(trim or cal or ready) begin
        if (pd_seen && (^{trim, cal, ready}) === 1'bx) begin
            #0.1;
            if ((^{trim, cal, ready}) === 1'bx) fail($sformatf("unknown output trim %b cal %b ready %b", trim, cal, ready));
        end
    end

    // reset state while pd is high
    always @(posedge pd) begin
        pd_seen = 1;
        #0.1;
        if (pd === 1'b1 && (trim !== 7'd64 || cal !== 1'b0 || ready !== 1'b0))
            fail($sformatf("pd left trim %0d cal %b ready %b", trim, cal, ready));
    end

    // model
    function automatic real model_mv(input int code);
        return analog.output_mv(code, 1'b1) - analog.comparator_mv;
    endfunction

    // the SAR ends on the number of codes from 1 up whose trial keeps its bit
    function automatic int ideal_code();
        int count = 0;
        for (int code = 1; code < 128; code++)
            if (model_mv(code) < 0.0) count++;
        return count;
    endfunction

    function automatic real threshold_margin_lsb();
        real margin = 1.0e9;
        real distance;
        for (int code = 1; code < 128; code++) begin
            distance = model_mv(code) < 0.0 ? -model_mv(code) : model_mv(code);
            if (distance < margin) margin = distance;
        end
        return margin / analog.lsb_mv;
    endfunction

    // offset that puts the comparator's threshold midway between two codes
    function automatic real offset_for(input int code, input real lsb, input real comparator);
        return comparator - lsb * (code - 64.0 + analog.HALF_SOURCE_STEPS);
    endfunction

    task automatic set_model(input real offset, input real lsb, input real comparator);
        analog.offset_mv = offset;
        analog.lsb_mv = lsb;
        analog.comparator_mv = comparator;
        analog.trim_delay_ns = 5.0;
        analog.decision_delay_ns = 1.0;
        analog.flip_after_rise_ns = 0.0;
        if (threshold_margin_lsb() < 0.25) fail("offset sits on a code threshold");
    endtask

    task automatic power_down(input int clocks);
        pd = 1'b1;
        repeat (clocks) @(posedge clk);
    endtask

    // releases pd a given time after a rising edge
    task automatic release_after_edge(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        pd = 1'b0;
    endtask

    task automatic wait_edges(input int count, input real limit_ns);
        realtime start;
        #1;
        start = $realtime;
        while (edge_count < count && $realtime - start < limit_ns) #(HALF_PERIOD_NS);
        #3;
    endtask

    real ready_earliest = 1.0e9;
    real ready_latest = 0.0;

    // checks once the search has had time to end
    task automatic check_result(input int ideal, input bit steady_clock);
        bit on_edge = released_on_edge;
        if (ready !== 1'b1) begin
            fail("ready never rose");
            return;
        end
        if (ready_rises != 1) fail($sformatf("ready rose %0d times", ready_rises));
        if (trim !== 7'(ideal)) fail($sformatf("code %0d, ideal %0d", trim, ideal));
        if (!(ready_rise_edge == READY_EDGE || (on_edge && ready_rise_edge == READY_EDGE - 1)))
            fail($sformatf("ready rose on edge %0d after pd fell", ready_rise_edge));
        if (cal_rise_edge != ready_rise_edge - (READY_EDGE - CAL_EDGE))
            fail($sformatf("cal rose on edge %0d, ready on edge %0d", cal_rise_edge, ready_rise_edge));
        if (cal_fall_edge != ready_rise_edge)
            fail($sformatf("cal fell on edge %0d, ready rose on edge %0d", cal_fall_edge, ready_rise_edge));
        if (steady_clock) begin
            if (ready_rise_time - pd_fall_time > READY_LIMIT_NS)
                fail($sformatf("ready %0.1f ns after pd fell", ready_rise_time - pd_fall_time));
            if (ready_rise_time - pd_fall_time < ready_earliest) ready_earliest = ready_rise_time - pd_fall_time;
            if (ready_rise_time - pd_fall_time > ready_latest) ready_latest = ready_rise_time - pd_fall_time;
        end
    endtask

    // after ready the code must stay put while the decision keeps changing
    task automatic hold_with_changing_decision(input int clocks);
        logic [6:0] kept = trim;
        real offset = analog.offset_mv;
        if (ready !== 1'b1) return;
        for (int clock = 0; clock < clocks; clock++) begin
            analog.offset_mv = (clock % 2) ? 300.0 : -300.0;
            @(posedge clk);
            #2;
            if (trim !== kept || ready !== 1'b1 || cal !== 1'b0) begin
                fail($sformatf("after ready trim %0d (was %0d) cal %b ready %b", trim, kept, cal, ready));
                break;
            end
        end
        analog.offset_mv = offset;
    endtask

    // one whole wake with the model as set, checked against its ideal code
    task automatic run_wake(input real release_ns, input int hold = HOLD_CLOCKS);
        int ideal = ideal_code();
        power_down(4);
        release_after_edge(release_ns);
        wait_edges(READY_EDGE + 2, 4000.0);
        check_result(ideal, 1);
        hold_with_changing_decision(hold);
    endtask

    task automatic wake(input string name, input real offset, input real lsb, input real comparator,
                        input real release_ns, input int hold);
        begin_case(name);
        set_model(offset, lsb, comparator);
        run_wake(release_ns, hold);
    endtask

    real lsb_values[3] = '{2.0, 2.2, 2.5};
    real release_values[8] = '{3.0, 11.0, 17.0, 24.0, 26.0, 31.0, 40.0, 49.0};
    real comparator_values[5] = '{0.0, 0.6, -0.6, 1.5, -1.5};
    real near_values[6] = '{-1.0, -0.1, 0.0, 0.1, 1.0, 2.0};
    real pulse_widths[4] = '{2.0, 5.0, 30.0, 65.0};
    int stop_edges[8] = '{1, 2, 10, 18, 19, 22, 25, 26};
    real trim_delays[4] = '{1.0, 5.0, 12.0, 20.0};
    real decision_delays[5] = '{0.54, 1.12, 10.0, 22.0, 24.5};
    real flip_delays[3] = '{0.1, 0.5, 2.0};

    initial begin
        int ideal;
        int code;
        real lsb;
        real comparator;
        real near_ns;
        real width;

        #1;
        pd = 1'b1;
        repeat (4) @(posedge clk);

        // every code
        for (code = 0; code < 128; code++) begin
            lsb = lsb_values[code % 3];
            comparator = comparator_values[code % 5];
            wake($sformatf("code_%0d", code), offset_for(code, lsb, comparator), lsb, comparator,
                 release_values[code % 8], HOLD_CLOCKS);
            if (!case_failed && trim !== 7'(code)) fail($sformatf("ideal code from the model is %0d", ideal_code()));
        end

        // past both ends of the span
        foreach (lsb_values[index]) begin
            lsb = lsb_values[index];
            wake($sformatf("above_span_lsb%0d", index), 64.0 * lsb, lsb, 0.0, 11.0, HOLD_CLOCKS);
            wake($sformatf("below_span_lsb%0d", index), -64.0 * lsb, lsb, 0.0, 11.0, HOLD_CLOCKS);
        end
        wake("far_above_span", 400.0, 2.2, 0.0, 17.0, HOLD_CLOCKS);
        wake("far_below_span", -400.0, 2.2, 0.0, 17.0, HOLD_CLOCKS);
        wake("above_span_comparator_low", 140.0, 2.2, -1.5, 31.0, HOLD_CLOCKS);
        wake("below_span_comparator_high", -140.0, 2.2, 1.5, 31.0, HOLD_CLOCKS);

        // comparator offset of either sign
        foreach (comparator_values[index]) begin
            comparator = 3.0 * comparator_values[index];
            foreach (release_values[phase]) begin
                code = (37 * (index * 8 + phase) + 5) % 128;
                wake($sformatf("comparator_%0.1fmV_code_%0d", comparator, code),
                     offset_for(code, 2.2, comparator), 2.2, comparator, release_values[phase], HOLD_CLOCKS);
            end
        end

        // slow and fast trim path and comparator, up to nearly half a clock
        foreach (trim_delays[index]) begin
            code = 23 + 29 * index;
            begin_case($sformatf("trim_delay_%0.1fns", trim_delays[index]));
            set_model(offset_for(code, 2.2, 0.5), 2.2, 0.5);
            analog.trim_delay_ns = trim_delays[index];
            run_wake(17.0 + 10.0 * index);
        end
        foreach (decision_delays[index]) begin
            code = 101 - 31 * index;
            begin_case($sformatf("decision_delay_%0.2fns", decision_delays[index]));
            set_model(offset_for(code, 2.2, -0.5), 2.2, -0.5);
            analog.decision_delay_ns = decision_delays[index];
            run_wake(3.0 + 10.0 * index);
        end

        foreach (flip_delays[index]) begin
            code = 9 + 45 * index;
            begin_case($sformatf("cmp_flipped_%0.1fns_after_rising_edges", flip_delays[index]));
            set_model(offset_for(code, 2.2, 0.7), 2.2, 0.7);
            analog.flip_after_rise_ns = flip_delays[index];
            run_wake(24.0 + 10.0 * index);
        end

        // the code held over many clocks after ready
        wake("hold_after_ready", offset_for(77, 2.2, 0.4), 2.2, 0.4, 17.0, 400);

        // pd released next to a rising edge
        foreach (near_values[index]) begin
            near_ns = near_values[index];
            code = 19 + 23 * index;
            begin_case($sformatf("release_%0.1fns_from_edge", near_ns));
            set_model(offset_for(code, 2.2, 0.3), 2.2, 0.3);
            ideal = ideal_code();
            power_down(4);
            @(posedge clk);
            #(near_ns < 0.0 ? 2.0 * HALF_PERIOD_NS + near_ns : near_ns);
            pd = 1'b0;
            wait_edges(READY_EDGE + 2, 4000.0);
            check_result(ideal, 1);
            hold_with_changing_decision(HOLD_CLOCKS);
        end

        // pd pulses of every phase through the wake and search
        foreach (pulse_widths[index]) begin
            width = pulse_widths[index];
            for (real start = 0.0; start < 1600.0; start += 7.0) begin
                code = (int'(start) * 3 + index * 41) % 128;
                begin_case($sformatf("pd_pulse_%0.0fns_at_%0.0fns", width, start));
                set_model(offset_for(code, 2.2, -0.4), 2.2, -0.4);
                ideal = ideal_code();
                power_down(4);
                release_after_edge(11.0);
                #(start);
                pd = 1'b1;
                #(width);
                pd = 1'b0;
                wait_edges(READY_EDGE + 2, 4000.0);
                check_result(ideal, 1);
                hold_with_changing_decision(HOLD_CLOCKS);
            end
        end

        // clock stopped and restarted
        foreach (stop_edges[index]) begin
            for (int level = 0; level < 2; level++) begin
                code = 11 + 13 * index + 50 * level;
                begin_case($sformatf("clock_stopped_%0s_after_edge_%0d", level ? "high" : "low", stop_edges[index]));
                set_model(offset_for(code, 2.2, 0.2), 2.2, 0.2);
                ideal = ideal_code();
                power_down(4);
                release_after_edge(17.0);
                wait (edge_count == stop_edges[index]);
                if (!level) @(negedge clk);
                clock_on = 1'b0;
                #3000;
                clock_on = 1'b1;
                wait_edges(READY_EDGE + 2, 8000.0);
                check_result(ideal, 0);
                hold_with_changing_decision(HOLD_CLOCKS);
            end
        end
        for (int level = 0; level < 2; level++) begin
            code = 90 - 40 * level;
            begin_case($sformatf("clock_stopped_%0s_over_release", level ? "high" : "low"));
            set_model(offset_for(code, 2.2, 0.2), 2.2, 0.2);
            ideal = ideal_code();
            power_down(4);
            if (level) @(posedge clk);
            else @(negedge clk);
            #1;
            clock_on = 1'b0;
            #500;
            pd = 1'b0;
            #2000;
            clock_on = 1'b1;
            wait_edges(READY_EDGE + 2, 8000.0);
            check_result(ideal, 0);
            hold_with_changing_decision(HOLD_CLOCKS);
        end

        $display("cases: %0d", cases);
        $display("ready after pd fell, steady clock: %0.1f to %0.1f ns", ready_earliest, ready_latest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
