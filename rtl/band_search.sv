// Binary band search

module band_search #(
    parameter int COUNT_BITS = 10,
    parameter int WINDOW = 256
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,
    input  logic                  run,
    input  logic                  counter_busy,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  sample,
    output logic [4:0]            trial_band,
    output logic                  done,
    output logic [4:0]            found_band,
    output logic [COUNT_BITS-1:0] count_found,
    output logic [COUNT_BITS-1:0] count_upper,
    output logic                  have_upper
);

    localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(WINDOW / 2);
    localparam int TIMER_BITS = $clog2(WINDOW);

    typedef enum logic [2:0] {
        IDLE,
        READY,
        OPEN,
        CLOSE,
        FINISHED
    } state_t;

    state_t state;
    logic [2:0] bit_index;
    logic zero_trial;
    logic [TIMER_BITS-1:0] timer;
    logic fast;
    logic [4:0] kept;
    logic [4:0] next_band;

    // keep or clear the bit under trial
    assign fast = count > HALF;
    assign kept = fast ? (trial_band & ~(5'd1 << bit_index)) : trial_band;
    assign next_band = kept | (5'd1 << (bit_index - 3'd1));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            sample <= 1'b0;
            trial_band <= 5'd16;
            bit_index <= 3'd4;
            zero_trial <= 1'b0;
            timer <= '0;
            done <= 1'b0;
            found_band <= '0;
            count_found <= '0;
            count_upper <= '0;
            have_upper <= 1'b0;
        end else begin
            sample <= 1'b0;
            done <= 1'b0;
            if (!run) begin
                state <= IDLE;
            end else begin
                case (state)
                    // start from band 16
                    IDLE: begin
                        trial_band <= 5'd16;
                        bit_index <= 3'd4;
                        zero_trial <= 1'b0;
                        have_upper <= 1'b0;
                        state <= READY;
                    end

                    // open the window once the counter is free
                    READY: begin
                        if (!counter_busy) begin
                            sample <= 1'b1;
                            timer <= '0;
                            state <= OPEN;
                        end
                    end

                    // time the window from the opening request, so its length does not depend on fb2
                    OPEN: begin
                        if (timer == TIMER_BITS'(WINDOW - 1)) begin
                            sample <= 1'b1;
                            state <= CLOSE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // judge the count
                    CLOSE: begin
                        if (count_valid) begin
                            if (zero_trial) begin
                                count_found <= count;
                                found_band <= 5'd0;
                                done <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                if (fast) begin
                                    count_upper <= count;
                                    have_upper <= 1'b1;
                                end else begin
                                    count_found <= count;
                                end
                                if (bit_index != 3'd0) begin
                                    trial_band <= next_band;
                                    bit_index <= bit_index - 3'd1;
                                    state <= READY;
                                end else if (kept == 5'd0) begin
                                    // band 0 was never counted, so count it before centring
                                    trial_band <= 5'd0;
                                    zero_trial <= 1'b1;
                                    state <= READY;
                                end else begin
                                    trial_band <= kept;
                                    found_band <= kept;
                                    done <= 1'b1;
                                    state <= FINISHED;
                                end
                            end
                        end
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

endmodule
