`timescale 1ps/1fs

module gavia_logic_bench;

    localparam real TICK   = 1562.5;
    localparam real PERIOD = 20 * TICK;
    localparam real DITHER = 0.0;

    // a drift of the full span in 8192 clocks (256 us) moves the ideal code one
    // step every 7 us, against at most 4.2 us for a move of the tracking
    localparam int DRIFT_CLOCKS = 8192;
    localparam int CHECK_CLOCKS = 64;

    `include "gavia_bench_pins.svh"
    `include "gavia_models.svh"

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic bit near(input realtime interval, input real expected);
        return interval > expected - 50 && interval < expected + 50;
    endfunction

    // window checks on every period after release. ckq_rise marks tick 0 of every
    // period from the counter's own clock (ck_all), since ckq stops in reset periods
    realtime ckq_rise, w1_rise;
    always @(posedge dut.phases.ck_all) ckq_rise = $realtime;
    always @(posedge w1) begin
        w1_rise = $realtime;
        check(!irst, "w1 pulsed while irst is asserted");
        check(ckq, "w1 opens without ckq");
        check(near($realtime - ckq_rise, 2 * TICK), "w1 does not open 0.10T after ckq");
    end

    // ckq pulses exactly in the periods whose windows open
    int ckq_pulses = 0;
    always @(posedge ckq) begin
        ckq_pulses++;
        #1 check(near($realtime - ckq_rise, 0), "ckq rises off tick 0");
        #(2.5 * TICK - 1);
        if (rst_n) check(w1, "ckq pulses in a period whose windows stay shut");
    end
    always @(negedge w1) if (rst_n) check(near($realtime - w1_rise, 13 * TICK), "w1 is not 0.65T wide");
    always @(negedge w2) if (rst_n) check(near($realtime - w1_rise, 15 * TICK), "w2 does not close 0.85T after ckq");
    always @(posedge dclk) if (rst_n && !irst) check(near($realtime - ckq_rise, 10 * TICK), "dclk does not rise at 0.50T");
    always @(posedge chg) check(!crst, "chg and crst overlap");
    always @(posedge crst) check(!chg, "crst and chg overlap");

    // dout follows the thermometer sampled at dclk
    logic [1:0] expected_dout;
    bit         dout_expected;
    always @(posedge dclk) begin
        expected_dout = thermometer[2] + thermometer[1] + thermometer[0];
        dout_expected = dut.control.local_rst_n;
        #100;
        if (dout_expected && dut.control.local_rst_n) check(dout == expected_dout, "dout is not the count of thermometer ones");
    end

    // replica activity, counted for the rate and idle checks
    int chg_count = 0;
    int crst_count = 0;
    int ckc_count = 0;
    int replica_code_count = 0;
    bit code_moved_in_charge = 0;
    always @(posedge chg) chg_count++;
    always @(posedge crst) crst_count++;
    always @(replica_trim) if (rst_n && dut.control.local_rst_n) begin
        replica_code_count++;
        if (chg || !crst) code_moved_in_charge = 1;
    end

    function automatic int replica_events();
        return chg_count + crst_count + ckc_count + replica_code_count;
    endfunction

    // the comparator clock pulses like ckq, only in the period after a charge,
    // 2 clocks apart within a check and while acquiring, and 62 clocks apart in steady tracking
    realtime chg_fall, ckc_rise;
    bit      ckc_fresh = 1;
    bit      steady_seen = 0;
    int      ckc_since_move = 0;
    int      ckc_before_steady = 0;
    always @(negedge chg) chg_fall = $realtime;
    always @(posedge ckc) begin
        int gap;
        ckc_count++;
        check(near($realtime - chg_fall, 3 * TICK), "ckc pulses without a charge in the period before");
        gap = $rtoi(($realtime - ckc_rise) / PERIOD + 0.5);
        if (!ckc_fresh) check(gap == 2 || gap == CHECK_CLOCKS - 2, $sformatf("ckc pulses %0d clocks apart", gap));
        if (!ckc_fresh && gap == CHECK_CLOCKS - 2 && !steady_seen) begin
            steady_seen = 1;
            ckc_before_steady = ckc_since_move;
        end
        ckc_fresh = 0;
        ckc_rise = $realtime;
        ckc_since_move++;
        #1 check(dut.phases.ck_all, "ckc rises off the counter's clock");
    end
    always @(negedge ckc) if (rst_n) check(near($realtime - ckc_rise, 10 * TICK), "ckc is not 0.50T wide");

    // bank lines: never both high, neither high for exactly one tick, and
    // changed only at ticks 18 and 19, with every window and the charge closed
    bit      [5:0] in_gap = '0;
    realtime gap_began [6];
    always @(trim_connect, trim_park) if (rst_n && dut.phases.running) begin
        int tick;
        tick = $rtoi(($realtime - ckq_rise) / TICK + 0.5);
        check(tick == 18 || tick == 19, $sformatf("bank lines change at tick %0d", tick));
        check(!w1 && !w2 && !chg, "bank lines change in a window or a charge");
        check((trim_connect & trim_park) == 6'd0, "connect and park both high");
        for (int unit = 0; unit < 6; unit++) begin
            if (!trim_connect[unit] && !trim_park[unit] && !in_gap[unit]) begin
                in_gap[unit] = 1'b1;
                gap_began[unit] = $realtime;
            end else if ((trim_connect[unit] || trim_park[unit]) && in_gap[unit]) begin
                in_gap[unit] = 1'b0;
                check(near($realtime - gap_began[unit], TICK), $sformatf("unit %0d left open for more than a tick", unit));
            end
        end
    end

    // DAC1 cell pointer against a reference of the rotation. The reference takes ROT
    // through two stages at dclk and moves by the count of ones that W1 saw.
    function automatic int ones_of(input logic [2:0] lines);
        return lines[0] + lines[1] + lines[2];
    endfunction

    function automatic int pointer_of(input logic [2:0] lines);
        for (int element = 0; element < 3; element++)
            if (lines == 3'b001 << element) return element;
        return -1;
    endfunction

    int pointer_reference = 0;
    bit [1:0] rot_stages = '0;
    bit window_seen = 0;
    int window_ones = 0;
    int rotation_windows = 0;
    int rotation_moves = 0;
    int cell_uses [3] = '{0, 0, 0};

    always @(negedge rst_n) begin
        pointer_reference = 0;
        rot_stages = '0;
        window_seen = 0;
        cell_uses = '{0, 0, 0};
    end

    always @(posedge dclk) if (rst_n) rot_stages <= {rot_stages[0], rot};

    always @(posedge dut.phases.ck_all) begin
        #(17.5 * TICK);
        if (rst_n && dut.phases.running) begin
            if (!rot_stages[1]) begin
                pointer_reference = 0;
                cell_uses = '{0, 0, 0};
            end else if (window_seen) begin
                pointer_reference = (pointer_reference + window_ones) % 3;
            end
            window_seen = 0;
            check(rotation == 3'b001 << pointer_reference,
                  $sformatf("pointer %03b, reference %0d", rotation, pointer_reference));
        end
    end

    // each cell goes positive on line (cell - pointer) mod 3, so in rotation the cells' use
    // never differs by more than one
    always @(posedge w1) begin
        int pointer;
        pointer = pointer_of(rotation);
        check(pointer >= 0, $sformatf("pointer %03b is not one-hot", rotation));
        window_seen = 1;
        window_ones = ones_of(thermometer);
        if (pointer >= 0 && rot_stages[1]) begin
            int most, least;
            for (int element = 0; element < 3; element++)
                cell_uses[element] += thermometer[(element - pointer + 3) % 3];
            most = cell_uses[0];
            least = cell_uses[0];
            for (int element = 1; element < 3; element++) begin
                if (cell_uses[element] > most) most = cell_uses[element];
                if (cell_uses[element] < least) least = cell_uses[element];
            end
            check(most - least <= 1, $sformatf("cell uses %0d, %0d, %0d", cell_uses[0], cell_uses[1], cell_uses[2]));
            rotation_windows++;
        end
    end

    always @(rotation) if (rst_n && dut.phases.running) begin
        int tick;
        tick = $rtoi(($realtime - ckq_rise) / TICK + 0.5);
        rotation_moves++;
        check(tick == 17, $sformatf("pointer changes at tick %0d", tick));
        check(!w1, "pointer changes while w1 is high");
    end

    // the tracked code is the smallest that reaches 25 ns; the search ends one below
    // it and hands the integrators the next code up
    function automatic int tracked_code(input real ratio);
        for (int code = 0; code < 64; code++)
            if (!(ratio * (0.5 + code / 64.0) < 1.0)) return code;
        return 63;
    endfunction

    // settled code at every dclk: single steps, each after two checks at least,
    // never past the ideal, and within a step of it once acquired
    logic [5:0] settled_code = 6'd32;
    int  moves = 0;
    bit  judged = 0;
    bit  acquired = 0;
    int  worst_error = 0;
    real worst_offset = 0.0;
    always @(posedge dclk) begin
        #100;
        if (rst_n && dut.control.local_rst_n) begin
            check(trim_connect == ~trim_park, "connect and park not complementary at dclk");
            if (trim_connect != settled_code) begin
                int step;
                int ideal;
                step = int'(trim_connect) - int'(settled_code);
                ideal = tracked_code(rho);
                if (judged) begin
                    moves++;
                    check(step == 1 || step == -1, $sformatf("code jumped from %0d to %0d", settled_code, trim_connect));
                    check(ckc_since_move >= 4, "code moved without two checks");
                    check(step > 0 ? trim_connect <= ideal : trim_connect >= ideal,
                          $sformatf("code moved to %0d past the ideal %0d", trim_connect, ideal));
                end
                ckc_since_move = 0;
                settled_code = trim_connect;
            end
            if (acquired) begin
                int error;
                real offset;
                error = int'(trim_connect) - tracked_code(rho);
                offset = trim_connect - 64.0 * (1.0 / rho - 0.5);
                check(error <= 1 && error >= -1, $sformatf("code %0d, ideal %0d", trim_connect, tracked_code(rho)));
                if (error < 0) error = -error;
                if (offset < 0.0) offset = -offset;
                if (error > worst_error) worst_error = error;
                if (offset > worst_offset) worst_offset = offset;
            end
        end else begin
            settled_code = trim_connect;
        end
    end

    task automatic restart(input bit calibrate, input real ratio);
        judged = 0;
        acquired = 0;
        rst_n = 1'b0;
        calen = calibrate;
        rho = ratio;
        charge_time = 0.0;
        code_moved_in_charge = 0;
        #(3 * PERIOD);
        ckc_fresh = 1;
        steady_seen = 0;
        rst_n = 1'b1;
        wait (!irst);
        #(PERIOD / 4);
    endtask

    task automatic calibration_case(input real ratio);
        int expected;
        restart(1'b1, ratio);
        expected = tracked_code(ratio);
        check(trim_connect == expected, $sformatf("rho %.3f: code %0d, expected %0d", ratio, trim_connect, expected));
        check(!code_moved_in_charge, $sformatf("rho %.3f: the replica code moved outside its reset", ratio));
    endtask

    // a steady code after the first checks, a hold at constant tau, and the check rate
    task automatic hold_case(input real ratio, input int check_count);
        int moves_before, chg_before, crst_before, ckc_before;
        rho = ratio;
        repeat (3 * CHECK_CLOCKS) @(posedge dclk);
        moves_before = moves;
        chg_before = chg_count;
        crst_before = crst_count;
        ckc_before = ckc_count;
        repeat (check_count * CHECK_CLOCKS) @(posedge dclk);
        check(moves == moves_before, $sformatf("rho %.4f: code moved %0d times at constant tau", ratio, moves - moves_before));
        check(trim_connect == tracked_code(ratio), $sformatf("rho %.4f: held code %0d, ideal %0d", ratio, trim_connect, tracked_code(ratio)));
        check(ckc_count - ckc_before == 2 * check_count && chg_count - chg_before == 2 * check_count
              && crst_count - crst_before == 3 * check_count,
              $sformatf("%0d ckc, %0d chg and %0d crst pulses in %0d checks", ckc_count - ckc_before,
                        chg_count - chg_before, crst_count - crst_before, check_count));
    endtask

    // the replica's conductance moves linearly, so the ideal code moves at an even rate
    task automatic drift(input real from, input real to);
        for (int clock = 1; clock <= DRIFT_CLOCKS; clock++) begin
            @(posedge dclk);
            rho = 1.0 / (1.0 / from + (1.0 / to - 1.0 / from) * clock / DRIFT_CLOCKS);
        end
    endtask

    // tau of a fixed code from 1.34 (100 C on a code found at 0 C) to 0.75 and back
    task automatic drift_case();
        restart(1'b1, 1.34);
        repeat (2 * CHECK_CLOCKS) @(posedge dclk);
        check(steady_seen && trim_connect == tracked_code(1.34),
              $sformatf("acquisition after reset: code %0d, ideal %0d", trim_connect, tracked_code(1.34)));
        judged = 1;
        acquired = 1;
        drift(1.34, 0.75);
        hold_case(0.75, 8);
        drift(0.75, 1.34);
        hold_case(1.34, 8);

        // a long hold in the middle of a step, where both trials of every check say stay
        restart(1'b1, 1.0 / (0.5 + 40.5 / 64.0));
        repeat (2 * CHECK_CLOCKS) @(posedge dclk);
        judged = 1;
        acquired = 1;
        hold_case(rho, 32);
        judged = 0;
        acquired = 0;
    endtask

    // calen low: rctrim sets the code and the replica stays idle, then calen rises
    // and tracking starts from that code with a check every 4 clocks
    task automatic rctrim_case();
        int events;
        int moves_before;
        rctrim = 6'd20;
        restart(1'b0, 1.0);
        events = replica_events();
        repeat (4 * CHECK_CLOCKS) @(posedge dclk);
        check(trim_connect == 6'd20 && trim_park == ~6'd20, "calen low does not hold rctrim");
        check(replica_events() == events, $sformatf("%0d replica events with calen low", replica_events() - events));

        ckc_fresh = 1;
        ckc_since_move = 0;
        judged = 1;
        moves_before = moves;
        calen = 1'b1;
        for (int clock = 0; clock < 400 && !steady_seen; clock++) @(posedge dclk);
        check(steady_seen, "acquisition after calen rising never ended");
        check(trim_connect == tracked_code(1.0), $sformatf("acquired code %0d, ideal %0d", trim_connect, tracked_code(1.0)));
        check(moves - moves_before == 12, $sformatf("%0d moves from 20 to 32", moves - moves_before));
        check(ckc_before_steady == 4, $sformatf("acquisition ended %0d comparisons after the last move, not two checks", ckc_before_steady));
        hold_case(1.0, 4);
        judged = 0;

        // calen falls: rctrim again and the replica idle
        calen = 1'b0;
        repeat (4) @(posedge dclk);
        check(trim_connect == 6'd20, "calen falling does not restore rctrim");
        events = replica_events();
        repeat (2 * CHECK_CLOCKS) @(posedge dclk);
        check(replica_events() == events, "replica active after calen fell");
        rctrim = 6'd32;
    endtask

    task automatic convert_case(input real level);
        int total;
        restart(1'b1, 1.0);
        input_units = 3.0 * level;
        repeat (16) @(posedge dclk);
        total = 0;
        repeat (128) begin
            @(posedge dclk);
            #100;
            total += 2 * dout - 3;
        end
        check(total >= 384.0 * level - 4 && total <= 384.0 * level + 4,
              $sformatf("input %.2f FS: sum of 128 codes %0d, expected %.0f", level, total, 384.0 * level));
        check(!ovl, $sformatf("input %.2f FS: ovl high", level));
    endtask

    task automatic production_case(input real taps, input bit should_pass);
        logic [26:0] word;
        restart(1'b1, 1.0);
        input_units = 0.0;
        tap_units = taps;
        test = 1'b1;
        wait (tdone);
        #(PERIOD);
        word[26] = sdo;
        for (int bit_index = 25; bit_index >= 0; bit_index--) begin
            #5000 sclk = 1'b1;
            #5000 sclk = 1'b0;
            word[bit_index] = sdo;
        end
        check(pass == should_pass, $sformatf("taps %.3f: pass %0b, expected %0b", taps, pass, should_pass));
        check(!ovl, $sformatf("taps %.3f: ovl high", taps));
        check(word[6] == pass, "pass shifted out differs from the pin");
        check(word[5:0] == trim_connect, "code shifted out differs from the integrators' code");
        check(word[26:17] == dut.sum_positive && word[16:7] == dut.sum_negative, "sums shifted out differ from the registers");
        if (should_pass)
            check($signed(word[26:17]) >= 145 && $signed(word[26:17]) <= 163 && $signed(word[16:7]) <= -145 && $signed(word[16:7]) >= -163,
                  $sformatf("sums %0d and %0d outside the window", $signed(word[26:17]), $signed(word[16:7])));
        test = 1'b0;
        tap_units = 1.2;
        #(4 * PERIOD);
    endtask

    // a varied code stream in rotation, a spell with ROT low, and a reset while rotating
    task automatic rotation_case();
        int windows_before;
        restart(1'b1, 1.0);
        windows_before = rotation_windows;
        for (int clock = 0; clock < 4096; clock++) begin
            @(posedge dclk);
            input_units = 2.7 * $sin(6.2832 * clock / 97.3) + 0.2 * $sin(6.2832 * clock / 1531.0);
            if (clock == 1500) rot <= #(PERIOD / 4) 1'b0;
            if (clock == 1800) rot <= #(PERIOD / 4) 1'b1;
            if (clock == 3000) restart(1'b1, 1.0);
        end
        check(rotation_windows - windows_before > 3500,
              $sformatf("%0d windows in rotation", rotation_windows - windows_before));
        input_units = 0.0;
        rot = 1'b0;
        restart(1'b1, 1.0);
        input_units = 1.3;
        repeat (256) @(posedge dclk);
        check(rotation == 3'b001, "rot low does not hold the static order");
        input_units = 0.0;
        rot = 1'b1;
    endtask

    // overload flag: the longest run of equal full-scale codes that the logic has counted
    int longest_run = 0;
    always @(posedge dclk) if (dut.control.run_length > longest_run) longest_run = dut.control.run_length;

    // inputs within full scale give no run of 32 once the loop has settled, stay inside
    // the states' swing and leave OVL low; 64 clocks at 1.2 FS raise it, and after a step
    // back to 0.6 FS it falls 128 clocks after the last run while the codes read 0.6 FS
    task automatic overload_case();
        real levels[2] = '{0.95, -0.95};
        int clocks_to_fall;
        int total;
        foreach (levels[index]) begin
            restart(1'b1, 1.0);
            longest_run = 0;
            input_units = 3.0 * levels[index];
            // the start from reset is a step of the full input into empty integrators,
            // whose run is reported but not judged
            repeat (64) @(posedge dclk);
            $display("overload_dc_%0d_start_run = %0d", index, longest_run);
            longest_run = 0;
            first_peak = 0.0;
            second_peak = 0.0;
            repeat (2048) @(posedge dclk);
            check(longest_run < 32 && !ovl, $sformatf("input %.2f FS: run of %0d, ovl %0b", levels[index], longest_run, ovl));
            check(first_peak < SWING && second_peak < SWING,
                  $sformatf("input %.2f FS: states reach %.2f and %.2f units", levels[index], first_peak, second_peak));
            $display("overload_dc_%0d_longest_run = %0d", index, longest_run);
        end
        // a -1 dBFS tone at 250 kHz, judged after its first period
        restart(1'b1, 1.0);
        for (int clock = 0; clock < 4096 + 128; clock++) begin
            @(posedge dclk);
            input_units = 3.0 * 0.8913 * $sin(6.2832 * clock / 128.0);
            if (clock == 127) begin
                longest_run = 0;
                first_peak = 0.0;
                second_peak = 0.0;
            end
        end
        check(longest_run < 32 && !ovl, $sformatf("-1 dBFS tone: run of %0d, ovl %0b", longest_run, ovl));
        check(first_peak < SWING && second_peak < SWING,
              $sformatf("-1 dBFS tone: states reach %.2f and %.2f units", first_peak, second_peak));
        $display("overload_tone_longest_run = %0d", longest_run);
        $display("overload_tone_peaks = %.2f %.2f", first_peak, second_peak);

        input_units = 3.0 * 1.2;
        repeat (64) @(posedge dclk);
        #100;
        check(ovl, "ovl did not rise after 64 clocks at 1.2 FS");
        input_units = 3.0 * 0.6;
        clocks_to_fall = 0;
        total = 0;
        for (int clock = 0; clock < 400 && ovl; clock++) begin
            @(posedge dclk);
            #100;
            clocks_to_fall++;
        end
        check(!ovl, "ovl did not fall within 400 clocks of the step back to 0.6 FS");
        check(clocks_to_fall >= 128 && clocks_to_fall <= 160,
              $sformatf("ovl fell %0d clocks after the step back", clocks_to_fall));
        $display("overload_fall_clocks = %0d", clocks_to_fall);
        restart(1'b1, 1.0);
        input_units = 3.0 * 1.2;
        repeat (64) @(posedge dclk);
        input_units = 3.0 * 0.6;
        repeat (16) @(posedge dclk);
        repeat (128) begin
            @(posedge dclk);
            #100;
            total += 2 * dout - 3;
        end
        check(total >= 384.0 * 0.6 - 4 && total <= 384.0 * 0.6 + 4,
              $sformatf("after 1.2 FS: sum of 128 codes %0d, expected %.0f", total, 384.0 * 0.6));
        input_units = 0.0;
        repeat (160) @(posedge dclk);
        check(!ovl, "ovl high at 0 FS");
    endtask

    // reset from unknown, so every asynchronous reset sees its edge
    initial begin
        #10 rst_n = 1'b0;
        #(2 * PERIOD);

        // calibration over the corner spread of the time constant
        calibration_case(1.0);
        calibration_case(1.149);
        calibration_case(0.95);
        calibration_case(0.72);
        calibration_case(1.41);

        // override
        rctrim = 6'd45;
        restart(1'b0, 1.0);
        check(trim_connect == 6'd45, "calen low does not take rctrim");
        rctrim = 6'd32;

        convert_case(0.6);
        convert_case(0.0);
        convert_case(-0.6);

        production_case(1.2, 1'b1);
        production_case(1.35, 1'b0);

        // tracking
        rctrim_case();
        drift_case();

        rotation_case();

        overload_case();

        $display("tracking_error_steps = %0d", worst_error);
        $display("tracking_offset_steps = %0.2f", worst_offset);
        $display("rotation_windows = %0d", rotation_windows);
        $display("rotation_moves = %0d", rotation_moves);
        $display("ckq_pulses = %0d", ckq_pulses);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2_000_000_000);
        $display("FAIL: the bench ran out of time");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
