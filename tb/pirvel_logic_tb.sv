// =============================================================================
// pirvel_logic_tb.sv  Self-checking bench of the control around the model
// =============================================================================

`timescale 1ps/1fs

module pirvel_logic_tb;

    localparam real PERIOD_PS = 10000.0;
    localparam int  LINE      = 64;

    // -------------------------------------------------------------------------
    // Control, model and the reset-test copy
    // -------------------------------------------------------------------------
    logic        clk;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        stop;
    logic [63:0] bubble;
    wire  [63:0] thermo_model;
    wire  [63:0] thermo;
    wire         done;
    wire         pg;
    wire         seen;
    wire         pd;
    wire         arm_start;
    wire         arm_stop;
    wire  [5:0]  code;
    wire         overflow;
    wire         valid;
    wire         ready;

    pirvel_afe_model afe (
        .pd        (pd),
        .arm_start (arm_start),
        .arm_stop  (arm_stop),
        .start     (start),
        .stop      (stop),
        .thermo    (thermo_model),
        .done      (done),
        .pg        (pg),
        .seen      (seen)
    );

    // Bubbles are flipped bits between the model and the control
    assign thermo = thermo_model ^ bubble;

    pirvel_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .thermo    (thermo),
        .done      (done),
        .pg        (pg),
        .seen      (seen),
        .pd        (pd),
        .arm_start (arm_start),
        .arm_stop  (arm_stop),
        .code      (code),
        .overflow  (overflow),
        .valid     (valid),
        .ready     (ready)
    );

    // Every data input of this copy is unknown, and only reset is asserted
    logic        reset_test_rst_n;
    wire  [11:0] reset_test_outputs;

    pirvel_ctrl reset_test (
        .clk       (clk),
        .rst_n     (reset_test_rst_n),
        .en        (1'bx),
        .thermo    ({64{1'bx}}),
        .done      (1'bx),
        .pg        (1'bx),
        .seen      (1'bx),
        .pd        (reset_test_outputs[11]),
        .arm_start (reset_test_outputs[10]),
        .arm_stop  (reset_test_outputs[9]),
        .code      (reset_test_outputs[8:3]),
        .overflow  (reset_test_outputs[2]),
        .valid     (reset_test_outputs[1]),
        .ready     (reset_test_outputs[0])
    );

    initial clk = 1'b0;
    always #(PERIOD_PS / 2.0) clk = !clk;

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------
    int    failures;
    int    unknown_outputs;
    int    case_checks;
    int    case_failures;
    string case_name;

    task check(input bit condition, input string what);
        case_checks++;
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s at %0.3f ns", case_name, what, $realtime / 1000.0);
        end
    endtask

    task begin_case(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task end_case();
        $display("case %s checks=%0d failures=%0d", case_name, case_checks, case_failures);
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // Strobes, edges since en, and the DONE and SEEN history the control sees
    int  strobes;
    int  last_code;
    bit  last_overflow;
    real last_strobe_ps;
    int  edges_since_en;
    bit  done_history [2];
    bit  seen_history [2];
    bit  ready_before;
    bit  monitors_on;

    initial begin
        strobes        = 0;
        edges_since_en = 0;
        done_history   = '{1'b0, 1'b0};
        seen_history   = '{1'b0, 1'b0};
        ready_before   = 1'b0;
        monitors_on    = 1'b0;
    end

    always @(posedge clk) begin
        bit done_now;
        bit seen_now;
        done_now = (done === 1'b1);
        seen_now = (seen === 1'b1);
        #1;
        if (en === 1'b1 && edges_since_en < 1000)
            edges_since_en++;
        if (valid === 1'b1) begin
            strobes++;
            last_code      = code;
            last_overflow  = overflow;
            last_strobe_ps = $realtime;
            if (monitors_on)
                check(ready === 1'b0, "ready high with the valid strobe");
        end

        // ready rises only on the eighth clock after en or later, and never
        // with DONE or SEEN in the control's two synchroniser stages
        if (monitors_on && ready === 1'b1 && !ready_before) begin
            check(edges_since_en >= 8, $sformatf("ready rose on clock %0d after en", edges_since_en));
            check(!done_history[0] && !done_history[1] && !seen_history[0] && !seen_history[1],
                  "ready rose with a capture in flight");
        end
        ready_before    = (ready === 1'b1);
        done_history[1] = done_history[0];
        done_history[0] = done_now;
        seen_history[1] = seen_history[0];
        seen_history[0] = seen_now;
    end

    // Captures, seen as ARM_START falling while en is high
    int captures;

    initial
        captures = 0;

    always @(negedge arm_start)
        if (en === 1'b1)
            captures++;

    // Never armed while powered down
    always @(negedge clk)
        if (monitors_on && (arm_start === 1'b1 || arm_stop === 1'b1) && pd !== 1'b0)
            check(1'b0, "armed with pd high");

    // -------------------------------------------------------------------------
    // Expected code from the freeze rule
    // -------------------------------------------------------------------------
    // ta(i) < tb(i) + offset_ps over active stages 1..64, pin times 0 and
    // interval. Delays are rounded to the 1 fs step of the model, so a stage
    // decided by less than 0.1 ps may land one code either side.
    int  expected_stages;
    bit  expected_near_boundary;

    task expect_code(input real interval_ps);
        real start_arrival;
        real stop_arrival;
        real margin;
        start_arrival          = afe.buffer_start_ps + afe.start_ps[0];
        stop_arrival           = interval_ps + afe.buffer_stop_ps + afe.stop_ps[0];
        expected_stages        = 0;
        expected_near_boundary = 1'b0;
        for (int i = 1; i <= LINE; i++) begin
            margin = stop_arrival + afe.offset_ps - start_arrival;
            if (margin < 0.1 && margin > -0.1)
                expected_near_boundary = 1'b1;
            if (margin <= 0.0)
                break;
            expected_stages++;
            start_arrival = start_arrival + afe.start_ps[i];
            stop_arrival  = stop_arrival + afe.stop_ps[i];
        end
    endtask

    function automatic int ones(input logic [62:0] bits);
        int total;
        total = 0;
        for (int i = 0; i < 63; i++)
            total += (bits[i] === 1'b1) ? 1 : 0;
        return total;
    endfunction

    // -------------------------------------------------------------------------
    // Timer actions
    // -------------------------------------------------------------------------
    real enable_ps;

    task clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task power_down_reset();
        monitors_on = 1'b0;
        en          = 1'b0;
        start       = 1'b0;
        stop        = 1'b0;
        bubble      = '0;
        @(negedge clk);
        rst_n = 1'b0;
        clocks(10);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(3);
        monitors_on = 1'b1;
    endtask

    // en rises 2 ns after a clock edge
    task enable();
        @(posedge clk);
        #2000;
        edges_since_en = 0;
        ready_before   = 1'b0;
        en             = 1'b1;
        enable_ps      = $realtime;
    endtask

    // ready at a level, read 2 ps after each clock edge, within limit edges
    task wait_ready(input logic level, input int limit, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(posedge clk);
            #2;
            seen = (ready === level);
        end
    endtask

    // START and STOP rise an interval apart (STOP first if negative) and fall
    // together 2 ns after the later one
    task send_event(input real interval_ps);
        if (interval_ps >= 0.0) begin
            start = 1'b1;
            #(interval_ps);
            stop = 1'b1;
        end else begin
            stop = 1'b1;
            #(-interval_ps);
            start = 1'b1;
        end
        #2000;
        start = 1'b0;
        stop  = 1'b0;
    endtask

    // One conversion by the timer's rule: wait for ready, send, then wait for
    // ready to fall and rise. The strobe must carry the expected code.
    task convert(input real interval_ps, input logic [63:0] flips);
        bit ok;
        int strobes_before;
        int captures_before;
        int want_code;
        bit want_overflow;
        wait_ready(1'b1, 20, ok);
        check(ok, "ready before the event");
        #1000;
        bubble          = flips;
        strobes_before  = strobes;
        captures_before = captures;
        send_event(interval_ps);
        wait_ready(1'b0, 12, ok);
        check(ok, $sformatf("ready fell after a %0.1f ps event", interval_ps));
        clocks(1);
        bubble = '0;
        check(strobes == strobes_before + 1,
              $sformatf("%0d strobes for a %0.1f ps event", strobes - strobes_before, interval_ps));
        expect_code(interval_ps);
        want_overflow = (expected_stages > 63);
        want_code     = ones(((63'd1 << (expected_stages > 63 ? 63 : expected_stages)) - 63'd1)
                             ^ flips[62:0]);
        if (expected_stages > 62)
            want_code = ones({63{1'b1}} ^ flips[62:0]);
        check(last_code == want_code || (expected_near_boundary && (last_code - want_code == 1 || want_code - last_code == 1)),
              $sformatf("code %0d for %0.1f ps, expected %0d", last_code, interval_ps, want_code));
        check(last_overflow == want_overflow,
              $sformatf("overflow %0b for %0.1f ps", last_overflow, interval_ps));
        wait_ready(1'b1, 12, ok);
        check(ok, "ready rose again after the capture");
        check(arm_start === 1'b1 && arm_stop === 1'b1, "both ARMs high with ready");
        check(captures == captures_before + 1,
              $sformatf("%0d captures for a %0.1f ps event", captures - captures_before, interval_ps));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    task count_unknown(input logic [11:0] outputs);
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs++;
    endtask

    task case_reset();
        begin_case("reset");
        #1;
        count_unknown(reset_test_outputs);
        count_unknown({pd, arm_start, arm_stop, code, overflow, valid, ready});
        check(pd === 1'b1, "pd high under reset");
        clocks(3);
        count_unknown(reset_test_outputs);
        count_unknown({pd, arm_start, arm_stop, code, overflow, valid, ready});
        check(reset_test_outputs[11] === 1'b1, "pd high under reset with unknown inputs");
        end_case();
    endtask

    task case_ready();
        bit ok;
        int strobes_before;
        begin_case("ready");

        // Idle: ready exactly on the eighth clock after en
        power_down_reset();
        enable();
        for (int edge_count = 1; edge_count <= 8; edge_count++) begin
            @(posedge clk);
            #2;
            check(ready === (edge_count == 8), $sformatf("ready %b on clock %0d after en", ready, edge_count));
        end

        // A capture in flight at the eighth clock keeps ready low until the re-arm
        power_down_reset();
        enable();
        clocks(5);
        #(PERIOD_PS - 3500.0);
        strobes_before = strobes;
        send_event(480.0);
        clocks(3);
        #2;
        check(edges_since_en == 8, "placed at the eighth clock");
        check(ready === 1'b0, "ready low at the eighth clock with a capture in flight");
        wait_ready(1'b1, 12, ok);
        check(ok, "ready rose at the re-arm");
        check(strobes == strobes_before + 1, "one strobe for the in-flight event");
        expect_code(480.0);
        check(last_code == expected_stages || expected_near_boundary, "code of the in-flight event");
        convert(250.0, '0);
        end_case();
    endtask

    task case_back_to_back();
        real intervals [7];
        bit  ok;
        begin_case("back_to_back");
        intervals = '{100.0, 250.0, 400.0, 37.0, 480.0, 13.0, 250.0};
        power_down_reset();
        enable();
        wait_ready(1'b1, 20, ok);
        foreach (intervals[i])
            convert(intervals[i], '0);
        clocks(10);
        check(valid === 1'b0 && ready === 1'b1, "idle after the last capture");
        end_case();
    endtask

    task case_range();
        real intervals [6];
        begin_case("range");
        intervals = '{-5.0, -200.0, 0.0, 1200.0, 2000.0, 758.0};
        power_down_reset();
        enable();
        foreach (intervals[i])
            convert(intervals[i], '0);
        check(last_overflow == 1'b0, "758 ps is inside the range");
        end_case();
    endtask

    task case_bubbles();
        begin_case("bubbles");
        power_down_reset();
        enable();
        convert(250.0, 64'h0);
        convert(250.0, (64'd1 << 18) | (64'd1 << 21));
        convert(250.0, 64'd1 << 19);
        convert(250.0, 64'd1 << 40);
        convert(250.0, (64'd1 << 3) | (64'd1 << 5) | (64'd1 << 30));
        convert(400.0, 64'd1 << 62);
        end_case();
    endtask

    task case_rearm();
        bit  ok;
        int  strobes_before;
        real capture_ps;
        real rearm_ps;
        int  rearm_clocks;
        begin_case("rearm");
        power_down_reset();
        enable();

        // Clocks from the strobe to ARM_START rising, on an ordinary capture
        convert(250.0, '0);
        wait_ready(1'b1, 20, ok);
        #1000;
        send_event(250.0);
        @(posedge valid);
        capture_ps = $realtime;
        @(posedge arm_start);
        rearm_ps = $realtime;
        rearm_clocks = int'((rearm_ps - capture_ps) / PERIOD_PS);
        wait_ready(1'b1, 12, ok);

        // START 100 ps ahead of the re-arm, STOP 300 ps after it
        #1000;
        send_event(250.0);
        @(posedge valid);
        capture_ps = $realtime;
        #2;
        strobes_before = strobes;
        #(rearm_clocks * PERIOD_PS - 102.0);
        check(arm_start === 1'b0, "ARM_START low as START rises");
        start = 1'b1;
        #101;
        check(arm_start === 1'b1, "ARM_START high 101 ps after START");
        #299;
        stop = 1'b1;
        #2000;
        start = 1'b0;
        stop  = 1'b0;

        // The timer waits for ready to fall and rise
        wait_ready(1'b0, 15, ok);
        check(ok, "ready fell after the racing event");
        wait_ready(1'b1, 15, ok);
        check(ok, "ready rose after the racing event");
        check(strobes == strobes_before, "no strobe for the event that raced the arm");
        convert(400.0, '0);
        end_case();
    endtask

    // en falls at a given time after STOP, with the capture in flight
    task power_down_capture(input real after_stop_ps);
        bit  ok;
        int  strobes_before;
        real en_fall_ps;
        real seen_low_ps;
        real arm_start_fall_ps;
        real arm_stop_fall_ps;
        real pd_rise_ps;
        power_down_reset();
        enable();
        wait_ready(1'b1, 20, ok);
        #1000;
        strobes_before = strobes;
        fork
            send_event(250.0);
            begin
                #(250.0 + after_stop_ps);
                en         = 1'b0;
                en_fall_ps = $realtime;
            end
        join
        @(posedge clk);
        seen_low_ps    = $realtime;
        strobes_before = strobes;
        fork
            begin @(negedge arm_start); arm_start_fall_ps = $realtime; end
            begin @(negedge arm_stop);  arm_stop_fall_ps  = $realtime; end
            begin @(posedge pd);        pd_rise_ps        = $realtime; end
        join_none
        clocks(6);
        disable fork;
        check(arm_start === 1'b0 && arm_stop === 1'b0 && pd === 1'b1, "powered down after en fell");
        check(arm_start_fall_ps < arm_stop_fall_ps, "ARM_START falls before ARM_STOP");
        check(arm_stop_fall_ps < pd_rise_ps, "PD rises after both ARMs fell");
        check(arm_start_fall_ps - seen_low_ps < 10.0, "ordered reset starts on the clock that sees en low");
        check(strobes == strobes_before, "no strobe once en is seen low");
        check(code === 6'd0 && overflow === 1'b0 && ready === 1'b0, "state cleared");
        clocks(10);

        // Enabled again, the control starts afresh
        enable();
        convert(250.0, '0);
    endtask

    task case_power_down();
        begin_case("power_down");
        power_down_capture(1000.0);
        power_down_capture(5000.0);
        power_down_capture(14000.0);
        power_down_capture(22000.0);
        end_case();
    endtask

    // PG rises release_ns + guard_ns after en, since PD falls with en
    task case_startup();
        bit  ok;
        int  strobes_before;
        real pg_ps;
        begin_case("startup");

        // An event wholly before PG: no strobe, answered by the first rise of ready
        power_down_reset();
        enable();
        pg_ps = enable_ps + (afe.release_ns + afe.guard_ns) * 1000.0;
        strobes_before = strobes;
        #10000;
        send_event(250.0);
        wait_ready(1'b1, 20, ok);
        check(ok, "ready rose after an event before PG");
        check(edges_since_en == 8, "first rise of ready on the eighth clock");
        check(strobes == strobes_before, "no strobe for an event before PG");
        convert(250.0, '0);

        // START held by the release, its STOP after PG, then the next START
        power_down_reset();
        enable();
        pg_ps = enable_ps + (afe.release_ns + afe.guard_ns) * 1000.0;
        strobes_before = strobes;
        #(pg_ps - $realtime - 500.0);
        check(pg === 1'b0, "straddling START before PG");
        start = 1'b1;
        #1000;
        check(pg === 1'b1, "straddling STOP after PG");
        stop = 1'b1;
        #500;
        start = 1'b0;
        #2500;
        start = 1'b1;
        #2000;
        start = 1'b0;
        stop  = 1'b0;
        wait_ready(1'b1, 25, ok);
        check(ok, "ready rose after the straddling event");
        check(strobes == strobes_before, "no strobe for the straddling event");
        convert(250.0, '0);

        // A STOP alone after PG
        power_down_reset();
        enable();
        pg_ps = enable_ps + (afe.release_ns + afe.guard_ns) * 1000.0;
        strobes_before = strobes;
        #(pg_ps - $realtime + 2000.0);
        stop = 1'b1;
        #2000;
        stop = 1'b0;
        wait_ready(1'b1, 25, ok);
        check(ok, "ready rose after a lone STOP");
        check(strobes == strobes_before, "no strobe for a lone STOP");
        convert(250.0, '0);
        end_case();
    endtask

    // rst_n released a few ps either side of a clock edge, with en high
    task case_reset_release();
        real offsets [8];
        bit  ok;
        begin_case("reset_release");
        offsets = '{-20.0, -5.0, -1.0, 0.0, 1.0, 5.0, 20.0, 2000.0};
        foreach (offsets[i]) begin
            power_down_reset();
            monitors_on = 1'b0;
            @(negedge clk);
            rst_n = 1'b0;
            en    = 1'b1;
            edges_since_en = 0;
            clocks(3);
            #(PERIOD_PS + offsets[i]);
            rst_n = 1'b1;
            // ready counts from the first clock that can arm, after the synchroniser
            clocks(14);
            #2;
            check(arm_start === 1'b1 && arm_stop === 1'b1 && pd === 1'b0,
                  $sformatf("armed and powered after a release %0.0f ps from the edge", offsets[i]));
            check(ready === 1'b1, $sformatf("ready after a release %0.0f ps from the edge", offsets[i]));
            monitors_on = 1'b1;
            convert(250.0, '0);
        end
        end_case();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        failures         = 0;
        unknown_outputs  = 0;
        rst_n            = 1'b0;
        reset_test_rst_n = 1'b0;
        en               = 1'b0;
        start            = 1'b0;
        stop             = 1'b0;
        bubble           = '0;

        case_reset();
        case_ready();
        case_back_to_back();
        case_range();
        case_bubbles();
        case_rearm();
        case_power_down();
        case_startup();
        case_reset_release();

        $display("logic bench end failures=%0d unknown_outputs=%0d", failures, unknown_outputs);
        $finish;
    end

    // A hung wait must not look like a finished bench
    initial begin
        #(200_000_000.0);
        $fatal(1, "logic bench timed out");
    end

endmodule
