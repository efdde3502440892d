// fujin_sar from power-up: outputs still unknown after the reset

`timescale 1ns / 1ps

module fujin_sar_reset_tb;

    localparam real PERIOD = 100.0;

    // The reset must span three rising clk edges: two for the synchroniser and one for
    // the register. Every input is driven from time 0 and every register starts at x.
    localparam int RESET_EDGES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       done, pre_en, strobe;

    fujin_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Any cmp will do: the test is about unknown levels, not codes.
    always @(posedge strobe)
        #1 cmp = ~cmp;

    // Unknown outputs, each bit counted once
    logic [8:0] unknown = '0;
    string names [9] = '{"strobe", "pre_en", "done", "code[0]", "code[1]", "code[2]", "code[3]",
                         "code[4]", "code[5]"};

    task automatic sample();
        logic [8:0] outputs;
        outputs = {code, done, pre_en, strobe};
        for (int index = 0; index < 9; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown[index] = 1'b1;
    endtask

    initial begin
        // both clk phases at the end of the reset
        repeat (RESET_EDGES) @(posedge clk);
        #1 sample();
        @(negedge clk);
        #1 sample();

        // release 20 ns before a rising edge, then the search and done in both phases
        #29 rst_n = 1'b1;
        repeat (40) begin
            @(clk);
            #1 sample();
        end

        for (int index = 0; index < 9; index++)
            if (unknown[index])
                $display("%s still unknown after reset", names[index]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
