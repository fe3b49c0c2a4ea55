// ---------------------------------------------------------------------------------------------
// trim_reg_cosim.sv: register as seen by ngspice's d_cosim
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector, because the co-simulation shim maps its pins by port order
// and position, most significant bit first. rdata drives nothing analog, so it stays inside.
module trim_reg_cosim (
    input  logic [9:0]  pins,    // clk, rst_n, we, addr[1:0], wdata[4:0]
    output logic [10:0] drive    // en, trim[4:0], lotrim[4:0]
);

    logic [4:0] rdata;

    trim_reg register (
        .clk    (pins[9]),
        .rst_n  (pins[8]),
        .we     (pins[7]),
        .addr   (pins[6:5]),
        .wdata  (pins[4:0]),
        .rdata  (rdata),
        .trim   (drive[9:5]),
        .en     (drive[10]),
        .lotrim (drive[4:0])
    );

endmodule
