`timescale 1ps/1ps

module gavia_control #(
    parameter int CENTER = 154,
    parameter int WINDOW = 9
) (
    input  logic       dclk,
    input  logic       rst_n,
    input  logic       calen,
    input  logic [5:0] rctrim,
    input  logic       test,
    input  logic [2:0] thermometer,
    input  logic       cal,
    output logic       irst,
    output logic       charge_request,
    output logic       replica_reset_request,
    output logic [5:0] trim,
    output logic       ten,
    output logic       tapsel,
    output logic [1:0] dout,
    output logic [9:0] sum_positive,
    output logic [9:0] sum_negative,
    output logic       pass,
    output logic       tdone
);

    typedef enum logic [3:0] {
        START,
        SEARCH_CHARGE,
        SEARCH_WAIT,
        SEARCH_DECIDE,
        HOLD,
        CONVERT,
        TEST_RESET,
        TEST_SETTLE,
        TEST_SUM,
        TEST_DONE
    } state_t;

    localparam int HOLD_CLOCKS   = 2;
    localparam int SETTLE_CLOCKS = 16;
    localparam int SUM_CLOCKS    = 128;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        local_rst_n;
    logic [1:0]  test_sync;
    logic [2:0]  bit_index;
    logic [7:0]  count;
    logic [9:0]  sum;
    logic [1:0]  ones;
    logic signed [9:0] code;
    logic        positive_in_window;
    logic        negative_in_window;

    always_ff @(posedge dclk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign local_rst_n = reset_sync[1];

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) test_sync <= 2'b00;
        else              test_sync <= {test_sync[0], test};

    // thermometer to offset binary by counting ones, so a bubble costs one step
    assign ones = {1'b0, thermometer[2]} + {1'b0, thermometer[1]} + {1'b0, thermometer[0]};
    assign code = $signed({7'd0, ones, 1'b0}) - 10'sd3;

    assign positive_in_window = ($signed(sum_positive) >= CENTER - WINDOW) && ($signed(sum_positive) <= CENTER + WINDOW);
    assign negative_in_window = ($signed(sum_negative) >= -CENTER - WINDOW) && ($signed(sum_negative) <= -CENTER + WINDOW);

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) dout <= 2'b00;
        else              dout <= ones;

    // calibration takes two clocks a bit: the replica is reset while the
    // trial code changes, then charged in the next clock with the code held
    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) begin
            state                 <= START;
            irst                  <= 1'b1;
            charge_request        <= 1'b0;
            replica_reset_request <= 1'b1;
            trim                  <= 6'd32;
            bit_index             <= 3'd5;
            count                 <= '0;
            sum                   <= '0;
            sum_positive          <= '0;
            sum_negative          <= '0;
            ten                   <= 1'b0;
            tapsel                <= 1'b0;
            pass                  <= 1'b0;
            tdone                 <= 1'b0;
        end else begin
            case (state)
                START: begin
                    count <= '0;
                    if (calen) begin
                        trim                  <= 6'b100000;
                        bit_index             <= 3'd5;
                        replica_reset_request <= 1'b1;
                        state                 <= SEARCH_CHARGE;
                    end else begin
                        trim  <= rctrim;
                        state <= HOLD;
                    end
                end

                SEARCH_CHARGE: begin
                    charge_request        <= 1'b1;
                    replica_reset_request <= 1'b0;
                    state                 <= SEARCH_WAIT;
                end

                SEARCH_WAIT: begin
                    charge_request        <= 1'b0;
                    replica_reset_request <= 1'b1;
                    state                 <= SEARCH_DECIDE;
                end

                // cal high: the replica passed VREF, so the time constant is short and the bit stays
                SEARCH_DECIDE: begin
                    if (!cal) trim[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        state <= HOLD;
                    end else begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        charge_request         <= 1'b1;
                        replica_reset_request  <= 1'b0;
                        state                  <= SEARCH_WAIT;
                    end
                end

                HOLD: begin
                    count <= count + 8'd1;
                    if (count == HOLD_CLOCKS - 1) begin
                        irst  <= 1'b0;
                        count <= '0;
                        state <= CONVERT;
                    end
                end

                CONVERT: begin
                    if (test_sync[1]) begin
                        ten    <= 1'b1;
                        tapsel <= 1'b0;
                        tdone  <= 1'b0;
                        pass   <= 1'b0;
                        irst   <= 1'b1;
                        count  <= '0;
                        state  <= TEST_RESET;
                    end
                end

                TEST_RESET: begin
                    count <= count + 8'd1;
                    if (count == HOLD_CLOCKS - 1) begin
                        irst  <= 1'b0;
                        count <= '0;
                        sum   <= '0;
                        state <= TEST_SETTLE;
                    end
                end

                TEST_SETTLE: begin
                    count <= count + 8'd1;
                    if (count == SETTLE_CLOCKS - 1) begin
                        count <= '0;
                        state <= TEST_SUM;
                    end
                end

                TEST_SUM: begin
                    sum   <= sum + code;
                    count <= count + 8'd1;
                    if (count == SUM_CLOCKS - 1) begin
                        count <= '0;
                        if (!tapsel) begin
                            sum_positive <= sum + code;
                            tapsel       <= 1'b1;
                            irst         <= 1'b1;
                            state        <= TEST_RESET;
                        end else begin
                            sum_negative <= sum + code;
                            state        <= TEST_DONE;
                        end
                    end
                end

                TEST_DONE: begin
                    pass  <= positive_in_window && negative_in_window;
                    tdone <= 1'b1;
                    if (!test_sync[1]) begin
                        ten    <= 1'b0;
                        tapsel <= 1'b0;
                        tdone  <= 1'b0;
                        irst   <= 1'b1;
                        count  <= '0;
                        state  <= HOLD;
                    end
                end

                default: state <= START;
            endcase
        end

endmodule
