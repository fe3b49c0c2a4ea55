// ---------------------------------------------------------------------------------------------
// trim_reg.sv: trim and control registers of fatmix
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [4:0] wdata,
    output logic [4:0] rdata,
    output logic [4:0] trim,
    output logic       en,
    output logic [4:0] lotrim
);

    localparam logic [1:0] TRIM_ADDR    = 2'd0;
    localparam logic [1:0] CTRL_ADDR    = 2'd1;
    localparam logic [1:0] LOTRIM_ADDR  = 2'd2;

    localparam logic [4:0] TRIM_RESET   = 5'd16;
    localparam logic [4:0] LOTRIM_RESET = 5'd16;

    // reset synchroniser
    // rst_n loads the reset values at once; its release reaches the registers two edges later,
    // so that a release near an edge never leaves a field half written. A write in those two
    // cycles is ignored.
    logic [1:0] release_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // fields
    // en clears on reset, so the macro is off until the host sets it.
    always_ff @(posedge clk or negedge release_sync[1]) begin
        if (!release_sync[1]) begin
            trim   <= TRIM_RESET;
            en     <= 1'b0;
            lotrim <= LOTRIM_RESET;
        end else if (we) begin
            case (addr)
                TRIM_ADDR:   trim   <= wdata;
                CTRL_ADDR:   en     <= wdata[0];
                LOTRIM_ADDR: lotrim <= wdata;
                default:     ;
            endcase
        end
    end

    // read-back
    always_comb begin
        case (addr)
            TRIM_ADDR:   rdata = trim;
            CTRL_ADDR:   rdata = {4'b0000, en};
            LOTRIM_ADDR: rdata = lotrim;
            default:     rdata = 5'b00000;
        endcase
    end

endmodule
