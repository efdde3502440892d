// fujin_sar from power-up: outputs still unknown after the reset

`timescale 1ns / 1ps

module fujin_sar_reset_tb;

    localparam real PERIOD = 100.0;

    // The reset must span three rising clk edges: two for the synchroniser and one for
    // the register. Every input is driven from time 0 and every register starts at x.
    localparam int RESET_EDGES = 3;

    // One channel each with cal_en high, low, falling 20 ns before the fourth rising edge
    // after the release, which abandons the ccode phase on the sixth, and falling before the
    // ninth, which abandons the code phase on the eleventh.
    localparam int CHANNELS = 4;
    string channel_names [CHANNELS] = '{"cal_en high", "cal_en low", "cal_en falling in the ccode phase",
                                        "cal_en falling in the code phase"};
    localparam int OUTPUTS = 14;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic [CHANNELS-1:0] cal_en = 4'b1101;
    logic [CHANNELS-1:0] cmp = '0;
    logic [5:0]          code [CHANNELS];
    logic [3:0]          ccode [CHANNELS];
    logic [CHANNELS-1:0] done, pre_en, strobe, tie;

    always #(PERIOD / 2) clk = ~clk;

    // Any cmp will do: the test is about unknown levels, not codes.
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
        fujin_sar dut (
            .clk   (clk),
            .rst_n (rst_n),
            .cal_en(cal_en[channel]),
            .cmp   (cmp[channel]),
            .code  (code[channel]),
            .ccode (ccode[channel]),
            .done  (done[channel]),
            .pre_en(pre_en[channel]),
            .strobe(strobe[channel]),
            .tie   (tie[channel])
        );

        always @(posedge strobe[channel])
            #1 cmp[channel] = ~cmp[channel];
    end

    // Unknown outputs, each bit of each channel counted once
    logic [OUTPUTS-1:0] unknown [CHANNELS];
    string names [OUTPUTS] = '{"tie", "strobe", "pre_en", "done", "ccode[0]", "ccode[1]", "ccode[2]",
                               "ccode[3]", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]",
                               "code[5]"};

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            outputs = {code[channel], ccode[channel], done[channel], pre_en[channel],
                       strobe[channel], tie[channel]};
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown[channel][index] = 1'b1;
        end
    endtask

    initial begin
        int count;
        for (int channel = 0; channel < CHANNELS; channel++)
            unknown[channel] = '0;

        // both clk phases at the end of the reset
        repeat (RESET_EDGES) @(posedge clk);
        #1 sample();
        @(negedge clk);
        #1 sample();

        // release 20 ns before a rising edge, then the search and done in both phases
        #29 rst_n = 1'b1;
        for (int half = 0; half < 48; half++) begin
            if (half == 6)
                #29 cal_en[2] = 1'b0;
            if (half == 16)
                #29 cal_en[3] = 1'b0;
            @(clk);
            #1 sample();
        end

        count = 0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            for (int index = 0; index < OUTPUTS; index++)
                if (unknown[channel][index]) begin
                    $display("%s: %s still unknown after reset", channel_names[channel],
                             names[index]);
                    count++;
                end
        end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
