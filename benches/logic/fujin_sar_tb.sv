// fujin_sar with a behavioural DAC, constant trim and comparator, self-checking

`timescale 1ns / 1ps

module fujin_sar_tb;

    localparam real PERIOD = 100.0;
    localparam int DONE_EDGE = 14;
    localparam int TIE_RISE_EDGE = 3;
    localparam int TIE_FALL_EDGE = 7;
    localparam int CONSTANT_DECISIONS = 4;
    localparam int DECISIONS = 10;
    localparam int SAMPLES = 200;
    localparam real DONE_LIMIT = 1500.0;

    // Model figures, in mV at the comparator input
    real lsb_mv, comparator_sigma_mv, noise_rms_mv, replica_sigma_mv;
    real constant_lsb_mv, follower_sigma_mv;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic [3:0] ccode;
    logic       done, pre_en, strobe, tie;

    fujin_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    int checks, failures;
    int noisy_searches, off_rounded;
    realtime latest_delay;
    string latest_case = "none";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic finish();
        $display("%0d of %0d searches with noise ended off the rounded code", off_rounded,
                 noisy_searches);
        $display("latest done %0.1f ns after the reset release, in case %s", latest_delay,
                 latest_case);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Comparator, DAC and constant trim
    // While tie is high both followers sit on one collector, so the comparator sees only the
    // follower and comparator offsets and the constant trim. Each ccode unit is steered to
    // one side or the other, so one ccode step moves the input by constant_lsb_mv. While tie
    // is low the DAC's code against the replica offset adds to that, with the half unit on
    // until done. Every strobe draws fresh noise. A stuck comparator ignores all of that.
    real replica_mv, comparator_mv, follower_mv;
    bit noisy;
    int stuck = -1;
    int noise_seed = 11;
    real noise_mv [0:63];
    bit tie_at_strobe [0:63];
    int strobes, unpowered_strobes, unknown_strobes;

    function automatic real constant_input_mv(input int constant_code, input bit tied);
        return follower_mv + comparator_mv + (2.0 * constant_code - 15.0) * constant_lsb_mv / 2.0
               + (tied ? -0.25 : 0.25) * constant_lsb_mv;
    endfunction

    function automatic real trim_input_mv(input int trim_code, input int constant_code,
                                          input bit half_unit);
        return lsb_mv * (trim_code - 32.0 - (half_unit ? 0.5 : 0.0)) - replica_mv
               + constant_input_mv(constant_code, 1'b0);
    endfunction

    function automatic real comparator_input_mv();
        return tie ? constant_input_mv(ccode, 1'b1) : trim_input_mv(code, ccode, !done);
    endfunction

    always @(posedge strobe) begin : comparator
        real noise, input_mv;
        noise = noisy ? $dist_normal(noise_seed, 0, int'(noise_rms_mv * 1e6)) * 1e-6 : 0.0;
        if (strobes < 64) begin
            noise_mv[strobes] = noise;
            tie_at_strobe[strobes] = tie;
        end
        strobes++;
        if (pre_en !== 1'b1)
            unpowered_strobes++;
        if ((^{code, ccode, done, tie}) === 1'bx)
            unknown_strobes++;
        input_mv = comparator_input_mv() + noise;
        #1 cmp = (stuck >= 0) ? stuck[0] : (input_mv > 0.0);
    end

    // Codes frozen while done
    realtime last_code_change;
    bit monitoring;

    always @(code or ccode) begin
        last_code_change = $realtime;
        if (monitoring)
            check(done !== 1'b1, $sformatf("code %0d ccode %0d moved while done was high", code,
                                           ccode));
    end

    always @(posedge done) begin : done_after_code
        realtime rise;
        rise = $realtime;
        #1 if (monitoring) begin
            check(last_code_change <= rise - PERIOD / 2,
                  $sformatf("a code moved %0.1f ns before done rose", rise - last_code_change));
            check(tie === 1'b0, "tie high when done rose");
        end
    end

    // Rising clk edges from the reset release to done
    int clock_edges, release_edge, done_edge;
    realtime released, done_rise, clock_rise;

    always @(posedge clk) begin
        clock_edges++;
        clock_rise = $realtime;
    end

    always @(posedge done) begin
        done_rise = $realtime;
        done_edge = clock_edges - release_edge;
    end

    // tie
    // tie drives analog switches, so it may move only on a rising clk edge, once at a time.
    int tie_rises, tie_falls, tie_rise_edge, tie_fall_edge;
    realtime tie_change;

    always @(tie) begin
        if (monitoring) begin
            check(tie === 1'b0 || tie === 1'b1, "tie unknown");
            check($realtime == clock_rise && clk === 1'b1,
                  $sformatf("tie moved %0.1f ns after a rising clk edge", $realtime - clock_rise));
            check($realtime != tie_change, "tie moved twice in one step");
            check(done !== 1'b1 || tie === 1'b0, "tie rose while done was high");
        end
        tie_change = $realtime;
        if (tie === 1'b1) begin
            tie_rises++;
            tie_rise_edge = clock_edges - release_edge;
        end else if (tie === 1'b0) begin
            tie_falls++;
            tie_fall_edge = clock_edges - release_edge;
        end
    end

    // Register clock pulses
    // A pulse shorter than the clock's high phase would be a glitch of the gate.
    int register_edges;
    realtime register_rise;

    always @(posedge dut.register_clk) begin
        register_edges++;
        register_rise = $realtime;
    end

    always @(negedge dut.register_clk)
        if (monitoring)
            check($realtime - register_rise == PERIOD / 2,
                  $sformatf("register clock pulse of %0.1f ns", $realtime - register_rise));

    // Expected codes
    // The ideal ccode is where the input crosses zero once tie has fallen. The constant
    // trim's half unit sits on the other side while tie is high, half a ccode step lower, so
    // the constant phase rounds to it, and the code phase rounds with the DAC's half unit.
    // Noise widens both.
    function automatic real ideal_constant();
        return 7.25 - (follower_mv + comparator_mv) / constant_lsb_mv;
    endfunction

    function automatic real ideal_code(input int constant_code);
        return 32.0 + (replica_mv - constant_input_mv(constant_code, 1'b0)) / lsb_mv;
    endfunction

    function automatic int rounded(input real ideal, input int top);
        real nearest;
        nearest = $floor(ideal + 0.5);
        return nearest < 0.0 ? 0 : nearest > top ? top : int'(nearest);
    endfunction

    // The same two searches on the noise that the comparator drew, one decision a bit
    int replayed_constant, replayed_code;

    task automatic replay();
        int decision;
        decision = 0;
        replayed_constant = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            replayed_constant |= 1 << bit_index;
            if (stuck >= 0 ? stuck == 1
                    : constant_input_mv(replayed_constant, 1'b1) + noise_mv[decision] > 0.0)
                replayed_constant &= ~(1 << bit_index);
            decision++;
        end
        replayed_code = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            replayed_code |= 1 << bit_index;
            if (stuck >= 0 ? stuck == 1
                    : trim_input_mv(replayed_code, replayed_constant, 1'b1) + noise_mv[decision] > 0.0)
                replayed_code &= ~(1 << bit_index);
            decision++;
        end
    endtask

    // Largest noise over a range of decisions, in mV
    function automatic real worst_noise_mv(input int first, input int last);
        real worst;
        worst = 0.0;
        for (int decision = first; decision <= last; decision++)
            if (noise_mv[decision] > worst || -noise_mv[decision] > worst)
                worst = noise_mv[decision] > 0.0 ? noise_mv[decision] : -noise_mv[decision];
        return worst;
    endfunction

    // Ideal codes beyond the range, in LSB from its ends
    real beyond [4] = '{0.51, 1.0, 8.0, 100.0};

    // Offsets that place the ideal codes
    // Each case draws a comparator offset, and a follower offset unless the ideal ccode is
    // given. planned_constant is the ccode that the noiseless constant phase will find.
    int offset_seed = 7;
    int planned_constant;

    function automatic real gaussian(input real sigma);
        return $dist_normal(offset_seed, 0, int'(sigma * 1e6)) * 1e-6;
    endfunction

    task automatic place_both(input real constant_ideal, input real ideal);
        comparator_mv = gaussian(comparator_sigma_mv);
        follower_mv = (7.25 - constant_ideal) * constant_lsb_mv - comparator_mv;
        planned_constant = rounded(ideal_constant(), 15);
        replica_mv = (ideal - 32.0) * lsb_mv + constant_input_mv(planned_constant, 1'b0);
    endtask

    task automatic place(input real ideal);
        comparator_mv = gaussian(comparator_sigma_mv);
        follower_mv = gaussian(follower_sigma_mv);
        planned_constant = rounded(ideal_constant(), 15);
        replica_mv = (ideal - 32.0) * lsb_mv + constant_input_mv(planned_constant, 1'b0);
    endtask

    // Sequences
    // Inputs change 20 ns before a rising clk edge, as in the whole-channel benches.
    task automatic before_edge();
        @(negedge clk);
        #(PERIOD / 2 - 20.0);
    endtask

    task automatic after_edge();
        @(posedge clk);
        #1;
    endtask

    // Reset over a number of rising edges, released a given time after the last
    task automatic hold_reset_until(input int edges, input real after_rise);
        before_edge();
        rst_n = 1'b0;
        repeat (edges) @(posedge clk);
        #(after_rise);
        rst_n = 1'b1;
        released = $realtime;
        release_edge = clock_edges;
        tie_rises = 0;
        tie_falls = 0;
        tie_rise_edge = -1;
        tie_fall_edge = -1;
    endtask

    task automatic hold_reset(input int edges);
        hold_reset_until(edges, PERIOD - 20.0);
    endtask

    // Rising edges after a release until done, 0 if done never rose
    task automatic await_done(output int edges);
        edges = 0;
        for (int edge_count = 1; edge_count <= 3 * DONE_EDGE; edge_count++) begin
            after_edge();
            if (done === 1'b1) begin
                edges = edge_count;
                break;
            end
        end
    endtask

    // tie over one search: high from the given rising edge after the release to the other,
    // and high at exactly the first strobes (a rise edge of 0 expects no tie at all)
    task automatic check_tie(input string name, input int rise_edge, input int fall_edge);
        int tied;
        if (rise_edge > 0)
            check(tie_rises == 1 && tie_falls == 1 && tie_rise_edge == rise_edge
                  && tie_fall_edge == fall_edge,
                  $sformatf("%s: tie rose %0d times, last on edge %0d, fell %0d times, last on edge %0d, expected edges %0d and %0d",
                            name, tie_rises, tie_rise_edge, tie_falls, tie_fall_edge, rise_edge,
                            fall_edge));
        else
            check(tie_rises == 0 && tie === 1'b0, $sformatf("%s: tie rose %0d times", name, tie_rises));
        tied = 0;
        for (int index = 0; index < strobes && index < 64; index++)
            if (tie_at_strobe[index] !== (index < fall_edge - rise_edge)) begin
                tied = -1;
                break;
            end
        check(tied == 0, $sformatf("%s: tie %b at strobe %0d", name,
                                   tie_at_strobe[strobes > 0 ? strobes - 1 : 0], strobes));
    endtask

    // The codes and outputs hold after done, the register clock stops, and no strobe comes,
    // even with the comparator output moving.
    task automatic check_frozen(input string name, input int final_code, input int final_constant);
        int edges_before, strobes_before;
        edges_before = register_edges;
        strobes_before = strobes;
        for (int cycle = 0; cycle < 20; cycle++) begin
            #(PERIOD / 2) cmp = ~cmp;
            check(strobe === 1'b0, $sformatf("%s: strobe in the low clk phase after done", name));
            after_edge();
            check(code === final_code[5:0] && ccode === final_constant[3:0] && done === 1'b1
                  && pre_en === 1'b0 && tie === 1'b0,
                  $sformatf("%s: code %0d ccode %0d done %b pre_en %b tie %b after done", name,
                            code, ccode, done, pre_en, tie));
        end
        check(register_edges == edges_before,
              $sformatf("%s: %0d register clock edges after done", name, register_edges - edges_before));
        check(strobes == strobes_before,
              $sformatf("%s: %0d strobes after done", name, strobes - strobes_before));
    endtask

    // One search from reset, checked against the replay, the noise bounds and expected codes
    // (an expected code below 0 takes the replay alone).
    task automatic search(input string name, input int expected, input int expected_constant);
        int edges, final_code, final_constant;
        real ideal, constant_ideal, code_noise, constant_noise;
        hold_reset(4);
        strobes = 0;
        unpowered_strobes = 0;
        unknown_strobes = 0;
        check(code === 6'd32 && ccode === 4'd8 && done === 1'b0 && pre_en === 1'b0
              && strobe === 1'b0 && tie === 1'b0,
              $sformatf("%s: code %0d ccode %0d done %b pre_en %b strobe %b tie %b at reset release",
                        name, code, ccode, done, pre_en, strobe, tie));
        await_done(edges);
        check(edges == DONE_EDGE, $sformatf("%s: done rose on edge %0d", name, edges));
        check(strobes == DECISIONS, $sformatf("%s: %0d strobes", name, strobes));
        check(unpowered_strobes == 0 && unknown_strobes == 0,
              $sformatf("%s: %0d strobes without pre_en, %0d with unknown inputs", name,
                        unpowered_strobes, unknown_strobes));
        check_tie(name, TIE_RISE_EDGE, TIE_FALL_EDGE);

        final_code = code;
        final_constant = ccode;
        replay();
        check(final_constant == replayed_constant && final_code == replayed_code,
              $sformatf("%s: ccode %0d code %0d, replay %0d and %0d", name, final_constant,
                        final_code, replayed_constant, replayed_code));

        constant_ideal = ideal_constant();
        constant_noise = worst_noise_mv(0, CONSTANT_DECISIONS - 1) / constant_lsb_mv;
        check(stuck >= 0
              || (final_constant <= constant_ideal + 0.5 + constant_noise || final_constant == 0)
              && (final_constant > constant_ideal - 0.5 - constant_noise || final_constant == 15),
              $sformatf("%s: ccode %0d for ideal %f with %f LSB noise", name, final_constant,
                        constant_ideal, constant_noise));
        ideal = ideal_code(final_constant);
        code_noise = worst_noise_mv(CONSTANT_DECISIONS, DECISIONS - 1) / lsb_mv;
        check(stuck >= 0
              || (final_code <= ideal + 0.5 + code_noise || final_code == 0)
              && (final_code > ideal - 0.5 - code_noise || final_code == 63),
              $sformatf("%s: code %0d for ideal %f with %f LSB noise", name, final_code, ideal,
                        code_noise));
        noisy_searches += noisy;
        off_rounded += noisy && final_code != rounded(ideal, 63);
        if (expected_constant >= 0)
            check(final_constant == expected_constant,
                  $sformatf("%s: ccode %0d, expected %0d", name, final_constant, expected_constant));
        if (expected >= 0)
            check(final_code == expected,
                  $sformatf("%s: code %0d, expected %0d", name, final_code, expected));
        check_frozen(name, final_code, final_constant);
    endtask

    // Calibration with cal_en falling
    // cal_en falls 20 ns before the given rising edge after the release (0: low through the
    // reset, below 0: never). The synchroniser takes two edges, so the register sees the fall on
    // edge fall_edge + 2. While a trial is left, up to edge 13, the search is abandoned there,
    // both codes return to mid-scale, tie falls, and done rises one edge later. Edges 4 to 7
    // decide ccode and 8 to 13 code. A later fall leaves the result.
    real release_phases [14] = '{0.5, 1.0, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0,
                                 90.0, 95.0, 99.5};

    task automatic calibrate(input string name, input int fall_edge, input real after_rise,
                             input int target);
        bit abandoned;
        int abandon_edge, expected_edge, expected_code, expected_constant, expected_strobes;
        realtime delay;
        abandoned = fall_edge >= 0 && fall_edge <= DONE_EDGE - 3;
        abandon_edge = abandoned ? (fall_edge > 1 ? fall_edge : 1) + 2 : DONE_EDGE;
        expected_edge = abandoned ? abandon_edge + 1 : DONE_EDGE;
        expected_strobes = abandoned ? abandon_edge - TIE_RISE_EDGE : DECISIONS;

        place(target);
        expected_code = abandoned ? 32 : target;
        expected_constant = abandoned ? 8 : planned_constant;
        strobes = 0;
        unpowered_strobes = 0;
        unknown_strobes = 0;
        if (fall_edge == 0) begin
            before_edge();
            cal_en = 1'b0;
        end
        hold_reset_until(4, after_rise);
        if (fall_edge == 1) begin
            if (after_rise < PERIOD - 20.0)
                #(PERIOD - 20.0 - after_rise);
            cal_en = 1'b0;
        end else if (fall_edge > 1) begin
            repeat (fall_edge - 1) @(posedge clk);
            #(PERIOD - 20.0);
            cal_en = 1'b0;
        end

        for (int cycle = 0; cycle < 3 * DONE_EDGE && done !== 1'b1; cycle++)
            after_edge();
        check(done === 1'b1 && done_edge == expected_edge,
              $sformatf("%s: done %b on edge %0d, expected edge %0d", name, done, done_edge,
                        expected_edge));
        check(code === expected_code[5:0] && ccode === expected_constant[3:0],
              $sformatf("%s: code %0d ccode %0d, expected %0d and %0d", name, code, ccode,
                        expected_code, expected_constant));
        check(pre_en === 1'b0 && strobe === 1'b0,
              $sformatf("%s: pre_en %b strobe %b after done", name, pre_en, strobe));
        check(strobes == expected_strobes && unpowered_strobes == 0 && unknown_strobes == 0,
              $sformatf("%s: %0d strobes (%0d expected), %0d without pre_en, %0d with unknown inputs",
                        name, strobes, expected_strobes, unpowered_strobes, unknown_strobes));
        if (abandon_edge > TIE_RISE_EDGE)
            check_tie(name, TIE_RISE_EDGE,
                      abandon_edge < TIE_FALL_EDGE ? abandon_edge : TIE_FALL_EDGE);
        else
            check_tie(name, 0, 0);

        delay = done_rise - released;
        check(delay <= DONE_LIMIT,
              $sformatf("%s: done %0.1f ns after the reset release", name, delay));
        if (delay > latest_delay) begin
            latest_delay = delay;
            latest_case = name;
        end

        // cal_en moving after done changes nothing.
        check_frozen(name, expected_code, expected_constant);
        before_edge();
        cal_en = ~cal_en;
        check_frozen({name, ", cal_en toggled after done"}, expected_code, expected_constant);
        before_edge();
        cal_en = 1'b1;
    endtask

    // Figures
    task automatic read_figures();
        bit found;
        found = $value$plusargs("lsb_mv=%f", lsb_mv);
        found &= $value$plusargs("comparator_offset_sigma_mv=%f", comparator_sigma_mv);
        found &= $value$plusargs("decision_noise_rms_mv=%f", noise_rms_mv);
        found &= $value$plusargs("replica_offset_sigma_mv=%f", replica_sigma_mv);
        found &= $value$plusargs("constant_lsb_mv=%f", constant_lsb_mv);
        found &= $value$plusargs("follower_offset_sigma_mv=%f", follower_sigma_mv);
        check(found, "a model figure is missing from the plusargs");
        check(lsb_mv > 0.0 && comparator_sigma_mv >= 0.0 && noise_rms_mv >= 0.0
              && replica_sigma_mv >= 0.0 && constant_lsb_mv > 0.0 && follower_sigma_mv >= 0.0,
              "a model figure is out of range");
        if (failures > 0)
            finish();
        $display("figures: lsb %f mV, comparator offset %f mV, noise %f mV, replica offset %f mV, constant lsb %f mV, follower offset %f mV",
                 lsb_mv, comparator_sigma_mv, noise_rms_mv, replica_sigma_mv, constant_lsb_mv,
                 follower_sigma_mv);
    endtask

    // Watchdog
    // Every case is bounded in clock edges. This only catches a bench that hangs.
    initial begin
        #50ms;
        check(1'b0, "the bench did not finish");
        finish();
    end

    initial begin
        read_figures();
        monitoring = 1'b1;

        // Every ccode at its centre, and both sides of every boundary
        for (int target = 0; target < 16; target++) begin
            place_both(target, 40);
            search($sformatf("ccode centre %0d", target), 40, target);
        end
        for (int lower = 0; lower < 15; lower++) begin
            place_both(lower + 0.48, 24);
            search($sformatf("ccode below %0d", lower + 1), 24, lower);
            place_both(lower + 0.52, 24);
            search($sformatf("ccode above %0d", lower + 1), 24, lower + 1);
        end

        // ccode beyond its range, in ccode LSB from its ends
        foreach (beyond[index]) begin
            place_both(-beyond[index], 30);
            search($sformatf("ccode below range, ideal %f", ideal_constant()), 30, 0);
            place_both(16.0 + beyond[index], 30);
            search($sformatf("ccode above range, ideal %f", ideal_constant()), 30, 15);
        end

        // Every code at its centre, without and with noise
        for (int target = 0; target < 64; target++) begin
            place(target);
            noisy = 1'b0;
            search($sformatf("centre %0d", target), target, planned_constant);
            noisy = 1'b1;
            search($sformatf("centre %0d with noise", target), -1, -1);
        end
        noisy = 1'b0;

        // Both sides of every rounding boundary
        for (int lower = 0; lower < 63; lower++) begin
            place(lower + 0.49);
            search($sformatf("below %0d.5", lower), lower, planned_constant);
            place(lower + 0.51);
            search($sformatf("above %0d.5", lower), lower + 1, planned_constant);
        end

        // Beyond the range
        foreach (beyond[index]) begin
            place(-beyond[index]);
            search($sformatf("below range, ideal %f", ideal_code(planned_constant)), 0,
                   planned_constant);
            place(63.0 + beyond[index]);
            search($sformatf("above range, ideal %f", ideal_code(planned_constant)), 63,
                   planned_constant);
        end

        // Stuck comparator
        stuck = 0;
        search("comparator stuck at 0", 63, 15);
        stuck = 1;
        search("comparator stuck at 1", 0, 0);
        stuck = -1;

        // Offsets of the model
        noisy = 1'b1;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            comparator_mv = gaussian(comparator_sigma_mv);
            follower_mv = gaussian(follower_sigma_mv);
            replica_mv = gaussian(replica_sigma_mv);
            search($sformatf("sample %0d", sample), -1, -1);
        end
        noisy = 1'b0;

        // Reset during the search, in the high and in the low clk phase
        for (int edge_count = 1; edge_count < DONE_EDGE; edge_count++) begin
            for (int phase = 0; phase < 2; phase++) begin
                string name;
                int strobes_before;
                name = $sformatf("reset after edge %0d, %s phase", edge_count, phase ? "low" : "high");
                place(edge_count + 40);
                hold_reset(4);
                repeat (edge_count) @(posedge clk);
                #(phase ? 70.0 : 20.0);
                rst_n = 1'b0;
                #0.001;
                check(done === 1'b0 && pre_en === 1'b0,
                      $sformatf("%s: done %b pre_en %b", name, done, pre_en));
                repeat (3) @(posedge clk);
                #1;
                check(code === 6'd32 && ccode === 4'd8 && done === 1'b0 && tie === 1'b0,
                      $sformatf("%s: code %0d ccode %0d done %b tie %b after three edges", name,
                                code, ccode, done, tie));
                strobes_before = strobes;
                repeat (5) after_edge();
                check(strobes == strobes_before && code === 6'd32 && ccode === 4'd8
                      && done === 1'b0 && pre_en === 1'b0 && tie === 1'b0,
                      $sformatf("%s: strobes %0d code %0d ccode %0d done %b pre_en %b tie %b in reset",
                                name, strobes - strobes_before, code, ccode, done, pre_en, tie));
                place(edge_count);
                search({name, ", search after"}, edge_count, planned_constant);
            end
        end

        // Reset after done
        // done falls at once, and the codes hold until the synchronised reset reaches the register.
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            string name;
            int final_code, final_constant;
            name = $sformatf("reset after done, case %0d", edge_count);
            place_both(edge_count % 2 ? 3.5 * edge_count - 0.5 : 15.0 - 3.0 * edge_count, 50 - edge_count);
            search({name, ", search before"}, 50 - edge_count, planned_constant);
            final_code = code;
            final_constant = ccode;
            repeat (edge_count) @(posedge clk);
            #(edge_count % 2 ? 70.0 : 20.0);
            rst_n = 1'b0;
            #0.001;
            check(done === 1'b0 && code === final_code[5:0] && ccode === final_constant[3:0],
                  $sformatf("%s: done %b code %0d ccode %0d just after rst_n fell", name, done,
                            code, ccode));
            repeat (2) after_edge();
            check(code === final_code[5:0] && ccode === final_constant[3:0] && done === 1'b0
                  && tie === 1'b0,
                  $sformatf("%s: code %0d ccode %0d done %b tie %b after two edges", name, code,
                            ccode, done, tie));
            after_edge();
            check(code === 6'd32 && ccode === 4'd8 && done === 1'b0 && strobe === 1'b0
                  && tie === 1'b0,
                  $sformatf("%s: code %0d ccode %0d done %b tie %b after three edges", name, code,
                            ccode, done, tie));
            place(edge_count + 5);
            search({name, ", search after"}, edge_count + 5, planned_constant);
        end

        // cal_en low through the reset, and falling before each edge of both phases
        for (int fall_edge = 0; fall_edge <= DONE_EDGE; fall_edge++)
            calibrate($sformatf("cal_en falling before edge %0d", fall_edge), fall_edge,
                      PERIOD - 20.0, 20 + fall_edge);

        // Reset release at every clk phase, for the latest done
        foreach (release_phases[index]) begin
            real phase;
            phase = release_phases[index];
            calibrate($sformatf("cal_en high, released %0.1f ns after a rising edge", phase), -1,
                      phase, 45);
            calibrate($sformatf("cal_en low, released %0.1f ns after a rising edge", phase), 0,
                      phase, 45);
            calibrate($sformatf("cal_en falling before edge 4, released %0.1f ns after a rising edge",
                                phase), 4, phase, 45);
            calibrate($sformatf("cal_en falling before edge 9, released %0.1f ns after a rising edge",
                                phase), 9, phase, 45);
        end

        finish();
    end

endmodule
