`timescale 1ps/1fs

module gavia_reset_bench;

    localparam real TICK = 1562.5;

    logic       clk20 = 1'b0;
    logic       rst_n;
    logic       calen = 1'b1;
    logic [5:0] rctrim = 6'd32;
    logic       test = 1'b0;
    logic       sclk = 1'b0;
    logic [2:0] thermometer = 3'b011;
    logic       cal = 1'b0;
    logic       ckq, w1, w2, chg, crst, irst, ten, tapsel, dclk, sdo, pass, tdone;
    logic [5:0] trim;
    logic [1:0] dout;

    int unknowns = 0;

    gavia_logic dut (.*);

    always #(TICK / 2) clk20 = ~clk20;

    task automatic look(input string when_seen);
        logic [23:0] outputs;
        outputs = {ckq, w1, w2, chg, crst, irst, trim, ten, tapsel, dout, dclk, sdo, pass, tdone};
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
