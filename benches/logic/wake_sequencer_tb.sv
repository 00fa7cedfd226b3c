// Self-checking bench of the wake-up sequencer against a reference model of the wake sequence.
`timescale 1ns / 1fs

module wake_sequencer_tb;

    // wake sequence, in rising clock edges after the release
    localparam int BIAS_CLOCK  = 2;
    localparam int AMP_CLOCK   = 6;
    localparam int READY_CLOCK = 15;

    localparam realtime PERIOD = 50.0;
    localparam realtime HALF = PERIOD / 2;
    localparam realtime EDGE_STEP = 0.001;

    logic CLK;
    logic RST_N;
    logic SLEEP;
    wire BIAS_EN, AMP_EN, CM_PRESET, READY;

    wake_sequencer dut (.*);

    // reference model
    int clocks = 0;
    wire awake = RST_N === 1'b1 && SLEEP === 1'b0;

    always @(awake)
        if (!awake)
            clocks = 0;

    always @(posedge CLK)
        if (awake && clocks < READY_CLOCK)
            clocks = clocks + 1;

    function automatic logic [3:0] expected();
        return {clocks >= BIAS_CLOCK, clocks >= AMP_CLOCK, clocks < AMP_CLOCK, clocks >= READY_CLOCK};
    endfunction

    // checks
    int checks = 0;
    int failures = 0;
    string case_name = "power-up";

    task automatic fail(string what);
        failures++;
        $display("FAIL %s: %s at %0.3f ns", case_name, what, $realtime);
    endtask

    task automatic check(string when);
        logic [3:0] want, got;
        want = expected();
        got = {BIAS_EN, AMP_EN, CM_PRESET, READY};
        checks++;
        if (got !== want)
            fail($sformatf("after %s, clock %0d: BIAS_EN AMP_EN CM_PRESET READY = %b, expected %b",
                           when, clocks, got, want));
    endtask

    // Every check waits 1 fs for the events of its own time step to settle. Stimulus
    // events are never closer than 1 ps, so no check falls on another event.
    always @(posedge CLK) begin
        #1fs;
        check("rising CLK");
    end

    always @(negedge CLK) begin
        #1fs;
        check("falling CLK");
    end

    always @(SLEEP) begin
        #1fs;
        check($sformatf("SLEEP %b", SLEEP));
    end

    always @(RST_N) begin
        #1fs;
        check($sformatf("RST_N %b", RST_N));
    end

    // outputs move only on a rising edge or at the moment of a sleep
    realtime last_rise = -1.0;
    realtime last_sleep = -1.0;

    always @(posedge CLK)
        last_rise = $realtime;

    always @(posedge SLEEP or negedge RST_N)
        last_sleep = $realtime;

    always @(BIAS_EN or AMP_EN or CM_PRESET or READY) begin : change_monitor
        realtime changed;
        changed = $realtime;
        #1fs;
        checks++;
        if (changed != last_rise && changed != last_sleep)
            fail($sformatf("outputs changed to %b without a rising CLK or a sleep",
                           {BIAS_EN, AMP_EN, CM_PRESET, READY}));
    end

    // stimulus
    // Every task below starts and ends with CLK low and the next rising edge HALF away.
    task automatic cycle(int count = 1);
        repeat (count) begin
            #HALF CLK = 1'b1;
            #HALF CLK = 1'b0;
        end
    endtask

    task automatic wake(int count);
        SLEEP <= #(HALF / 2) 1'b0;
        cycle(count);
    endtask

    task automatic sleep();
        SLEEP <= #(HALF / 2) 1'b1;
        cycle(2);
    endtask

    // offsets from the next rising edge
    realtime phases[8] = '{-HALF / 2, -EDGE_STEP, 0.0, EDGE_STEP, HALF / 2,
                           HALF - EDGE_STEP, HALF, HALF + EDGE_STEP};
    int stages[7] = '{1, 2, 5, 6, 14, 15, 20};

    task automatic full_sequence();
        case_name = "wake sequence";
        wake(40);
        sleep();
    endtask

    task automatic release_phases();
        realtime offsets[6] = '{-HALF + EDGE_STEP, -HALF / 2, -EDGE_STEP, EDGE_STEP, HALF / 2, HALF - EDGE_STEP};
        foreach (offsets[i]) begin
            case_name = $sformatf("release %0.3f ns from a rising edge", offsets[i]);
            SLEEP <= #(HALF + offsets[i]) 1'b0;
            cycle(18);
            sleep();
        end
    endtask

    task automatic sleep_phases();
        foreach (stages[s])
            foreach (phases[p]) begin
                case_name = $sformatf("SLEEP %0.3f ns from a rising edge, clock %0d", phases[p], stages[s]);
                wake(stages[s]);
                SLEEP <= #(HALF + phases[p]) 1'b1;
                cycle(3);
                wake(17);
                sleep();
            end
    endtask

    task automatic reset_phases();
        RST_N <= #(HALF / 2) 1'b0;
        SLEEP <= #(HALF / 2 + 1.0) 1'b0;
        cycle(2);
        foreach (stages[s])
            foreach (phases[p]) begin
                case_name = $sformatf("RST_N %0.3f ns from a rising edge, clock %0d", phases[p], stages[s]);
                RST_N <= #(HALF / 2) 1'b1;
                cycle(stages[s]);
                RST_N <= #(HALF + phases[p]) 1'b0;
                cycle(3);
            end
        RST_N <= #(HALF / 2) 1'b1;
        cycle(17);
        sleep();
    endtask

    task automatic reset_with_sleep();
        case_name = "SLEEP released under RST_N";
        wake(20);
        RST_N <= #(HALF / 2) 1'b0;
        SLEEP <= #(HALF / 2 + 5.0) 1'b1;
        cycle(2);
        SLEEP <= #(HALF / 2) 1'b0;
        cycle(4);
        RST_N <= #(HALF / 2) 1'b1;
        cycle(17);

        case_name = "RST_N released in sleep";
        RST_N <= #(HALF / 2) 1'b0;
        SLEEP <= #(HALF / 2 + 5.0) 1'b1;
        cycle(2);
        RST_N <= #(HALF / 2) 1'b1;
        cycle(4);
        SLEEP <= #(HALF / 2) 1'b0;
        cycle(17);
        sleep();
    endtask

    task automatic short_pulses();
        realtime widths[6] = '{EDGE_STEP, 0.1, 1.0, 10.0, 30.0, PERIOD - 2 * EDGE_STEP};
        realtime starts[4] = '{-HALF / 2, -0.5, EDGE_STEP, HALF / 2};
        foreach (widths[w])
            foreach (starts[s]) begin
                case_name = $sformatf("SLEEP pulse of %0.3f ns, %0.3f ns from a rising edge", widths[w], starts[s]);
                wake(20);
                SLEEP <= #(HALF + starts[s]) 1'b1;
                SLEEP <= #(HALF + starts[s] + widths[w]) 1'b0;
                cycle(19);

                case_name = $sformatf("RST_N pulse of %0.3f ns, %0.3f ns from a rising edge", widths[w], starts[s]);
                RST_N <= #(HALF + starts[s]) 1'b0;
                RST_N <= #(HALF + starts[s] + widths[w]) 1'b1;
                cycle(19);
                sleep();
            end
    endtask

    task automatic stopped_clock();
        case_name = "CLK stopped high, sleep and release";
        wake(20);
        #HALF CLK = 1'b1;
        #100 SLEEP = 1'b1;
        #200 SLEEP = 1'b0;
        #500 CLK = 1'b0;
        cycle(18);

        case_name = "CLK stopped low, sleep and release";
        #100 SLEEP = 1'b1;
        #200 SLEEP = 1'b0;
        #500;
        cycle(18);

        case_name = "CLK stops high on the edge that SLEEP rises";
        #HALF CLK = 1'b1;
        SLEEP = 1'b1;
        #500 SLEEP = 1'b0;
        #500 CLK = 1'b0;
        cycle(18);

        case_name = "SLEEP rises on the edge at which CLK stops high";
        #HALF SLEEP = 1'b1;
        CLK = 1'b1;
        #500 SLEEP = 1'b0;
        #500 CLK = 1'b0;
        cycle(18);

        case_name = "CLK stops low on the edge that SLEEP rises";
        #HALF CLK = 1'b1;
        #HALF CLK = 1'b0;
        SLEEP = 1'b1;
        #500 SLEEP = 1'b0;
        #500;
        cycle(18);

        case_name = "CLK stops low after SLEEP rises in the high phase";
        #HALF CLK = 1'b1;
        #(HALF / 2) SLEEP = 1'b1;
        #(HALF / 2) CLK = 1'b0;
        #500 SLEEP = 1'b0;
        #500;
        cycle(18);

        case_name = "CLK stops high on the edge that RST_N falls";
        #HALF CLK = 1'b1;
        RST_N = 1'b0;
        #500 RST_N = 1'b1;
        #500 CLK = 1'b0;
        cycle(18);

        case_name = "CLK stops low on the edge that RST_N falls";
        #HALF CLK = 1'b1;
        #HALF CLK = 1'b0;
        RST_N = 1'b0;
        #500 RST_N = 1'b1;
        #500;
        cycle(18);

        case_name = "CLK pulses in sleep, released with CLK high";
        #100 SLEEP = 1'b1;
        #100 CLK = 1'b1;
        #100 CLK = 1'b0;
        #100 CLK = 1'b1;
        #100 SLEEP = 1'b0;
        #500 CLK = 1'b0;
        cycle(18);
        sleep();
    endtask

    task automatic rewake();
        for (int count = 1; count <= READY_CLOCK + 1; count++) begin
            case_name = $sformatf("sleep after %0d clocks and wake again", count);
            wake(count);
            SLEEP <= #(HALF / 2) 1'b1;
            cycle(1);
        end
        case_name = "wake after the repeated sleeps";
        wake(18);
        sleep();
    endtask

    // Fixed seed. Events fall on whole picoseconds away from the clock edges, because a
    // release on the very edge is a race that neither the model nor the sequencer resolves.
    int seed = 1;

    function automatic int pick(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic int off_edge(int picoseconds);
        return picoseconds % 25000 == 0 ? picoseconds + 1 : picoseconds;
    endfunction

    function automatic realtime inside_period();
        return off_edge(1 + pick(49999)) * EDGE_STEP;
    endfunction

    task automatic random_steps(int count);
        int start, width;
        realtime length;
        case_name = "random";
        repeat (count) begin
            case (pick(6))
                0: cycle(1 + pick(20));
                1: begin
                    SLEEP <= #(inside_period()) ~SLEEP;
                    cycle(1);
                end
                2: begin
                    RST_N <= #(inside_period()) ~RST_N;
                    cycle(1);
                end
                3: begin
                    start = off_edge(1 + pick(49999));
                    width = off_edge(start + 1 + pick(49999)) - start;
                    if (pick(2)) begin
                        SLEEP <= #(start * EDGE_STEP) 1'b1;
                        SLEEP <= #((start + width) * EDGE_STEP) 1'b0;
                    end else begin
                        RST_N <= #(start * EDGE_STEP) 1'b0;
                        RST_N <= #((start + width) * EDGE_STEP) 1'b1;
                    end
                    cycle(2);
                end
                4: begin
                    length = 1.0 + pick(500);
                    SLEEP <= #(length / 2) ~SLEEP;
                    #(length);
                end
                5: begin
                    length = 1.0 + pick(500);
                    #HALF CLK = 1'b1;
                    RST_N <= #(length / 2) ~RST_N;
                    #(length) CLK = 1'b0;
                end
            endcase
        end
        SLEEP <= #(HALF / 2) 1'b0;
        RST_N <= #(HALF / 2) 1'b1;
        cycle(18);
    endtask

    initial begin
        #1 CLK = 1'b0;
        RST_N = 1'b0;
        SLEEP = 1'b1;
        #(PERIOD - 1) RST_N <= #(HALF / 2) 1'b1;
        cycle(2);

        full_sequence();
        release_phases();
        sleep_phases();
        reset_phases();
        reset_with_sleep();
        short_pulses();
        stopped_clock();
        rewake();
        random_steps(400);

        #10 $display("summary: checks=%0d failures=%0d", checks, failures);
        $finish(0);
    end

endmodule
