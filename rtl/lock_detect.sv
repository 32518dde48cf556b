// Lock and loss-of-lock detection

module lock_detect #(
    parameter int COUNT_BITS = 10,
    parameter int WINDOW = 64,
    parameter int GOOD_RUN = 64,
    parameter int BAD_RUN = 8,
    parameter int SLIP_LIMIT = 2
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic                  freeze,
    input  logic                  phase_good,
    input  logic                  count_valid,
    input  logic                  count_timeout,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  sample,
    output logic                  locked,
    output logic                  lost
);

    localparam int SLIP_BITS = COUNT_BITS + 2;
    localparam logic signed [SLIP_BITS-1:0] EXPECTED = SLIP_BITS'(WINDOW / 2);
    localparam logic signed [SLIP_BITS-1:0] LIMIT = SLIP_BITS'(SLIP_LIMIT);
    localparam int TIMER_BITS = $clog2(WINDOW);

    logic [TIMER_BITS-1:0] timer;
    logic primed;
    logic [$clog2(GOOD_RUN+1)-1:0] good_cycles;
    logic [$clog2(BAD_RUN+1)-1:0] bad_cycles;
    logic signed [SLIP_BITS-1:0] slip;
    logic signed [SLIP_BITS-1:0] slip_next;
    logic slipped;
    logic missed;

    // accumulate the fb2 count against W/2 a window
    // A window with no count from the fb2 side counts as zero.
    assign slip_next = slip + $signed({2'b00, count}) - EXPECTED;
    assign slipped = (slip_next >= LIMIT) || (slip_next <= -LIMIT);
    assign missed = !phase_good && (bad_cycles == $bits(bad_cycles)'(BAD_RUN - 1));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            primed <= 1'b0;
            good_cycles <= '0;
            bad_cycles <= '0;
            slip <= '0;
            sample <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            sample <= 1'b0;
            lost <= 1'b0;
            if (!enable) begin
                timer <= '0;
                    primed <= 1'b0;
                good_cycles <= '0;
                bad_cycles <= '0;
                slip <= '0;
                locked <= 1'b0;
            end else if (freeze) begin
                // hold lock through standby and restart the windows after it
                timer <= '0;
                    primed <= 1'b0;
            end else begin
                // Windows restart one window after enable or wake, which leaves fb2 time to restart and
                // clear any late handshake before the first count is taken.
                if (timer == TIMER_BITS'(WINDOW - 1)) begin
                    timer <= '0;
                    sample <= 1'b1;
                end else begin
                    timer <= timer + 1'b1;
                end

                // run of phase-good cycles
                if (phase_good) begin
                    bad_cycles <= '0;
                    if (good_cycles != $bits(good_cycles)'(GOOD_RUN)) begin
                        good_cycles <= good_cycles + 1'b1;
                    end
                end else begin
                    good_cycles <= '0;
                    if (locked) begin
                        bad_cycles <= bad_cycles + 1'b1;
                    end
                end

                if (!locked) begin
                    if (phase_good && good_cycles == $bits(good_cycles)'(GOOD_RUN - 1)) begin
                        locked <= 1'b1;
                        slip <= '0;
                        bad_cycles <= '0;
                    end
                    if (count_valid && !count_timeout) begin
                        primed <= 1'b1;
                    end
                end else if (missed || (count_valid && (primed || count_timeout) && slipped)) begin
                    locked <= 1'b0;
                    lost <= 1'b1;
                    good_cycles <= '0;
                    bad_cycles <= '0;
                    slip <= '0;
                end else if (count_valid) begin
                    if (primed) begin
                        slip <= slip_next;
                    end
                    if (!count_timeout) begin
                        primed <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
