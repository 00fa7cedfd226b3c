// Wake-up sequencer of the residue stage. SLEEP or RST_N clears every register at
// once through the asynchronous resets, so the stage goes to sleep even if CLK stops
// on the same edge. Only the release is synchronised: two flip-flops, then a count of
// clocks that enables the bias, then the ringamps and the CMFB, and finally READY once
// the common-mode loop has had time to settle.
module wake_sequencer #(
    parameter int unsigned AMP_COUNT   = 4,   // clocks of bias start-up after BIAS_EN
    parameter int unsigned READY_COUNT = 9    // clocks of CMFB settling after AMP_EN
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic BIAS_EN,
    output logic AMP_EN,
    output logic CM_PRESET,
    output logic READY
);

    localparam int unsigned LAST = AMP_COUNT + READY_COUNT - 1;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    logic clear_n;
    logic wake_meta;
    logic [WIDTH-1:0] count;

    assign clear_n = RST_N & ~SLEEP;

    // release synchroniser
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            wake_meta <= 1'b0;
            BIAS_EN   <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            BIAS_EN   <= wake_meta;
        end
    end

    // start-up count
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            count  <= '0;
            AMP_EN <= 1'b0;
            READY  <= 1'b0;
        end else if (BIAS_EN) begin
            if (count != WIDTH'(LAST))
                count <= count + 1'b1;
            AMP_EN <= AMP_EN | (count == WIDTH'(AMP_COUNT - 1));
            READY  <= READY | (count == WIDTH'(LAST));
        end
    end

    // integrator preset until the ringamps run
    assign CM_PRESET = ~AMP_EN;

endmodule
