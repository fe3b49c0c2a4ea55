// ---------------------------------------------------------------------------------------------
// reset_tb.sv: register reset from power-up in Icarus
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD     = 20.0;      // 50 MHz
    localparam int      CASES      = 3;
    localparam realtime TIME_LIMIT = 10_000.0;

    int unknown_outputs = 0;
    int checks          = 0;
    int finished        = 0;

    function automatic string case_name(input int index);
        case (index)
            0:       return "clock running";
            1:       return "clock parked low";
            default: return "clock parked high";
        endcase
    endfunction

    // Counts every output bit that is X or Z at one instant: the three fields and the
    // read-back of each address.
    task automatic count_unknown(input string name, input string when, input logic [4:0] trim,
                                 input logic en, input logic [4:0] lotrim, input logic [19:0] reads);
        logic [30:0] outputs;
        int          unknown;
        outputs = {trim, en, lotrim, reads};
        unknown = 0;
        for (int position = 0; position < $bits(outputs); position++)
            if ($isunknown(outputs[position])) unknown++;
        checks++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("%s, %s: trim %b en %b lotrim %b rdata %b %b %b %b, %0d unknown", name, when,
                     trim, en, lotrim, reads[4:0], reads[9:5], reads[14:10], reads[19:15], unknown);
    endtask

    // ---- one register per power-up case ---------------------------------------------------
    // Every case starts from time 0 with its registers and its rst_n, we, addr and wdata
    // unknown. The clock either runs from power-up or is parked low or high until reset has
    // been asserted.
    for (genvar index = 0; index < CASES; index++) begin : power_up
        localparam bit   RUNNING = index == 0;
        localparam logic PARKED  = index == 2;

        string       name = case_name(index);

        logic        clk = RUNNING ? 1'b0 : PARKED;
        logic        clock_on = RUNNING;
        logic        rst_n;
        logic        we;
        logic [1:0]  addr;
        logic [4:0]  wdata;
        logic [4:0]  rdata;
        logic [4:0]  trim;
        logic        en;
        logic [4:0]  lotrim;
        logic [19:0] reads;

        trim_reg dut (.clk, .rst_n, .we, .addr, .wdata, .rdata, .trim, .en, .lotrim);

        always #(PERIOD / 2) if (clock_on) clk = ~clk;

        // read-back of addresses 3 to 0, 1 ps each, with we low
        task automatic read_all;
            for (int address = 3; address >= 0; address--) begin
                addr = address;
                #0.001;
                reads = {reads[14:0], rdata};
            end
        endtask

        task automatic count(input string when);
            read_all;
            count_unknown(name, when, trim, en, lotrim, reads);
        endtask

        initial begin
            #(3.3 * PERIOD);
            $display("%s, before reset: trim %b en %b lotrim %b", name, trim, en, lotrim);

            // asserted
            rst_n = 1'b0;
            we    = 1'b0;
            wdata = 5'd0;
            #1;
            count("reset asserted");
            #(2 * PERIOD);
            count("reset held");

            // clock running under reset
            clock_on = 1'b1;
            repeat (2) begin
                @(posedge clk);
                #1;
                count("edge under reset");
            end

            // released mid-cycle
            #6;
            rst_n = 1'b1;
            #1;
            count("reset released");
            repeat (4) begin
                @(posedge clk);
                #1;
                count("edge after release");
            end
            $display("%s, after release: trim %b en %b lotrim %b", name, trim, en, lotrim);

            finished++;
        end
    end

    // ---- run ------------------------------------------------------------------------------
    initial begin
        wait (finished == CASES);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time-out at %0t ns", $realtime);
    end

endmodule
