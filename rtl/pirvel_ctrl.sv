// =============================================================================
// pirvel_ctrl.sv  Pirvel arm, capture and power-down control
// =============================================================================

`timescale 1ns/1ps

module pirvel_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [63:0] thermo,
    input  logic        done,
    input  logic        pg,
    input  logic        seen,
    output logic        pd,
    output logic        arm_start,
    output logic        arm_stop,
    output logic [5:0]  code,
    output logic        overflow,
    output logic        valid,
    output logic        ready
);

    typedef enum logic [2:0] {
        OFF,
        ARMED,
        DROP_STOP,
        WAIT_LOW,
        DOWN_STOP,
        DOWN_POWER
    } state_t;

    localparam logic [2:0] WARM_LAST = 3'd7;

    state_t     state;
    logic       pd_state;
    logic       reset_meta;
    logic       reset_n;
    logic       done_meta;
    logic       done_sync;
    logic       pg_meta;
    logic       pg_sync;
    logic       seen_meta;
    logic       seen_sync;
    logic [2:0] warm;
    logic       active;
    logic       in_flight;

    // -------------------------------------------------------------------------
    // Ones count
    // -------------------------------------------------------------------------
    // A bubble adds or removes single ones, so the count stays within a code
    // of the frozen edge where a priority encoder could jump by many.
    function automatic logic [5:0] ones(input logic [62:0] bits);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < 63; i++)
            total = total + 6'(bits[i]);
        return total;
    endfunction

    // en lowers PD at once rather than on the next clock, so the header's ramp
    // gains up to a clock. PD still rises only from the ordered shutdown.
    assign pd = pd_state && !(en && reset_n);

    assign active    = (state == ARMED) || (state == DROP_STOP) || (state == WAIT_LOW);
    assign in_flight = done_meta || done_sync || seen_meta || seen_sync;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // Asserted at once, released on the second clock, so a release near an
    // edge cannot leave the sequencer armed with pd still high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
            pg_meta   <= 1'b0;
            pg_sync   <= 1'b0;
            seen_meta <= 1'b0;
            seen_sync <= 1'b0;
        end else begin
            done_meta <= done;
            done_sync <= done_meta;
            pg_meta   <= pg;
            pg_sync   <= pg_meta;
            seen_meta <= seen;
            seen_sync <= seen_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // valid is a one-clock strobe that rises with a new code, and code and
    // overflow hold until the next valid capture, so a timer can load its
    // capture register on the strobe or read the code later.
    //
    // ready falls with each capture and rises the clock after both ARMs are
    // high again. A timer that waits for ready to fall and rise after each
    // STOP therefore never fires into a line that is still being reset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= OFF;
            pd_state  <= 1'b1;
            arm_start <= 1'b0;
            arm_stop  <= 1'b0;
            code      <= '0;
            overflow  <= 1'b0;
            valid     <= 1'b0;
            ready     <= 1'b0;
            warm      <= '0;
        end else begin
            valid <= 1'b0;

            // Clocks since arming, so ready first rises on the eighth clock
            if (!active)
                warm <= '0;
            else if (warm != WARM_LAST)
                warm <= warm + 3'd1;

            if (!en && active) begin
                // Ordered shutdown, start line first
                state     <= DOWN_STOP;
                arm_start <= 1'b0;
                code      <= '0;
                overflow  <= 1'b0;
                ready     <= 1'b0;
            end else begin
                case (state)
                    // Both ARMs rise on the first clock after en. The macro
                    // holds its buffers until power is good, and validity is
                    // decided at the capture.
                    OFF:
                        if (en && !done_sync) begin
                            state     <= ARMED;
                            pd_state  <= 1'b0;
                            arm_start <= 1'b1;
                            arm_stop  <= 1'b1;
                            warm      <= 3'd1;
                        end

                    // PG rises only once the buffers can take an edge, and it
                    // crosses the same two flip-flops as DONE, so pg_sync is
                    // high at every capture whose event came after it. SEEN
                    // settled within a gate of DONE, two clocks before this
                    // edge, so it is sampled here directly. A rejected capture
                    // is re-armed like any other, without a strobe.
                    ARMED:
                        if (done_sync) begin
                            state     <= DROP_STOP;
                            arm_start <= 1'b0;
                            ready     <= 1'b0;
                            if (pg_sync && seen) begin
                                code     <= ones(thermo[62:0]);
                                overflow <= thermo[63];
                                valid    <= 1'b1;
                            end
                        end else if (warm == WARM_LAST && !in_flight) begin
                            ready <= 1'b1;
                        end

                    DROP_STOP: begin
                        state    <= WAIT_LOW;
                        arm_stop <= 1'b0;
                    end

                    // A DONE still high in the synchroniser would be taken for
                    // a new capture, so re-arm only once it reads low.
                    WAIT_LOW:
                        if (!done_sync) begin
                            state     <= ARMED;
                            arm_start <= 1'b1;
                            arm_stop  <= 1'b1;
                        end

                    DOWN_STOP: begin
                        state    <= DOWN_POWER;
                        arm_stop <= 1'b0;
                    end

                    DOWN_POWER: begin
                        state    <= OFF;
                        pd_state <= 1'b1;
                    end

                    default:
                        state <= OFF;
                endcase
            end
        end
    end

endmodule
