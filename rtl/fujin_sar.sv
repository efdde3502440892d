// This block trims the detector offset at start-up with a 6-bit binary search
// on the DAC code. Each trial bit is set on a rising edge, the comparator is
// strobed on the falling edge, and the next rising edge clears the bit if cmp
// reports a positive output. If cal_en is low at the release or falls before
// the last decision, the search is abandoned and the code returns to 100000.
// Either way done rises one edge after the last code change, and the register
// clock is then gated off, so the code stays frozen until the next reset.

// ngspice's Icarus bridge counts time in units of the precision, so keep it at 1 ps.
`timescale 1ns / 1ps

module fujin_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       pre_en,
    output logic       strobe
);

    logic reset_meta, reset_sync;
    logic enable_meta, enable_sync;
    logic register_clk;
    logic [5:0] trial;
    logic deciding;

    // Synchronisers on the free clock
    // The reset synchroniser has no asynchronous assert, so that the code holds
    // its value until the synchronised reset reaches the register.
    always_ff @(posedge clk) begin
        reset_meta <= rst_n;
        reset_sync <= reset_meta;
    end

    always_ff @(posedge clk) begin
        enable_meta <= cal_en;
        enable_sync <= enable_meta;
    end

    // Register clock gate
    // The gate opens while the synchronised reset is low as well, so a reset
    // always reaches the register even if done was never cleared.
    fujin_clock_gate register_gate (
        .clk      (clk),
        .enable   (~done | ~reset_sync),
        .gated_clk(register_clk)
    );

    // Search register
    always_ff @(posedge register_clk) begin
        if (!reset_sync) begin
            code     <= 6'b100000;
            trial    <= 6'b100000;
            deciding <= 1'b0;
        end else if (!enable_sync && trial != 6'b0) begin
            code     <= 6'b100000;
            trial    <= 6'b0;
            deciding <= 1'b0;
        end else if (deciding) begin
            code     <= (code & ~(trial & {6{cmp}})) | (trial >> 1);
            trial    <= trial >> 1;
            deciding <= trial[5:1] != 5'b0;
        end else begin
            deciding <= trial != 6'b0;
        end
    end

    // Done flag
    // trial reaches 0 on the edge of the last code change, whether the search
    // ended or was abandoned, so done never rises on an edge that moves the code.
    // done clears at once on rst_n so that a controller sees the reset before
    // the code starts to move. The release of that clear needs no recovery
    // check, because the synchronous reset holds done low for two more edges.
    always_ff @(posedge register_clk or negedge rst_n) begin
        if (!rst_n)
            done <= 1'b0;
        else if (!reset_sync)
            done <= 1'b0;
        else if (trial == 6'b0)
            done <= 1'b1;
    end

    // Comparator controls
    assign pre_en = rst_n & reset_sync & ~done;
    assign strobe = deciding & ~clk;

endmodule

// Latch-based clock gate, latch transparent while clk is low
module fujin_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
