// msel of errclk_ctrl for every N
`timescale 1ns / 1ps

module msel_tb;

    logic clk_ref;
    logic rst_n;
    logic [2:0] bus_addr;
    logic [7:0] bus_wdata;
    logic bus_write;
    logic [7:0] bus_rdata;
    logic locked;
    logic cal_fail;
    logic [4:0] band;
    logic [2:0] msel;
    logic ring_en;
    logic pump_en;
    logic int_iso;
    logic vint_force;
    logic prop_reset;
    logic div_rst_n;
    logic pfd_rst;

    errclk_ctrl dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .fb2(1'b0),
        .phase_good(1'b0),
        .standby(1'b0),
        .bus_addr(bus_addr),
        .bus_wdata(bus_wdata),
        .bus_write(bus_write),
        .bus_rdata(bus_rdata),
        .locked(locked),
        .cal_fail(cal_fail),
        .band(band),
        .msel(msel),
        .ring_en(ring_en),
        .pump_en(pump_en),
        .int_iso(int_iso),
        .vint_force(vint_force),
        .prop_reset(prop_reset),
        .div_rst_n(div_rst_n),
        .pfd_rst(pfd_rst)
    );

    initial begin
        clk_ref = 1'b0;
        forever #4 clk_ref = ~clk_ref;
    end

    initial begin
        rst_n = 1'b0;
        bus_addr = 3'd1;
        bus_wdata = 8'd0;
        bus_write = 1'b0;
        #20;
        rst_n = 1'b1;
        repeat (8) @(negedge clk_ref);

        // write each N and wait for the recalibration to take it
        for (int n = 16; n <= 32; n += 4) begin
            @(negedge clk_ref);
            bus_wdata = 8'(n);
            bus_write = 1'b1;
            @(negedge clk_ref);
            bus_write = 1'b0;
            repeat (200) @(negedge clk_ref);
            $display("msel_code_n%0d = %0d", n, msel);
        end
        $finish;
    end

endmodule
