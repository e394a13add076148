// ------------------------------------------------------------------------
// tk_ctrl_cosim.sv  Controller with ports of 32 bits or fewer
// ------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice's Icarus shim (ivlng) carries each port in one 32-bit word. A
// wider port loses its upper bits, and some changes of its lower bits hang
// the simulator, so the 60-bit buses are split in halves here. Ports keep
// the controller's order, and each half is MSB first.
module tk_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        start,
    input  logic [29:0] challenge_high,
    input  logic [29:0] challenge_low,
    input  logic        q,
    output logic [29:0] seln_high,
    output logic [29:0] seln_low,
    output logic        cal,
    output logic        caln_inverse,
    output logic [5:0]  trimp,
    output logic [5:0]  trimn,
    output logic        response,
    output logic        valid,
    output logic        busy,
    output logic        cal_done,
    output logic        cal_rail,
    output logic        err,
    output logic        clk_en
);

    logic caln;
    logic reset_armed = 1'b0;

    // power-up
    // ivlng sets the inputs at time 0 before any process waits on them, so
    // a reset held from time 0 is missed until the first clock edge. The
    // reset is therefore passed on from 1 ns, as a clean falling edge.
    initial #1 reset_armed = 1'b1;

    // Every d_cosim output starts at 0. CALN leaves inverted, and a kit
    // inverter restores it, so CAL and CALN are never both low at power-up.
    assign caln_inverse = ~caln;

    tk_ctrl controller (
        .clk,
        .rst_n     (rst_n | !reset_armed),
        .recal,
        .start,
        .challenge ({challenge_high, challenge_low}),
        .q,
        .seln      ({seln_high, seln_low}),
        .cal,
        .caln,
        .trimp,
        .trimn,
        .response,
        .valid,
        .busy,
        .cal_done,
        .cal_rail,
        .err,
        .clk_en
    );

endmodule
