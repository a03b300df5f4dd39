`timescale 1ps/1fs

module gavia_logic_bench;

    localparam real TICK   = 1562.5;
    localparam real PERIOD = 20 * TICK;

    `include "gavia_bench_pins.svh"

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endtask

    // behavioural modulator: the discrete-time prototype with NTF (1 - 1/z)^2
    real input_units = 0.0;
    real tap_units = 1.2;
    real first = 0.0;
    real second = 0.0;
    int  feedback;

    function automatic logic [2:0] quantize(input real level);
        return {level >= 2.0, level >= 0.0, level >= -2.0};
    endfunction

    always @(posedge ckq) begin
        real drive;
        logic [2:0] decision;
        drive = ten ? (tapsel ? -tap_units : tap_units) : input_units;
        if (irst) begin
            first = 0.0;
            second = 0.0;
            thermometer <= #1000 3'b011;
        end else begin
            decision = quantize(second);
            thermometer <= #1000 decision;
            feedback = 2 * (decision[2] + decision[1] + decision[0]) - 3;
            first = first + drive - feedback;
            second = second + first + drive - feedback;
        end
    end

    // replica model: charge ratio to VREF is the charge time over 25 ns times rho (0.5 + code/64)
    real rho = 1.0;
    real charge_time = 0.0;
    realtime charge_began;
    bit code_moved_in_charge = 0;

    always @(posedge chg) charge_began = $realtime;
    always @(negedge chg) charge_time += $realtime - charge_began;
    always @(posedge crst) charge_time = 0.0;
    always @(trim) if (chg) code_moved_in_charge = 1;
    always @(posedge ckq) cal <= #1000 (charge_time / (25000.0 * rho * (0.5 + trim / 64.0)) > 1.0);

    // window checks on every period after release
    realtime ckq_rise, w1_rise;
    always @(posedge ckq) ckq_rise = $realtime;
    always @(posedge w1) begin
        w1_rise = $realtime;
        check(!irst, "w1 pulsed while irst is asserted");
        check(($realtime - ckq_rise) > 2 * TICK - 50 && ($realtime - ckq_rise) < 2 * TICK + 50, "w1 does not open 0.10T after ckq");
    end
    always @(negedge w1) if (rst_n) check(($realtime - w1_rise) > 13 * TICK - 50 && ($realtime - w1_rise) < 13 * TICK + 50, "w1 is not 0.65T wide");
    always @(negedge w2) if (rst_n) check(($realtime - w1_rise) > 15 * TICK - 50 && ($realtime - w1_rise) < 15 * TICK + 50, "w2 does not close 0.85T after ckq");
    always @(posedge dclk) if (rst_n && !irst) check(($realtime - ckq_rise) > 10 * TICK - 50 && ($realtime - ckq_rise) < 10 * TICK + 50, "dclk does not rise at 0.50T");
    always @(posedge chg) check(!crst, "chg and crst overlap");
    always @(posedge crst) check(!chg, "crst and chg overlap");

    // dout follows the thermometer sampled at dclk
    logic [1:0] expected_dout;
    bit         dout_expected;
    always @(posedge dclk) begin
        expected_dout = thermometer[2] + thermometer[1] + thermometer[0];
        dout_expected = dut.control.local_rst_n;
        #100;
        if (dout_expected) check(dout == expected_dout, "dout is not the count of thermometer ones");
    end

    function automatic int ideal_code(input real ratio);
        int best;
        best = 0;
        for (int code = 0; code < 64; code++)
            if (ratio * (0.5 + code / 64.0) < 1.0) best = code;
        return best;
    endfunction

    task automatic restart(input bit calibrate, input real ratio);
        rst_n = 1'b0;
        calen = calibrate;
        rho = ratio;
        charge_time = 0.0;
        code_moved_in_charge = 0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        wait (!irst);
        #(PERIOD / 4);
    endtask

    task automatic calibration_case(input real ratio);
        int expected;
        restart(1'b1, ratio);
        expected = ideal_code(ratio);
        check(trim == expected, $sformatf("rho %.3f: code %0d, expected %0d", ratio, trim, expected));
        check(!code_moved_in_charge, $sformatf("rho %.3f: the code moved while the replica charged", ratio));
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
        check(word[6] == pass, "pass shifted out differs from the pin");
        check(word[5:0] == trim, "code shifted out differs from the trim");
        check(word[26:17] == dut.sum_positive && word[16:7] == dut.sum_negative, "sums shifted out differ from the registers");
        if (should_pass)
            check($signed(word[26:17]) >= 145 && $signed(word[26:17]) <= 163 && $signed(word[16:7]) <= -145 && $signed(word[16:7]) >= -163,
                  $sformatf("sums %0d and %0d outside the window", $signed(word[26:17]), $signed(word[16:7])));
        test = 1'b0;
        tap_units = 1.2;
        #(4 * PERIOD);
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
        check(trim == 6'd45, "calen low does not take rctrim");
        rctrim = 6'd32;

        convert_case(0.6);
        convert_case(0.0);
        convert_case(-0.6);

        production_case(1.2, 1'b1);
        production_case(1.35, 1'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(200_000_000);
        $display("FAIL: the bench ran out of time");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
