`timescale 1ps/1fs

module gavia_reset_bench;

    localparam real TICK = 1562.5;

    `include "gavia_bench_pins.svh"

    int unknowns = 0;

    task automatic look(input string when_seen);
        logic [36:0] outputs;
        outputs = {ckq, ckc, w1, w2, chg, crst, irst, trim_connect, trim_park, replica_trim, ten, tapsel, dout, dclk, sdo, pass, tdone, ovl, rotation};
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %s: output bit %0d", when_seen, index);
            end
    endtask

    // every register starts unknown; reset alone must make every output known
    initial begin
        #10 rst_n = 1'b0;
        #(4 * TICK);
        look("in reset");
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk20);
            look("after reset");
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
