// Standby and analog control outputs

module standby_ctrl #(
    parameter int RING_CYCLES = 4
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic standby,
    input  logic ring_en_request,
    input  logic div_rst_n_request,
    input  logic pfd_rst_request,
    input  logic pump_en_request,
    input  logic int_iso_request,
    input  logic vint_force_request,
    input  logic prop_reset_request,
    output logic parked,
    output logic waking,
    output logic ring_en,
    output logic div_rst_n,
    output logic pfd_rst,
    output logic pump_en,
    output logic int_iso,
    output logic vint_force,
    output logic prop_reset
);

    typedef enum logic [1:0] {
        RUN,
        STOP,
        PARK,
        WAKE
    } state_t;

    state_t state;
    logic [$clog2(RING_CYCLES)-1:0] timer;
    logic pfd_rst_rise;
    logic pump_en_rise;
    logic int_iso_rise;

    // sequence park and wake on the rising edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= RUN;
            timer <= '0;
            parked <= 1'b0;
            waking <= 1'b0;
            ring_en <= 1'b0;
            div_rst_n <= 1'b0;
            pfd_rst_rise <= 1'b1;
            pump_en_rise <= 1'b0;
            int_iso_rise <= 1'b1;
            vint_force <= 1'b1;
            prop_reset <= 1'b1;
        end else begin
            waking <= 1'b0;
            case (state)
                RUN: begin
                    ring_en <= ring_en_request;
                    div_rst_n <= div_rst_n_request;
                    vint_force <= vint_force_request;
                    prop_reset <= prop_reset_request;
                    if (standby) begin
                        // stop the pumps and isolate C_I half a cycle before the ring and dividers stop
                        state <= STOP;
                        parked <= 1'b1;
                        pfd_rst_rise <= 1'b1;
                        pump_en_rise <= 1'b0;
                        int_iso_rise <= 1'b1;
                    end else begin
                        pfd_rst_rise <= pfd_rst_request;
                        pump_en_rise <= pump_en_request;
                        int_iso_rise <= int_iso_request;
                    end
                end

                STOP: begin
                    state <= PARK;
                    ring_en <= 1'b0;
                    div_rst_n <= 1'b0;
                end

                PARK: begin
                    if (!standby) begin
                        // restart the ring first, its bias and the pumps' bias stay up in standby
                        state <= WAKE;
                        timer <= '0;
                        waking <= 1'b1;
                        ring_en <= ring_en_request;
                    end
                end

                default: begin
                    if (standby) begin
                        state <= STOP;
                    end else if (timer == $bits(timer)'(RING_CYCLES - 1)) begin
                        // dividers leave reset on this edge (t0), PFD, pumps and C_I on the next falling one
                        state <= RUN;
                        parked <= 1'b0;
                        div_rst_n <= div_rst_n_request;
                        pfd_rst_rise <= pfd_rst_request;
                        pump_en_rise <= pump_en_request;
                        int_iso_rise <= int_iso_request;
                        vint_force <= vint_force_request;
                        prop_reset <= prop_reset_request;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
            endcase
        end
    end

    // retime the PFD, pump and C_I controls to the falling edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            pfd_rst <= 1'b1;
            pump_en <= 1'b0;
            int_iso <= 1'b1;
        end else begin
            pfd_rst <= pfd_rst_rise;
            pump_en <= pump_en_rise;
            int_iso <= int_iso_rise;
        end
    end

endmodule
