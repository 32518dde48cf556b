// errclk_ctrl stand-in with known unknown outputs, for the reset test's own test
// band has no reset (5 bits), pfd_rst is left floating (1 bit) and bus_rdata reads x at address 7 (8 bits).

module errclk_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb2,
    input  logic       phase_good,
    input  logic       standby,
    input  logic [2:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_write,
    output logic [7:0] bus_rdata,
    output logic       locked,
    output logic       cal_fail,
    output logic [4:0] band,
    output logic [2:0] msel,
    output logic       ring_en,
    output logic       pump_en,
    output logic       int_iso,
    output logic       vint_force,
    output logic       prop_reset,
    output logic       div_rst_n,
    output logic       pfd_rst
);

    logic [4:0] band_code;
    logic [7:0] unset;

    always_ff @(posedge clk_ref) begin
        if (bus_write) begin
            band_code <= bus_wdata[4:0];
        end
    end

    assign band = band_code;
    assign bus_rdata = (bus_addr == 3'd7) ? unset : {fb2, phase_good, standby, 5'd0};
    assign locked = 1'b0;
    assign cal_fail = 1'b0;
    assign msel = 3'd2;
    assign ring_en = rst_n;
    assign pump_en = 1'b0;
    assign int_iso = 1'b1;
    assign vint_force = 1'b1;
    assign prop_reset = 1'b1;
    assign div_rst_n = rst_n;
    assign pfd_rst = 1'bz;

endmodule
