// pins of gavia_logic with their idle levels, the instance and CLK20

    logic       clk20 = 1'b0;
    logic       rst_n;
    logic       calen = 1'b1;
    logic [5:0] rctrim = 6'd32;
    logic       test = 1'b0;
    logic       sclk = 1'b0;
    logic [2:0] thermometer = 3'b011;
    logic       cal = 1'b0;
    logic       rot = 1'b1;
    logic       ckq, ckc, w1, w2, chg, crst, irst, ten, tapsel, dclk, sdo, pass, tdone, ovl;
    logic [5:0] trim_connect, trim_park, replica_trim;
    logic [1:0] dout;
    logic [2:0] rotation;

    gavia_logic dut (.*);

    always #(TICK / 2) clk20 = ~clk20;
