// Band centring

module band_centre #(
    parameter int COUNT_BITS = 10,
    parameter int WINDOW = 256
) (
    input  logic [4:0]            found_band,
    input  logic [COUNT_BITS-1:0] count_found,
    input  logic [COUNT_BITS-1:0] count_upper,
    input  logic                  have_upper,
    output logic [4:0]            band,
    output logic                  end_band
);

    localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(WINDOW / 2);

    logic [COUNT_BITS-1:0] below;
    logic [COUNT_BITS-1:0] above;

    // distances from W/2 of the found band and of its upper neighbour
    // The search leaves count_found at or below W/2 and count_upper above it, except at band 0.
    assign below = HALF - count_found;
    assign above = count_upper - HALF;

    always_comb begin
        if (!have_upper) begin
            band = 5'd31;
            end_band = count_found < HALF;
        end else if (found_band == 5'd0 && count_found > HALF) begin
            band = 5'd0;
            end_band = 1'b1;
        end else begin
            band = (above < below) ? found_band + 5'd1 : found_band;
            end_band = 1'b0;
        end
    end

endmodule
