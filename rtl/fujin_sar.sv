// This block trims the detector offset at start-up in two binary searches.
// While tie holds both follower gates on one collector, four decisions set the
// constant trim ccode against the follower and comparator offsets, then tie
// falls and six decisions set the PTAT trim code. Each trial bit is set on a
// rising edge, the comparator is strobed on the falling edge, and the next
// rising edge clears the bit if cmp is high. done rises one edge after the last
// code change, or after cal_en low has abandoned the search and returned both
// codes to mid-scale, and the register clock is then gated off until reset.

// ngspice's Icarus bridge counts time in units of the precision, so keep it at 1 ps.
`timescale 1ns / 1ps

module fujin_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic [3:0] ccode,
    output logic       done,
    output logic       pre_en,
    output logic       strobe,
    output logic       tie
);

    logic reset_meta, reset_sync;
    logic enable_meta, enable_sync;
    logic register_clk;
    logic [5:0] trial;
    logic [3:0] constant_trial;
    logic deciding;

    // Synchronisers on the free clock
    // The reset synchroniser has no asynchronous assert, so that the codes hold
    // their value until the synchronised reset reaches the register.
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
    // trial holds 100000 through the constant phase, so code's first trial is
    // already applied when tie falls, and trial alone tells a search still
    // running in either phase. tie has its own flop because it drives analog
    // switches, and a decode of the trial bits could glitch.
    always_ff @(posedge register_clk) begin
        if (!reset_sync) begin
            code           <= 6'b100000;
            ccode          <= 4'b1000;
            trial          <= 6'b100000;
            constant_trial <= 4'b1000;
            deciding       <= 1'b0;
            tie            <= 1'b0;
        end else if (!enable_sync && trial != 6'b0) begin
            code           <= 6'b100000;
            ccode          <= 4'b1000;
            trial          <= 6'b0;
            constant_trial <= 4'b0;
            deciding       <= 1'b0;
            tie            <= 1'b0;
        end else if (deciding && constant_trial != 4'b0) begin
            ccode          <= (ccode & ~(constant_trial & {4{cmp}})) | (constant_trial >> 1);
            constant_trial <= constant_trial >> 1;
            tie            <= constant_trial[3:1] != 3'b0;
        end else if (deciding) begin
            code     <= (code & ~(trial & {6{cmp}})) | (trial >> 1);
            trial    <= trial >> 1;
            deciding <= trial[5:1] != 5'b0;
        end else begin
            deciding <= trial != 6'b0;
            tie      <= constant_trial != 4'b0;
        end
    end

    // Done flag
    // trial reaches 0 on the edge of the last code change, whether the search
    // ended or was abandoned, so done never rises on an edge that moves a code.
    // done clears at once on rst_n so that a controller sees the reset before
    // the codes start to move. The release of that clear needs no recovery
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
