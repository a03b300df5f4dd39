`timescale 1ps/1ps

module gavia_logic (
    input  logic       clk20,
    input  logic       rst_n,
    input  logic       calen,
    input  logic [5:0] rctrim,
    input  logic       test,
    input  logic       sclk,
    input  logic [2:0] thermometer,
    input  logic       cal,
    input  logic       rot,
    output logic       ckq,
    output logic       ckc,
    output logic       w1,
    output logic       w2,
    output logic       chg,
    output logic       crst,
    output logic       irst,
    output logic [5:0] trim_connect,
    output logic [5:0] trim_park,
    output logic [5:0] replica_trim,
    output logic       ten,
    output logic       tapsel,
    output logic [1:0] dout,
    output logic       dclk,
    output logic       sdo,
    output logic       pass,
    output logic       tdone,
    output logic       ovl,
    output logic [2:0] rotation
);

    logic        irst_request;
    logic        charge_request;
    logic        replica_reset_request;
    logic [5:0]  code;
    logic [5:0]  result_code;
    logic [9:0]  sum_positive;
    logic [9:0]  sum_negative;
    logic [26:0] result;
    logic [4:0]  shift_index;

    gavia_phases phases (
        .clk20                 (clk20),
        .rst_n                 (rst_n),
        .irst_request          (irst),
        .charge_request        (charge_request),
        .replica_reset_request (replica_reset_request),
        .code                  (code),
        .rot                   (rot),
        .ones                  (dout),
        .ckq                   (ckq),
        .ckc                   (ckc),
        .w1                    (w1),
        .w2                    (w2),
        .chg                   (chg),
        .crst                  (crst),
        .dclk                  (dclk),
        .trim_connect          (trim_connect),
        .trim_park             (trim_park),
        .rotation              (rotation)
    );

    gavia_control control (
        .dclk                  (dclk),
        .rst_n                 (rst_n),
        .calen                 (calen),
        .rctrim                (rctrim),
        .test                  (test),
        .thermometer           (thermometer),
        .cal                   (cal),
        .irst                  (irst),
        .charge_request        (charge_request),
        .replica_reset_request (replica_reset_request),
        .code                  (code),
        .replica_trim          (replica_trim),
        .result_code           (result_code),
        .ten                   (ten),
        .tapsel                (tapsel),
        .dout                  (dout),
        .sum_positive          (sum_positive),
        .sum_negative          (sum_negative),
        .pass                  (pass),
        .tdone                 (tdone),
        .ovl                   (ovl)
    );

    // test result, MSB first on sclk once tdone is high
    // the code is held from the end of the second sum, so a tracking move cannot split the word
    assign result = {sum_positive, sum_negative, pass, result_code};

    always_ff @(posedge sclk or negedge tdone)
        if (!tdone)                    shift_index <= '0;
        else if (shift_index != 5'd26) shift_index <= shift_index + 5'd1;

    assign sdo = tdone & result[5'd26 - shift_index];

endmodule
