`timescale 1ps/1ps

module gavia_phases (
    input  logic       clk20,
    input  logic       rst_n,
    input  logic       irst_request,
    input  logic       charge_request,
    input  logic       replica_reset_request,
    input  logic [5:0] code,
    input  logic       rot,
    input  logic [1:0] ones,
    output logic       ckq,
    output logic       ckc,
    output logic       w1,
    output logic       w2,
    output logic       chg,
    output logic       crst,
    output logic       dclk,
    output logic [5:0] trim_connect,
    output logic [5:0] trim_park,
    output logic [2:0] rotation
);

    logic [1:0] reset_sync;
    logic       running;
    logic [9:0] johnson;
    logic [9:0] johnson_next;
    logic       period_start;
    logic       request_clock;
    logic       break_clock;
    logic       make_clock;
    logic [5:0] code_break;
    logic [5:0] code_make;
    logic       irst_held;
    logic       charge_held;
    logic       replica_reset_held;
    logic       compare_window;
    logic       irst_next;
    logic       charge_next;
    logic       replica_reset_next;
    logic       rotation_clock;
    logic [1:0] rot_sync;
    logic       ck_all;

    always_ff @(posedge clk20 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // ten-stage johnson counter, one tick is T/20
    assign johnson_next = {johnson[8:0], ~johnson[9]};
    assign period_start = (johnson_next == 10'd0);

    // requests from the dclk domain change at tick 10 and are taken at tick 0,
    // so they hold still through every window of the period; the held copies are
    // clocked at fs by the counter's last bit and not at 640 MHz
    assign request_clock = ~johnson[9];

    always_ff @(posedge request_clock or negedge rst_n)
        if (!rst_n) begin
            irst_held          <= 1'b1;
            charge_held        <= 1'b0;
            replica_reset_held <= 1'b0;
        end else begin
            irst_held          <= irst_request;
            charge_held        <= charge_request;
            replica_reset_held <= replica_reset_request;
        end

    assign irst_next          = period_start ? irst_request          : irst_held;
    assign charge_next        = period_start ? charge_request        : charge_held;
    assign replica_reset_next = period_start ? replica_reset_request : replica_reset_held;

    // bit k of the counter is high for ticks k+1 to k+10.
    // ckq stops in the periods that IRST holds shut, as the windows do, so the quantizer
    // decides nothing on the reset loop's equal outputs (the middle comparator would meet
    // a zero input every clock) and stays quiet while the replica measures; ck_all runs
    // in every period and clocks the calibration comparator through ckc.
    always_ff @(posedge clk20 or negedge running)
        if (!running) begin
            johnson            <= '0;
            ck_all             <= 1'b0;
            ckq                <= 1'b0;
            w1                 <= 1'b0;
            w2                 <= 1'b0;
            chg                <= 1'b0;
            crst               <= 1'b0;
            dclk               <= 1'b0;
        end else begin
            johnson            <= johnson_next;
            ck_all             <= ~johnson_next[9];
            ckq                <= ~johnson_next[9] & ~irst_next;
            w1                 <= (johnson_next[1] | johnson_next[4]) & ~irst_next;
            w2                 <= (johnson_next[1] | johnson_next[6]) & ~irst_next;
            chg                <= (johnson_next[0] | johnson_next[6]) & charge_next;
            crst               <= (johnson_next[0] | johnson_next[6]) & replica_reset_next;
            dclk               <= johnson_next[9];
        end

    // bank lines switch after W2 closes and before the next decision: connect where
    // the codes taken at ticks 18 and 19 both hold the unit, park where neither does,
    // so a unit that changes line is left open for exactly the tick between them.
    // Counter bits clock the two registers, so they run at fs and not at 640 MHz.
    // rst_n clears the registers on counter clocks, as it does the rotation pointer: their
    // clocks first rise 18 to 20 ticks after running does, and a clear from running would
    // release them at a clk20 edge with a removal check against counter-clock edges that
    // never fall there.
    assign break_clock = ~johnson[7];
    assign make_clock  = ~johnson[8];

    always_ff @(posedge break_clock or negedge rst_n)
        if (!rst_n) code_break <= 6'd32;
        else          code_break <= code;

    always_ff @(posedge make_clock or negedge rst_n)
        if (!rst_n) code_make <= 6'd32;
        else          code_make <= code_break;

    assign trim_connect = code_break & code_make;
    assign trim_park    = ~(code_break | code_make);

    // ckc is ck_all gated by a window taken at tick 19 of a charge period, so it pulses
    // only when the search or a check reads the decision, and the gate's inputs
    // never switch together
    always_ff @(posedge make_clock or negedge rst_n)
        if (!rst_n) compare_window <= 1'b0;
        else          compare_window <= charge_held;

    assign ckc = ck_all & compare_window;

    // DAC1 cell pointer, one-hot, moved at tick 17 as W2 closes, so never inside W1.
    // ones is the count that dclk took at tick 10 from this period's decision. A period
    // whose windows IRST held shut moves nothing.
    // rst_n clears these registers itself, because their clocks first rise 10 and 17
    // ticks after the reset ends; a clear from running would need a removal delay
    // that slows the recovery of the phase registers.
    assign rotation_clock = ~johnson[6];

    function automatic logic [2:0] advance(input logic [2:0] pointer, input logic [1:0] count);
        case (count)
            2'd1:    return {pointer[1:0], pointer[2]};
            2'd2:    return {pointer[0], pointer[2:1]};
            default: return pointer;
        endcase
    endfunction

    always_ff @(posedge dclk or negedge rst_n)
        if (!rst_n) rot_sync <= 2'b00;
        else        rot_sync <= {rot_sync[0], rot};

    always_ff @(posedge rotation_clock or negedge rst_n)
        if (!rst_n)            rotation <= 3'b001;
        else if (!rot_sync[1]) rotation <= 3'b001;
        else if (!irst_held)   rotation <= advance(rotation, ones);

endmodule
