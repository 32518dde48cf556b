// Start-up and calibration sequencer

module startup_seq #(
    parameter logic [2:0] RESET_MSEL = 3'd2,
    parameter int BIAS_CYCLES = 64,
    parameter int RING_CYCLES = 4,
    parameter int SETTLE_CYCLES = 16,
    parameter int ACQUIRE_CYCLES = 16 * 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       waking,
    input  logic       n_write,
    input  logic [2:0] n_code,
    input  logic       recal_write,
    input  logic       override_en,
    input  logic [4:0] override_band,
    input  logic       search_done,
    input  logic [4:0] trial_band,
    input  logic [4:0] centre_band,
    input  logic       centre_end_band,
    input  logic       locked,
    input  logic       lost,
    output logic [2:0] msel,
    output logic [4:0] band,
    output logic       cal_fail,
    output logic       end_band,
    output logic       calibrating,
    output logic       n_pending,
    output logic       search_run,
    output logic       lock_enable,
    output logic       ring_en_request,
    output logic       div_rst_n_request,
    output logic       pfd_rst_request,
    output logic       pump_en_request,
    output logic       int_iso_request,
    output logic       vint_force_request,
    output logic       prop_reset_request
);

    typedef enum logic [3:0] {
        BIAS,
        RING,
        RECAL,
        SETTLE,
        SEARCH,
        CLOSE,
        ACQUIRE,
        LOCKED,
        FAIL
    } state_t;

    localparam int TIMER_BITS = $clog2(ACQUIRE_CYCLES);

    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic recal_pending;
    logic in_calibration;
    logic active;
    logic go_recal;
    logic loop_closed;

    assign in_calibration = (state == RECAL) || (state == SETTLE) || (state == SEARCH) || (state == CLOSE);
    assign active = (state == SETTLE) || (state == SEARCH) || (state == CLOSE) || (state == ACQUIRE)
                    || (state == LOCKED) || (state == FAIL);

    // recalibrate on a write of N or of the recalibrate bit, or on loss of lock
    // A write made in standby waits for the wake, and a calibration cut short by standby starts again.
    assign go_recal = waking ? (n_pending || recal_pending || in_calibration)
                             : (!hold && active && (n_pending || recal_pending || (state == LOCKED && lost)));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            msel <= RESET_MSEL;
            band <= 5'd16;
            cal_fail <= 1'b0;
            end_band <= 1'b0;
            n_pending <= 1'b0;
            recal_pending <= 1'b0;
        end else begin
            if (n_write) begin
                n_pending <= 1'b1;
            end
            if (recal_write) begin
                recal_pending <= 1'b1;
            end

            if (go_recal) begin
                state <= RECAL;
                timer <= '0;
                msel <= n_code;
                n_pending <= n_write;
                recal_pending <= recal_write;
                cal_fail <= 1'b0;
                end_band <= 1'b0;
            end else if (!hold) begin
                timer <= timer + 1'b1;
                case (state)
                    // wait for the bias, then start the ring
                    BIAS: begin
                        if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                            state <= RING;
                            timer <= '0;
                        end
                    end

                    // release the dividers once the ring runs
                    RING: begin
                        if (timer == TIMER_BITS'(RING_CYCLES - 1)) begin
                            state <= SETTLE;
                            timer <= '0;
                        end
                    end

                    RECAL: begin
                        state <= SETTLE;
                        timer <= '0;
                    end

                    // let the force gate take v_i to vmid
                    SETTLE: begin
                        if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            if (override_en) begin
                                band <= override_band;
                                state <= CLOSE;
                            end else begin
                                state <= SEARCH;
                            end
                        end
                    end

                    // follow the trial band, keep the centred one
                    SEARCH: begin
                        band <= trial_band;
                        if (search_done) begin
                            band <= centre_band;
                            end_band <= centre_end_band;
                            state <= CLOSE;
                        end
                    end

                    // hold the dividers in reset for one cycle so that they restart on a reference edge
                    CLOSE: begin
                        state <= ACQUIRE;
                        timer <= '0;
                    end

                    // give up after 16 lock windows with no lock
                    ACQUIRE: begin
                        if (locked) begin
                            state <= LOCKED;
                        end else if (timer == TIMER_BITS'(ACQUIRE_CYCLES - 1)) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

    // analog control requests of each state
    assign loop_closed = (state == ACQUIRE) || (state == LOCKED);
    assign ring_en_request = (state != BIAS);
    assign div_rst_n_request = (state != BIAS) && (state != RING) && (state != CLOSE);
    assign pfd_rst_request = !loop_closed;
    assign pump_en_request = loop_closed;
    assign int_iso_request = !loop_closed;
    assign vint_force_request = !loop_closed;
    assign prop_reset_request = !loop_closed;

    assign calibrating = in_calibration;
    assign search_run = (state == SEARCH) && !hold;
    assign lock_enable = loop_closed;

endmodule
