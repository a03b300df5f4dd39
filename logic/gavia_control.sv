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
    output logic [5:0] code,
    output logic [5:0] replica_trim,
    output logic [5:0] result_code,
    output logic       ten,
    output logic       tapsel,
    output logic [1:0] dout,
    output logic [9:0] sum_positive,
    output logic [9:0] sum_negative,
    output logic       pass,
    output logic       tdone,
    output logic       ovl
);

    typedef enum logic [2:0] {
        START,
        SEARCH,
        HOLD,
        CONVERT,
        TEST_RESET,
        TEST_SETTLE,
        TEST_SUM,
        TEST_DONE
    } state_t;

    // what the replica does in the period after the edge that sets it
    typedef enum logic [1:0] {
        REPLICA_IDLE,
        REPLICA_RESET,
        REPLICA_CHARGE,
        REPLICA_DECIDE
    } replica_t;

    localparam int HOLD_CLOCKS   = 2;
    localparam int SETTLE_CLOCKS = 4;
    localparam int SUM_CLOCKS    = 128;
    localparam int CHECK_CLOCKS  = 64;
    localparam int RUN_CLOCKS    = 32;
    localparam int QUIET_CLOCKS  = 128;

    state_t      state;
    replica_t    replica;
    logic [1:0]  reset_sync;
    logic        local_rst_n;
    logic [1:0]  calen_sync;
    logic        calibrate;
    logic [1:0]  test_sync;
    logic [2:0]  bit_index;
    logic [7:0]  count;
    logic [9:0]  sum;
    logic [1:0]  ones;
    logic signed [9:0] sample;
    logic        positive_in_window;
    logic        negative_in_window;
    logic        tracking;
    logic        acquiring;
    logic        below;
    logic        short_at_code;
    logic        up_pending;
    logic        down_pending;
    logic        stay_seen;
    logic [5:0]  interval;
    logic        vote_up;
    logic        vote_down;
    logic [5:0]  code_below;
    logic [5:0]  search_result;
    logic [5:0]  search_code;
    logic [5:0]  code_after;
    logic        acquiring_after;
    logic        full_scale;
    logic [5:0]  run_length;
    logic        run_reached;
    logic [6:0]  quiet;

    always_ff @(posedge dclk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign local_rst_n = reset_sync[1];

    // CALEN is taken through its own synchronizer, so it is valid when the local reset ends
    always_ff @(posedge dclk or negedge rst_n)
        if (!rst_n) calen_sync <= 2'b00;
        else        calen_sync <= {calen_sync[0], calen};

    assign calibrate = calen_sync[1];

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) test_sync <= 2'b00;
        else              test_sync <= {test_sync[0], test};

    // thermometer to offset binary by counting ones, so a bubble costs one step
    assign ones = {1'b0, thermometer[2]} + {1'b0, thermometer[1]} + {1'b0, thermometer[0]};
    assign sample = $signed({7'd0, ones, 1'b0}) - 10'sd3;

    assign positive_in_window = ($signed(sum_positive) >= CENTER - WINDOW) && ($signed(sum_positive) <= CENTER + WINDOW);
    assign negative_in_window = ($signed(sum_negative) >= -CENTER - WINDOW) && ($signed(sum_negative) <= -CENTER + WINDOW);

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) dout <= 2'b00;
        else              dout <= ones;

    // overload flag: high from a run of 32 equal full-scale codes until 128 clocks pass
    // without such a run. It resets nothing, and codes count only while the integrators
    // run. run_length is the length of the run that ends at dout.
    assign full_scale  = (ones == 2'd3) || (ones == 2'd0);
    assign run_reached = !irst && full_scale && (run_length != 6'd0) && (ones == dout)
                         && (run_length >= 6'(RUN_CLOCKS - 1));

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n)                          run_length <= 6'd0;
        else if (irst || !full_scale)              run_length <= 6'd0;
        else if (run_length == 6'd0 || ones != dout) run_length <= 6'd1;
        else if (run_length != 6'(RUN_CLOCKS))     run_length <= run_length + 6'd1;

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) begin
            ovl   <= 1'b0;
            quiet <= 7'd0;
        end else if (run_reached) begin
            ovl   <= 1'b1;
            quiet <= 7'd0;
        end else if (ovl) begin
            if (quiet == 7'(QUIET_CLOCKS - 1)) ovl <= 1'b0;
            quiet <= quiet + 7'd1;
        end

    // replica requests, taken by the phase logic at the next period start
    assign charge_request        = (replica == REPLICA_CHARGE);
    assign replica_reset_request = (replica == REPLICA_RESET) || (replica == REPLICA_DECIDE);

    // votes of a check, read with cal at c - 1; cal high means the replica passed
    // VREF within 25 ns, so its time constant at that code is short
    assign code_below = (code == 6'd0) ? 6'd0 : code - 6'd1;
    assign vote_up    = short_at_code && cal && (code != 6'd63);
    assign vote_down  = !short_at_code && !cal && (code != 6'd0);

    // a move needs the same vote from two checks in a row
    always_comb begin
        code_after      = code;
        acquiring_after = acquiring;
        if (vote_up && up_pending)     code_after = code + 6'd1;
        if (vote_down && down_pending) code_after = code - 6'd1;
        if (!vote_up && !vote_down && stay_seen) acquiring_after = 1'b0;
    end

    assign search_result = cal ? replica_trim : replica_trim & ~(6'd1 << bit_index);

    // the search ends on the largest code that falls short of 25 ns, and the
    // checks hold the smallest that reaches it, so the integrators take the next
    // code up and the first checks find nothing to move
    assign search_code = (search_result == 6'd63) ? 6'd63 : search_result + 6'd1;

    always_ff @(posedge dclk or negedge local_rst_n)
        if (!local_rst_n) begin
            state         <= START;
            replica       <= REPLICA_IDLE;
            irst          <= 1'b1;
            code          <= 6'd32;
            replica_trim  <= 6'd32;
            result_code   <= 6'd0;
            bit_index     <= 3'd5;
            count         <= '0;
            sum           <= '0;
            sum_positive  <= '0;
            sum_negative  <= '0;
            ten           <= 1'b0;
            tapsel        <= 1'b0;
            pass          <= 1'b0;
            tdone         <= 1'b0;
            tracking      <= 1'b0;
            acquiring     <= 1'b0;
            below         <= 1'b0;
            short_at_code <= 1'b0;
            up_pending    <= 1'b0;
            down_pending  <= 1'b0;
            stay_seen     <= 1'b0;
            interval      <= '0;
        end else begin
            interval <= interval + 6'd1;

            // main sequence
            case (state)
                START: begin
                    count <= '0;
                    if (calibrate) begin
                        replica <= REPLICA_RESET;
                        state   <= SEARCH;
                    end else begin
                        code  <= rctrim;
                        state <= HOLD;
                    end
                end

                SEARCH: ;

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
                    sum   <= sum + sample;
                    count <= count + 8'd1;
                    if (count == SUM_CLOCKS - 1) begin
                        count <= '0;
                        if (!tapsel) begin
                            sum_positive <= sum + sample;
                            tapsel       <= 1'b1;
                            irst         <= 1'b1;
                            state        <= TEST_RESET;
                        end else begin
                            sum_negative <= sum + sample;
                            result_code  <= code;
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

            // search after reset, two clocks a bit: the replica is reset while
            // the trial code changes, then charged in the next clock with the code held
            if (state == SEARCH) begin
                case (replica)
                    REPLICA_RESET: begin
                        replica_trim <= 6'b100000;
                        bit_index    <= 3'd5;
                        replica      <= REPLICA_CHARGE;
                    end

                    REPLICA_CHARGE: replica <= REPLICA_DECIDE;

                    REPLICA_DECIDE: begin
                        if (bit_index == 3'd0) begin
                            // the integrators take the result, and the first check
                            // starts on it in this same reset period
                            code          <= search_code;
                            replica_trim  <= search_code;
                            tracking      <= 1'b1;
                            acquiring     <= 1'b1;
                            below         <= 1'b0;
                            up_pending    <= 1'b0;
                            down_pending  <= 1'b0;
                            stay_seen     <= 1'b0;
                            interval      <= '0;
                            count         <= '0;
                            replica       <= REPLICA_CHARGE;
                            state         <= HOLD;
                        end else begin
                            replica_trim             <= search_result | (6'd1 << (bit_index - 3'd1));
                            bit_index                <= bit_index - 3'd1;
                            replica                  <= REPLICA_CHARGE;
                        end
                    end

                    default: replica <= REPLICA_RESET;
                endcase

            // tracking while the modulator converts
            end else if (state != START) begin
                if (!calibrate) begin
                    tracking <= 1'b0;
                    replica  <= REPLICA_IDLE;
                    code     <= rctrim;
                end else if (!tracking) begin
                    // calen rose while converting: start from the present code
                    tracking     <= 1'b1;
                    acquiring    <= 1'b1;
                    up_pending   <= 1'b0;
                    down_pending <= 1'b0;
                    stay_seen    <= 1'b0;
                    replica      <= REPLICA_RESET;
                end else begin
                    case (replica)
                        REPLICA_IDLE:
                            if (interval == CHECK_CLOCKS - 2) replica <= REPLICA_RESET;

                        REPLICA_RESET: begin
                            replica_trim <= code;
                            below        <= 1'b0;
                            interval     <= '0;
                            replica      <= REPLICA_CHARGE;
                        end

                        REPLICA_CHARGE: replica <= REPLICA_DECIDE;

                        REPLICA_DECIDE: begin
                            if (!below) begin
                                short_at_code <= cal;
                                replica_trim  <= code_below;
                                below         <= 1'b1;
                                replica       <= REPLICA_CHARGE;
                            end else begin
                                code         <= code_after;
                                acquiring    <= acquiring_after;
                                up_pending   <= vote_up && !up_pending;
                                down_pending <= vote_down && !down_pending;
                                stay_seen    <= !vote_up && !vote_down;
                                below        <= 1'b0;
                                if (acquiring_after) begin
                                    replica_trim <= code_after;
                                    interval     <= '0;
                                    replica      <= REPLICA_CHARGE;
                                end else begin
                                    replica <= REPLICA_IDLE;
                                end
                            end
                        end
                    endcase
                end
            end
        end

endmodule
