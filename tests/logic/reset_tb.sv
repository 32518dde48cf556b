// Reset test of errclk_ctrl
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 25;
    localparam int RUN_CYCLES = 4000;

    logic clk_ref;
    logic rst_n;
    logic fb2;
    logic phase_good;
    logic standby;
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

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown;
    int checks;

    errclk_ctrl dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .fb2(fb2),
        .phase_good(phase_good),
        .standby(standby),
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

    assign outputs = {bus_rdata, locked, cal_fail, band, msel, ring_en, pump_en, int_iso, vint_force, prop_reset,
                      div_rst_n, pfd_rst};

    // note every output bit that is x or z at a check
    task automatic check();
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                ever_unknown[index] = 1'b1;
            end
        end
        checks++;
    endtask

    // reference clock, 125 MHz
    initial begin
        clk_ref = 1'b0;
        #20;
        forever #4 clk_ref = ~clk_ref;
    end

    // fb2 at half the reference while the dividers run
    initial begin
        fb2 = 1'b0;
        forever begin
            #8;
            fb2 = (div_rst_n === 1'b1) ? ~fb2 : 1'b0;
        end
    end

    initial begin
        ever_unknown = '0;
        checks = 0;
        phase_good = 1'b1;
        standby = 1'b0;
        bus_addr = 3'd0;
        bus_wdata = 8'd0;
        bus_write = 1'b0;

        // assert reset with the clock stopped
        rst_n = 1'b0;
        #1;
        check();
        #30;
        check();

        // release on a falling edge and run, reading every register in turn
        @(negedge clk_ref);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk_ref);
            bus_addr = 3'(cycle);
            standby = (cycle >= 2500 && cycle < 2600);
            #1;
            check();
        end

        // reset again in the middle of a cycle
        #1.3;
        rst_n = 1'b0;
        #0.5;
        check();
        for (int address = 0; address < 8; address++) begin
            bus_addr = 3'(address);
            #0.1;
            check();
        end
        #20;
        rst_n = 1'b1;
        repeat (16) begin
            @(negedge clk_ref);
            #1;
            check();
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
