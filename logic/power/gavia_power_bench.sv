`timescale 1ps/1fs

module gavia_power_bench;

    localparam real TICK   = 1562.5;
    localparam real PERIOD = 20 * TICK;

    // prototype loop at 0 FS with a little seeded dither, so the codes move as they
    // do on chip, and the replica at the nominal time constant
    localparam real DITHER = 0.002;

    `include "gavia_bench_pins.svh"
    `include "gavia_models.svh"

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
