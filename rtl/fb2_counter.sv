// fb2 window counter

module fb2_counter #(
    parameter int COUNT_BITS = 10,
    parameter int GRACE = 48
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,
    input  logic                  fb2,
    input  logic                  sample,
    output logic                  busy,
    output logic                  count_valid,
    output logic                  count_timeout,
    output logic [COUNT_BITS-1:0] count
);

    localparam logic [COUNT_BITS-1:0] FULL = '1;
    localparam logic [COUNT_BITS-1:0] ONE = COUNT_BITS'(1);

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        STALE
    } state_t;

    state_t state;
    logic request;
    logic ack_fb2;
    logic ack_meta;
    logic ack_sync;
    logic request_meta;
    logic request_sync;
    logic [COUNT_BITS-1:0] edges;
    logic [COUNT_BITS-1:0] hold;
    logic [$clog2(GRACE)-1:0] waited;

    // count fb2 edges, capture on each new request
    // The edge that captures opens the next window, so every edge lands in exactly one count.
    always_ff @(posedge fb2 or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            ack_fb2 <= 1'b0;
            edges <= '0;
            hold <= '0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != ack_fb2) begin
                hold <= edges;
                edges <= ONE;
                ack_fb2 <= request_sync;
            end else if (edges != FULL) begin
                edges <= edges + ONE;
            end
        end
    end

    // request, wait for the acknowledge, time out
    // hold is read only after ack_fb2 has passed two flops, so it has been stable for a full cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            request <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            waited <= '0;
            count_valid <= 1'b0;
            count_timeout <= 1'b0;
            count <= '0;
        end else begin
            ack_meta <= ack_fb2;
            ack_sync <= ack_meta;
            count_valid <= 1'b0;
            count_timeout <= 1'b0;
            case (state)
                IDLE: begin
                    if (sample) begin
                        request <= ~request;
                        waited <= '0;
                        state <= WAIT;
                    end
                end
                WAIT: begin
                    if (ack_sync == request) begin
                        count_valid <= 1'b1;
                        count <= hold;
                        state <= IDLE;
                    end else if (waited == $bits(waited)'(GRACE - 1)) begin
                        count_valid <= 1'b1;
                        count_timeout <= 1'b1;
                        count <= '0;
                        state <= STALE;
                    end else begin
                        waited <= waited + 1'b1;
                    end
                end
                default: begin
                    // a late acknowledge frees the counter, a request before it reads zero
                    if (ack_sync == request) begin
                        if (sample) begin
                            request <= ~request;
                            waited <= '0;
                            state <= WAIT;
                        end else begin
                            state <= IDLE;
                        end
                    end else if (sample) begin
                        count_valid <= 1'b1;
                        count_timeout <= 1'b1;
                        count <= '0;
                    end
                end
            endcase
        end
    end

    assign busy = (state == WAIT);

endmodule
