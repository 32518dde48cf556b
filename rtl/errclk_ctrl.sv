// errclk controller

module errclk_ctrl #(
    parameter logic [5:0] RESET_N = 6'd24,
    parameter int COUNT_BITS = 10,
    parameter int SEARCH_WINDOW = 256,
    parameter int LOCK_WINDOW = 64
) (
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

    logic [1:0] reset_pipe;
    logic reset_n;
    logic [1:0] standby_pipe;

    logic sample;
    logic counter_busy;
    logic count_valid;
    logic count_timeout;
    logic [COUNT_BITS-1:0] count;

    logic search_run;
    logic search_sample;
    logic search_done;
    logic [4:0] trial_band;
    logic [4:0] found_band;
    logic [COUNT_BITS-1:0] count_found;
    logic [COUNT_BITS-1:0] count_upper;
    logic have_upper;
    logic [4:0] centre_band;
    logic centre_end_band;

    logic lock_enable;
    logic lock_sample;
    logic lost;

    logic parked;
    logic waking;
    logic ring_en_request;
    logic div_rst_n_request;
    logic pfd_rst_request;
    logic pump_en_request;
    logic int_iso_request;
    logic vint_force_request;
    logic prop_reset_request;

    logic recal_write;
    logic n_write;
    logic [2:0] n_code;
    logic override_en;
    logic [4:0] override_band;
    logic end_band;
    logic calibrating;
    logic n_pending;

    // release reset on a reference edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_pipe <= 2'b00;
        end else begin
            reset_pipe <= {reset_pipe[0], 1'b1};
        end
    end
    assign reset_n = reset_pipe[1];

    // synchronise the park request
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            standby_pipe <= 2'b00;
        end else begin
            standby_pipe <= {standby_pipe[0], standby};
        end
    end

    assign sample = search_sample | lock_sample;

    fb2_counter #(
        .COUNT_BITS(COUNT_BITS)
    ) counter (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .fb2(fb2),
        .sample(sample),
        .busy(counter_busy),
        .count_valid(count_valid),
        .count_timeout(count_timeout),
        .count(count)
    );

    band_search #(
        .COUNT_BITS(COUNT_BITS),
        .WINDOW(SEARCH_WINDOW)
    ) search (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .run(search_run),
        .counter_busy(counter_busy),
        .count_valid(count_valid),
        .count(count),
        .sample(search_sample),
        .trial_band(trial_band),
        .done(search_done),
        .found_band(found_band),
        .count_found(count_found),
        .count_upper(count_upper),
        .have_upper(have_upper)
    );

    band_centre #(
        .COUNT_BITS(COUNT_BITS),
        .WINDOW(SEARCH_WINDOW)
    ) centre (
        .found_band(found_band),
        .count_found(count_found),
        .count_upper(count_upper),
        .have_upper(have_upper),
        .band(centre_band),
        .end_band(centre_end_band)
    );

    lock_detect #(
        .COUNT_BITS(COUNT_BITS),
        .WINDOW(LOCK_WINDOW)
    ) lock (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .enable(lock_enable),
        .freeze(parked),
        .phase_good(phase_good),
        .count_valid(count_valid),
        .count_timeout(count_timeout),
        .count(count),
        .sample(lock_sample),
        .locked(locked),
        .lost(lost)
    );

    startup_seq #(
        .RESET_MSEL(3'(RESET_N[5:2] - 4'd4)),
        .ACQUIRE_CYCLES(16 * LOCK_WINDOW)
    ) sequencer (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .hold(parked),
        .waking(waking),
        .n_write(n_write),
        .n_code(n_code),
        .recal_write(recal_write),
        .override_en(override_en),
        .override_band(override_band),
        .search_done(search_done),
        .trial_band(trial_band),
        .centre_band(centre_band),
        .centre_end_band(centre_end_band),
        .locked(locked),
        .lost(lost),
        .msel(msel),
        .band(band),
        .cal_fail(cal_fail),
        .end_band(end_band),
        .calibrating(calibrating),
        .n_pending(n_pending),
        .search_run(search_run),
        .lock_enable(lock_enable),
        .ring_en_request(ring_en_request),
        .div_rst_n_request(div_rst_n_request),
        .pfd_rst_request(pfd_rst_request),
        .pump_en_request(pump_en_request),
        .int_iso_request(int_iso_request),
        .vint_force_request(vint_force_request),
        .prop_reset_request(prop_reset_request)
    );

    standby_ctrl standby_control (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .standby(standby_pipe[1]),
        .ring_en_request(ring_en_request),
        .div_rst_n_request(div_rst_n_request),
        .pfd_rst_request(pfd_rst_request),
        .pump_en_request(pump_en_request),
        .int_iso_request(int_iso_request),
        .vint_force_request(vint_force_request),
        .prop_reset_request(prop_reset_request),
        .parked(parked),
        .waking(waking),
        .ring_en(ring_en),
        .div_rst_n(div_rst_n),
        .pfd_rst(pfd_rst),
        .pump_en(pump_en),
        .int_iso(int_iso),
        .vint_force(vint_force),
        .prop_reset(prop_reset)
    );

    reg_block #(
        .COUNT_BITS(COUNT_BITS),
        .RESET_N(RESET_N)
    ) registers (
        .clk_ref(clk_ref),
        .rst_n(reset_n),
        .bus_addr(bus_addr),
        .bus_wdata(bus_wdata),
        .bus_write(bus_write),
        .bus_rdata(bus_rdata),
        .recal_write(recal_write),
        .n_write(n_write),
        .n_code(n_code),
        .override_en(override_en),
        .override_band(override_band),
        .locked(locked),
        .cal_fail(cal_fail),
        .calibrating(calibrating),
        .end_band(end_band),
        .parked(parked),
        .n_pending(n_pending),
        .count_timeout(count_timeout),
        .band(band),
        .msel(msel),
        .last_count(count)
    );

endmodule
