// =============================================================================
// pirvel_cosim.sv  Control wrapper for ngspice d_cosim in Icarus
// =============================================================================

`timescale 1ns/1ps

// The Icarus shim of d_cosim packs each port into one 32-bit word, so the
// 70 inputs are split into ports of at most 32 bits. Icarus keeps the
// declaration order, and the deck lists the bits MSB first, port by port.
// T, DONE, PG and SEEN arrive inverted from the loading inverters and are
// inverted back.
// PD leaves inverted, because d_cosim outputs read 0 in the operating point
// and the macro must start powered down.
module pirvel_cosim (
    input  logic [5:0]  control,          // clk rst_n en done_n pg_n seen_n
    input  logic [31:0] thermo_high_n,    // ~T[63:32]
    input  logic [31:0] thermo_low_n,     // ~T[31:0]
    output logic [11:0] status            // pd_n arm_start arm_stop code[5:0] overflow valid ready
);

    logic        pd;
    logic        arm_start;
    logic        arm_stop;
    logic [5:0]  code;
    logic        overflow;
    logic        valid;
    logic        ready;

    pirvel_ctrl control_unit (
        .clk       (control[5]),
        .rst_n     (control[4]),
        .en        (control[3]),
        .thermo    (~{thermo_high_n, thermo_low_n}),
        .done      (~control[2]),
        .pg        (~control[1]),
        .seen      (~control[0]),
        .pd        (pd),
        .arm_start (arm_start),
        .arm_stop  (arm_stop),
        .code      (code),
        .overflow  (overflow),
        .valid     (valid),
        .ready     (ready)
    );

    assign status = {~pd, arm_start, arm_stop, code, overflow, valid, ready};

endmodule
