// Register bus

module reg_block #(
    parameter int COUNT_BITS = 10,
    parameter logic [5:0] RESET_N = 6'd24
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,
    input  logic [2:0]            bus_addr,
    input  logic [7:0]            bus_wdata,
    input  logic                  bus_write,
    output logic [7:0]            bus_rdata,
    output logic                  recal_write,
    output logic                  n_write,
    output logic [2:0]            n_code,
    output logic                  override_en,
    output logic [4:0]            override_band,
    input  logic                  locked,
    input  logic                  cal_fail,
    input  logic                  calibrating,
    input  logic                  end_band,
    input  logic                  parked,
    input  logic                  n_pending,
    input  logic                  count_timeout,
    input  logic [4:0]            band,
    input  logic [2:0]            msel,
    input  logic [COUNT_BITS-1:0] last_count
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] NSEL = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] COUNT_LOW = 3'd4;
    localparam logic [2:0] COUNT_HIGH = 3'd5;
    localparam logic [2:0] MSEL = 3'd6;

    logic [5:0] n_value;
    logic n_valid;
    logic timeout_seen;
    logic [7:0] count_low;
    logic [7:0] count_high;

    // accept N = 16, 20, 24, 28 or 32 only
    assign n_valid = (bus_wdata[1:0] == 2'b00) && (bus_wdata >= 8'd16) && (bus_wdata <= 8'd32);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            n_value <= RESET_N;
            override_en <= 1'b0;
            override_band <= 5'd16;
            recal_write <= 1'b0;
            n_write <= 1'b0;
            timeout_seen <= 1'b0;
        end else begin
            recal_write <= 1'b0;
            n_write <= 1'b0;
            if (count_timeout) begin
                timeout_seen <= 1'b1;
            end
            if (bus_write) begin
                case (bus_addr)
                    CONTROL: begin
                        recal_write <= bus_wdata[0];
                        override_en <= bus_wdata[1];
                    end
                    NSEL: begin
                        if (n_valid) begin
                            n_value <= bus_wdata[5:0];
                            n_write <= 1'b1;
                        end
                    end
                    BAND: override_band <= bus_wdata[4:0];
                    STATUS: begin
                        // writing a one clears the sticky time-out bit
                        if (bus_wdata[6]) begin
                            timeout_seen <= 1'b0;
                        end
                    end
                    default: begin
                    end
                endcase
            end
        end
    end

    // msel is M - 4 with M = N / 4
    assign n_code = 3'(n_value[5:2] - 4'd4);

    // read back
    assign count_low = last_count[7:0];
    assign count_high = 8'(last_count >> 8);
    always_comb begin
        case (bus_addr)
            CONTROL: bus_rdata = {6'd0, override_en, 1'b0};
            NSEL: bus_rdata = {2'd0, n_value};
            BAND: bus_rdata = {3'd0, band};
            STATUS: bus_rdata = {1'b0, timeout_seen, n_pending, parked, end_band, calibrating, cal_fail, locked};
            COUNT_LOW: bus_rdata = count_low;
            COUNT_HIGH: bus_rdata = count_high;
            MSEL: bus_rdata = {5'd0, msel};
            default: bus_rdata = 8'd0;
        endcase
    end

endmodule
