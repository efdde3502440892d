// fujin_sar with a behavioural DAC and comparator, self-checking

`timescale 1ns / 1ps

module fujin_sar_tb;

    localparam real PERIOD = 100.0;
    localparam int DONE_EDGE = 10;
    localparam int SAMPLES = 200;
    localparam real DONE_LIMIT = 1500.0;

    // Model figures, in mV at the comparator input
    real lsb_mv, comparator_sigma_mv, noise_rms_mv, replica_sigma_mv;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       done, pre_en, strobe;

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

    // Comparator and DAC
    // The comparator sees the DAC's code against the replica offset, with the half unit on
    // until done, its own offset, and fresh noise at every strobe. A stuck comparator
    // ignores all of that.
    real replica_mv, comparator_mv;
    bit noisy;
    int stuck = -1;
    int noise_seed = 11;
    real noise_mv [0:63];
    int strobes, unpowered_strobes, unknown_strobes;

    function automatic real comparator_input_mv();
        return lsb_mv * (code - 32.0 - (done ? 0.0 : 0.5)) - replica_mv + comparator_mv;
    endfunction

    always @(posedge strobe) begin : comparator
        real noise, input_mv;
        noise = noisy ? $dist_normal(noise_seed, 0, int'(noise_rms_mv * 1e6)) * 1e-6 : 0.0;
        if (strobes < 64)
            noise_mv[strobes] = noise;
        strobes++;
        if (pre_en !== 1'b1)
            unpowered_strobes++;
        if ((^{code, done}) === 1'bx)
            unknown_strobes++;
        input_mv = comparator_input_mv() + noise;
        #1 cmp = (stuck >= 0) ? stuck[0] : (input_mv > 0.0);
    end

    // Code frozen while done
    realtime last_code_change;
    bit monitoring;

    always @(code) begin
        last_code_change = $realtime;
        if (monitoring)
            check(done !== 1'b1, $sformatf("code moved to %0d while done was high", code));
    end

    always @(posedge done) begin : done_after_code
        realtime rise;
        rise = $realtime;
        #1 if (monitoring)
            check(last_code_change <= rise - PERIOD / 2,
                  $sformatf("code moved %0.1f ns before done rose", rise - last_code_change));
    end

    // Rising clk edges from the reset release to done
    int clock_edges, release_edge, done_edge;
    realtime released, done_rise;

    always @(posedge clk)
        clock_edges++;

    always @(posedge done) begin
        done_rise = $realtime;
        done_edge = clock_edges - release_edge;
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
    // The search keeps a trial code c while c - 0.5 stays below the ideal code plus the
    // decision's noise, so without noise it rounds to the nearest code.
    function automatic real ideal_code();
        return 32.0 + (replica_mv - comparator_mv) / lsb_mv;
    endfunction

    function automatic int rounded(input real ideal);
        real nearest;
        nearest = $floor(ideal + 0.5);
        return nearest < 0.0 ? 0 : nearest > 63.0 ? 63 : int'(nearest);
    endfunction

    // The same search on the noise that the comparator drew, one decision a bit
    function automatic int replayed();
        int trial_code, decision;
        trial_code = 0;
        decision = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial_code |= 1 << bit_index;
            if (stuck >= 0 ? stuck == 1
                    : lsb_mv * (trial_code - 32.5) - replica_mv + comparator_mv
                      + noise_mv[decision] > 0.0)
                trial_code &= ~(1 << bit_index);
            decision++;
        end
        return trial_code;
    endfunction

    // Largest noise of the search, in LSB
    function automatic real worst_noise_lsb();
        real worst;
        worst = 0.0;
        for (int decision = 0; decision < 6; decision++)
            if (noise_mv[decision] > worst || -noise_mv[decision] > worst)
                worst = noise_mv[decision] > 0.0 ? noise_mv[decision] : -noise_mv[decision];
        return worst / lsb_mv;
    endfunction

    // Ideal codes beyond the range, in LSB from its ends
    real beyond [4] = '{0.51, 1.0, 8.0, 100.0};

    // Offsets that place the ideal code, with a comparator offset drawn for each case
    int offset_seed = 7;

    function automatic real gaussian(input real sigma);
        return $dist_normal(offset_seed, 0, int'(sigma * 1e6)) * 1e-6;
    endfunction

    task automatic place(input real ideal);
        comparator_mv = gaussian(comparator_sigma_mv);
        replica_mv = (ideal - 32.0) * lsb_mv + comparator_mv;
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

    // The code and outputs hold after done, the register clock stops, and no strobe comes,
    // even with the comparator output moving.
    task automatic check_frozen(input string name, input int final_code);
        int edges_before, strobes_before;
        edges_before = register_edges;
        strobes_before = strobes;
        for (int cycle = 0; cycle < 20; cycle++) begin
            #(PERIOD / 2) cmp = ~cmp;
            check(strobe === 1'b0, $sformatf("%s: strobe in the low clk phase after done", name));
            after_edge();
            check(code === final_code[5:0] && done === 1'b1 && pre_en === 1'b0,
                  $sformatf("%s: code %0d done %b pre_en %b after done", name, code, done, pre_en));
        end
        check(register_edges == edges_before,
              $sformatf("%s: %0d register clock edges after done", name, register_edges - edges_before));
        check(strobes == strobes_before,
              $sformatf("%s: %0d strobes after done", name, strobes - strobes_before));
    endtask

    // One search from reset, checked against the replay, the noise bound and an expected code
    // (expected below 0 takes the replay alone).
    task automatic search(input string name, input int expected);
        int edges, final_code;
        real ideal, noise_lsb;
        hold_reset(4);
        strobes = 0;
        unpowered_strobes = 0;
        unknown_strobes = 0;
        check(code === 6'd32 && done === 1'b0 && pre_en === 1'b0 && strobe === 1'b0,
              $sformatf("%s: code %0d done %b pre_en %b strobe %b at reset release", name, code,
                        done, pre_en, strobe));
        await_done(edges);
        check(edges == DONE_EDGE, $sformatf("%s: done rose on edge %0d", name, edges));
        check(strobes == 6, $sformatf("%s: %0d strobes", name, strobes));
        check(unpowered_strobes == 0 && unknown_strobes == 0,
              $sformatf("%s: %0d strobes without pre_en, %0d with unknown inputs", name,
                        unpowered_strobes, unknown_strobes));

        final_code = code;
        ideal = ideal_code();
        noise_lsb = worst_noise_lsb();
        check(final_code == replayed(),
              $sformatf("%s: code %0d, replay %0d", name, final_code, replayed()));
        check(stuck >= 0
              || (final_code <= ideal + 0.5 + noise_lsb || final_code == 0)
              && (final_code > ideal - 0.5 - noise_lsb || final_code == 63),
              $sformatf("%s: code %0d for ideal %f with %f LSB noise", name, final_code, ideal,
                        noise_lsb));
        noisy_searches += noisy;
        off_rounded += noisy && final_code != rounded(ideal);
        if (expected >= 0)
            check(final_code == expected,
                  $sformatf("%s: code %0d, expected %0d", name, final_code, expected));
        check_frozen(name, final_code);
    endtask

    // Calibration with cal_en falling
    // cal_en falls 20 ns before the given rising edge after the release (0: low through the
    // reset, below 0: never). The synchroniser takes two edges, so the register sees the fall on
    // edge fall_edge + 2. While a trial is left, up to edge 9, the search is abandoned there and
    // the code returns to 100000, and done rises one edge later. A later fall leaves the result.
    real release_phases [14] = '{0.5, 1.0, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0,
                                 90.0, 95.0, 99.5};

    task automatic calibrate(input string name, input int fall_edge, input real after_rise,
                             input int target);
        bit abandoned;
        int expected_edge, expected_code, expected_strobes;
        realtime delay;
        abandoned = fall_edge >= 0 && fall_edge <= DONE_EDGE - 3;
        expected_edge = abandoned ? (fall_edge > 1 ? fall_edge : 1) + 3 : DONE_EDGE;
        expected_code = abandoned ? 32 : target;
        expected_strobes = abandoned ? (fall_edge > 1 ? fall_edge - 1 : 0) : 6;

        place(target);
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
        check(code === expected_code[5:0],
              $sformatf("%s: code %0d, expected %0d", name, code, expected_code));
        check(pre_en === 1'b0 && strobe === 1'b0,
              $sformatf("%s: pre_en %b strobe %b after done", name, pre_en, strobe));
        check(strobes == expected_strobes && unpowered_strobes == 0 && unknown_strobes == 0,
              $sformatf("%s: %0d strobes (%0d expected), %0d without pre_en, %0d with unknown inputs",
                        name, strobes, expected_strobes, unpowered_strobes, unknown_strobes));

        delay = done_rise - released;
        check(delay <= DONE_LIMIT,
              $sformatf("%s: done %0.1f ns after the reset release", name, delay));
        if (delay > latest_delay) begin
            latest_delay = delay;
            latest_case = name;
        end

        // cal_en moving after done changes nothing.
        check_frozen(name, expected_code);
        before_edge();
        cal_en = ~cal_en;
        check_frozen({name, ", cal_en toggled after done"}, expected_code);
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
        check(found, "a model figure is missing from the plusargs");
        check(lsb_mv > 0.0 && comparator_sigma_mv >= 0.0 && noise_rms_mv >= 0.0
              && replica_sigma_mv >= 0.0, "a model figure is out of range");
        if (failures > 0)
            finish();
        $display("figures: lsb %f mV, comparator offset %f mV, noise %f mV, replica offset %f mV",
                 lsb_mv, comparator_sigma_mv, noise_rms_mv, replica_sigma_mv);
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

        // Every code at its centre, without and with noise
        for (int target = 0; target < 64; target++) begin
            place(target);
            noisy = 1'b0;
            search($sformatf("centre %0d", target), target);
            noisy = 1'b1;
            search($sformatf("centre %0d with noise", target), -1);
        end
        noisy = 1'b0;

        // Both sides of every rounding boundary
        for (int lower = 0; lower < 63; lower++) begin
            place(lower + 0.49);
            search($sformatf("below %0d.5", lower), lower);
            place(lower + 0.51);
            search($sformatf("above %0d.5", lower), lower + 1);
        end

        // Beyond the range
        foreach (beyond[index]) begin
            place(-beyond[index]);
            search($sformatf("below range, ideal %f", ideal_code()), 0);
            place(63.0 + beyond[index]);
            search($sformatf("above range, ideal %f", ideal_code()), 63);
        end

        // Stuck comparator
        stuck = 0;
        search("comparator stuck at 0", 63);
        stuck = 1;
        search("comparator stuck at 1", 0);
        stuck = -1;

        // Replica offsets of the model
        noisy = 1'b1;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            comparator_mv = gaussian(comparator_sigma_mv);
            replica_mv = gaussian(replica_sigma_mv);
            search($sformatf("sample %0d", sample), -1);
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
                check(code === 6'd32 && done === 1'b0,
                      $sformatf("%s: code %0d done %b after three edges", name, code, done));
                strobes_before = strobes;
                repeat (5) after_edge();
                check(strobes == strobes_before && code === 6'd32 && done === 1'b0 && pre_en === 1'b0,
                      $sformatf("%s: strobes %0d code %0d done %b pre_en %b in reset", name,
                                strobes - strobes_before, code, done, pre_en));
                place(edge_count);
                search({name, ", search after"}, edge_count);
            end
        end

        // Reset after done
        // done falls at once, and the code holds until the synchronised reset reaches the register.
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            string name;
            int final_code;
            name = $sformatf("reset after done, case %0d", edge_count);
            place(50 - edge_count);
            search({name, ", search before"}, 50 - edge_count);
            final_code = code;
            repeat (edge_count) @(posedge clk);
            #(edge_count % 2 ? 70.0 : 20.0);
            rst_n = 1'b0;
            #0.001;
            check(done === 1'b0 && code === final_code[5:0],
                  $sformatf("%s: done %b code %0d just after rst_n fell", name, done, code));
            repeat (2) after_edge();
            check(code === final_code[5:0] && done === 1'b0,
                  $sformatf("%s: code %0d done %b after two edges", name, code, done));
            after_edge();
            check(code === 6'd32 && done === 1'b0 && strobe === 1'b0,
                  $sformatf("%s: code %0d done %b after three edges", name, code, done));
            place(edge_count + 5);
            search({name, ", search after"}, edge_count + 5);
        end

        // cal_en low through the reset, and falling before each edge of the search
        for (int fall_edge = 0; fall_edge <= 10; fall_edge++)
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
            calibrate($sformatf("cal_en falling before edge 7, released %0.1f ns after a rising edge",
                                phase), 7, phase, 45);
        end

        finish();
    end

endmodule
