`timescale 1ps/1ps

module bridged_clock_counter (
    input  logic        clock,
    output logic [15:0] counts
);

    logic [7:0] edges = 8'd0;
    logic [7:0] rises = 8'd0;
    logic       known = 1'b0;

    assign counts = {rises, edges};

    // what an always_ff on posedge sees, which includes 0 to x and x to 1
    always @(posedge clock) edges <= edges + 8'd1;

    // true rises, from a known 0 to 1 with any unknown state in between
    always @(clock) begin
        if (clock === 1'b1 && known === 1'b0) rises <= rises + 8'd1;
        if (clock !== 1'bx) known = clock;
        $display("clock %b at %0t ps", clock, $time);
    end

    always @(edges, rises) $display("posedge_events = %0d\nrises = %0d", edges, rises);

endmodule
