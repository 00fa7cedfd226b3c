// Reset of the wake-up sequencer from power-up, with every input and flip-flop unknown.
`timescale 1ns / 1fs

module wake_sequencer_reset_tb;

    localparam realtime HALF = 25.0;

    logic CLK;
    logic RST_N;
    logic SLEEP;
    wire BIAS_EN, AMP_EN, CM_PRESET, READY;

    wake_sequencer dut (.*);

    int checks = 0;
    int unknown_outputs = 0;

    task automatic report(string name, logic value, string when);
        checks++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s = %b after %s at %0.3f ns", name, value, when, $realtime);
        end
    endtask

    task automatic check(string when);
        #1fs;
        report("BIAS_EN", BIAS_EN, when);
        report("AMP_EN", AMP_EN, when);
        report("CM_PRESET", CM_PRESET, when);
        report("READY", READY, when);
    endtask

    task automatic cycle(int count, string when);
        repeat (count) begin
            #HALF CLK = 1'b1;
            check({"rising CLK ", when});
            #HALF CLK = 1'b0;
            check({"falling CLK ", when});
        end
    endtask

    initial begin
        #10 RST_N = 1'b0;
        check("RST_N asserted, CLK and SLEEP unknown");
        #20 check("20 ns of RST_N, CLK and SLEEP unknown");

        CLK = 1'b0;
        check("CLK low in reset, SLEEP unknown");
        cycle(3, "in reset, SLEEP unknown");

        SLEEP = 1'b0;
        check("SLEEP low in reset");
        cycle(2, "in reset");

        #(HALF / 2) RST_N = 1'b1;
        check("RST_N released");
        #(HALF / 2);
        cycle(20, "after release");

        #10 $display("summary: checks=%0d unknown_outputs=%0d", checks, unknown_outputs);
        $finish(0);
    end

endmodule
