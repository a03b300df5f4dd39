`timescale 1ps/1ps

// d_cosim reorders named ports, so the logic is seen through one input vector and
// two output vectors; the Icarus shim carries at most 32 bits in one port
module gavia_cosim (
    input  logic [15:0] stimulus,
    output logic [22:0] response,
    output logic [13:0] tracking
);

    gavia_logic logic_core (
        .clk20        (stimulus[0]),
        .rst_n        (stimulus[1]),
        .calen        (stimulus[2]),
        .rctrim       (stimulus[8:3]),
        .test         (stimulus[9]),
        .sclk         (stimulus[10]),
        .thermometer  (stimulus[13:11]),
        .cal          (stimulus[14]),
        .rot          (stimulus[15]),
        .ckq          (response[0]),
        .w1           (response[1]),
        .w2           (response[2]),
        .chg          (response[3]),
        .crst         (response[4]),
        .irst         (response[5]),
        .replica_trim (response[11:6]),
        .ten          (response[12]),
        .tapsel       (response[13]),
        .dout         (response[15:14]),
        .dclk         (response[16]),
        .sdo          (response[17]),
        .pass         (response[18]),
        .tdone        (response[19]),
        .rotation     (response[22:20]),
        .ckc          (tracking[0]),
        .trim_connect (tracking[6:1]),
        .trim_park    (tracking[12:7]),
        .ovl          (tracking[13])
    );

endmodule
