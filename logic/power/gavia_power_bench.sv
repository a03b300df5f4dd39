`timescale 1ps/1fs

module gavia_power_bench;

    localparam real TICK   = 1562.5;
    localparam real PERIOD = 20 * TICK;

    `include "gavia_bench_pins.svh"

    // prototype loop at 0 FS with a little seeded dither, so the codes move as they do on chip
    real first = 0.0;
    real second = 0.0;
    int  seed = 7;

    always @(posedge ckq) begin
        logic [2:0] decision;
        int feedback;
        real drive;
        drive = 0.002 * $dist_normal(seed, 0, 1000) / 1000.0;
        if (irst) begin
            first = 0.0;
            second = 0.0;
            thermometer <= #1000 3'b011;
        end else begin
            decision = {second >= 2.0, second >= 0.0, second >= -2.0};
            thermometer <= #1000 decision;
            feedback = 2 * (decision[2] + decision[1] + decision[0]) - 3;
            first = first + drive - feedback;
            second = second + first + drive - feedback;
        end
    end

    // replica at the nominal time constant
    real charge_time = 0.0;
    realtime charge_began;
    always @(posedge chg) charge_began = $realtime;
    always @(negedge chg) charge_time += $realtime - charge_began;
    always @(posedge crst) charge_time = 0.0;
    always @(posedge ckq) cal <= #1000 (charge_time / (25000.0 * (0.5 + trim / 64.0)) > 1.0);

    // activity of normal conversion only, 256 periods after the first 32
    initial begin
        #10 rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        wait (!irst);
        #(32 * PERIOD);
        $dumpfile("build/logic/convert_activity.vcd");
        $dumpvars(2, dut);
        #(256 * PERIOD);
        $dumpoff;
        $display("activity_from_ns = %0.3f", ($realtime - 256 * PERIOD) / 1000.0);
        $finish;
    end

endmodule
