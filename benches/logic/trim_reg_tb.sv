// ---------------------------------------------------------------------------------------------
// trim_reg_tb.sv: self-checking testbench of the register map
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reg_tb;

    localparam realtime    PERIOD        = 20.0;      // 50 MHz
    localparam int         PERIOD_PS     = 20000;
    localparam int         GUARD_PS      = 2;
    localparam logic [1:0] TRIM_ADDR     = 2'd0;
    localparam logic [1:0] CTRL_ADDR     = 2'd1;
    localparam logic [1:0] LOTRIM_ADDR   = 2'd2;
    localparam logic [1:0] SPARE_ADDR    = 2'd3;
    localparam logic [4:0] TRIM_RESET    = 5'd16;
    localparam logic       EN_RESET      = 1'b0;
    localparam logic [4:0] LOTRIM_RESET  = 5'd16;
    localparam int         SEED          = 16031;
    localparam int         RANDOM_CYCLES = 6000;
    localparam int         REPORTED      = 20;
    localparam realtime    TIME_LIMIT    = 3_000_000.0;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       we;
    logic [1:0] addr;
    logic [4:0] wdata;
    logic [4:0] rdata;
    logic [4:0] trim;
    logic       en;
    logic [4:0] lotrim;

    int seed     = SEED;
    int checks   = 0;
    int failures = 0;

    trim_reg dut (.clk, .rst_n, .we, .addr, .wdata, .rdata, .trim, .en, .lotrim);

    // ---- clock ----------------------------------------------------------------------------
    // Clearing clock_on stops the clock at its next low phase, and setting it again resumes on
    // the same 10 ns grid, so every edge stays at a known phase.
    always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

    // ---- reference model ------------------------------------------------------------------
    // A field follows wdata at an edge with we high and addr on it once rst_n has been seen
    // high at two earlier edges since it was last asserted. Assertion loads the reset values at
    // once.
    logic [4:0] model_trim;
    logic       model_en;
    logic [4:0] model_lotrim;
    bit         model_known     = 1'b0;
    int         released_edges  = 0;
    int         model_writes[4] = '{0, 0, 0, 0};
    int         absorbed_writes = 0;
    int         resets          = 0;
    int         reads[4]        = '{0, 0, 0, 0};

    function automatic void model_reset;
        model_trim     = TRIM_RESET;
        model_en       = EN_RESET;
        model_lotrim   = LOTRIM_RESET;
        released_edges = 0;
    endfunction

    function automatic logic [4:0] model_read(input logic [1:0] address);
        case (address)
            TRIM_ADDR:   return model_trim;
            CTRL_ADDR:   return {4'b0000, model_en};
            LOTRIM_ADDR: return model_lotrim;
            SPARE_ADDR:  return 5'b00000;
            default:     return 5'bxxxxx;
        endcase
    endfunction

    always @(negedge rst_n) begin
        model_reset;
        model_known = 1'b1;
        resets++;
    end

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            model_reset;
        end else if (model_known) begin
            if (released_edges >= 2 && we === 1'b1) begin
                case (addr)
                    TRIM_ADDR:   model_trim   = wdata;
                    CTRL_ADDR:   model_en     = wdata[0];
                    LOTRIM_ADDR: model_lotrim = wdata;
                    default:     ;
                endcase
                model_writes[addr]++;
            end else if (we === 1'b1) begin
                absorbed_writes++;
            end
            if (released_edges < 2) released_edges++;
        end
    end

    // ---- comparison -----------------------------------------------------------------------
    // Every check compares the three fields and the read-back of the address on addr.
    task automatic check(input string where);
        logic [4:0] expected;
        if (!model_known) return;
        checks++;
        expected = model_read(addr);
        if (!$isunknown(addr)) reads[addr]++;
        if (trim !== model_trim || en !== model_en || lotrim !== model_lotrim || rdata !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0.3f ns (%s): trim %b en %b lotrim %b rdata[%0d] %b, model %b %b %b %b",
                         $realtime, where, trim, en, lotrim, addr, rdata,
                         model_trim, model_en, model_lotrim, expected);
        end
    endtask

    // Checks fall 1 ps after every edge and 1 ps ahead of every rising edge. Stimuli keep 2 ps
    // clear of both edges, so no check shares a time step with a change.
    always @(posedge clk) begin
        #0.001;
        check("after rising edge");
    end

    always @(negedge clk) begin
        #0.001;
        check("after falling edge");
        #(PERIOD / 2 - 0.002);
        check("before rising edge");
    end

    always @(negedge rst_n) begin
        #0.001;
        check("reset asserted");
    end

    // ---- stimulus helpers -----------------------------------------------------------------
    task automatic wait_ps(input int delay_ps);
        #(delay_ps * 0.001);
    endtask

    // a random point of the cycle, kept clear of both edges
    function automatic int random_offset_ps();
        int offset;
        offset = GUARD_PS + 1 + $unsigned($random(seed)) % (PERIOD_PS - 2 * GUARD_PS - 1);
        if (offset > PERIOD_PS / 2 - GUARD_PS - 1 && offset < PERIOD_PS / 2 + GUARD_PS + 1)
            offset += 2 * GUARD_PS + 1;
        return offset;
    endfunction

    task automatic drive(input logic enable, input logic [1:0] address, input logic [4:0] data);
        we    = enable;
        addr  = address;
        wdata = data;
    endtask

    // drive at a fixed point after the next rising edge
    task automatic at_ps(input int offset_ps);
        @(posedge clk);
        wait_ps(offset_ps);
    endtask

    // one write, with addr left on the address so the next cycles read it back
    task automatic write(input logic [1:0] address, input logic [4:0] data);
        at_ps(5000);
        drive(1'b1, address, data);
        at_ps(5000);
        drive(1'b0, address, ~data);
    endtask

    // every address in turn, one cycle each, we low
    task automatic read_all;
        for (int address = 0; address < 4; address++) begin
            at_ps(5000);
            drive(1'b0, address[1:0], $random(seed));
        end
    endtask

    // a value of every field away from its reset value
    task automatic load_fields(input logic [4:0] code);
        write(TRIM_ADDR, code);
        write(CTRL_ADDR, 5'd1);
        write(LOTRIM_ADDR, ~code);
    endtask

    task automatic stop_clock;
        clock_on = 1'b0;
        wait (clk === 1'b0);
        #(PERIOD);
    endtask

    task automatic start_clock;
        clock_on = 1'b1;
    endtask

    task automatic reset_pulse(input int assert_ps, input int cycles, input int release_ps);
        at_ps(assert_ps);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        if (cycles == 0) wait_ps(release_ps - assert_ps);
        else             wait_ps(release_ps);
        rst_n = 1'b1;
    endtask

    // ---- directed sequences ---------------------------------------------------------------
    task automatic directed;
        // power-up reset, with writes pending through the release
        drive(1'b0, TRIM_ADDR, 5'd0);
        #3;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        wait_ps(7000);
        rst_n = 1'b1;
        drive(1'b1, CTRL_ADDR, 5'd1);
        repeat (2) @(posedge clk);
        wait_ps(5000);
        drive(1'b1, TRIM_ADDR, 5'd5);
        repeat (2) @(posedge clk);
        wait_ps(5000);
        drive(1'b0, TRIM_ADDR, 5'd0);
        read_all;

        // writes and read-back of each field
        for (int position = 0; position < 5; position++) begin
            write(TRIM_ADDR, 5'b1 << position);
            repeat (2) @(posedge clk);
            write(LOTRIM_ADDR, 5'b1 << (4 - position));
            repeat (2) @(posedge clk);
            read_all;
        end
        write(TRIM_ADDR,   5'd0);
        write(LOTRIM_ADDR, 5'd31);
        write(TRIM_ADDR,   5'd31);
        write(LOTRIM_ADDR, 5'd0);
        write(TRIM_ADDR,   5'b01010);
        write(LOTRIM_ADDR, 5'b10101);
        write(TRIM_ADDR,   5'b10101);
        write(LOTRIM_ADDR, 5'b01010);
        read_all;

        // CTRL keeps bit 0 only
        write(CTRL_ADDR, 5'b11111);
        write(CTRL_ADDR, 5'b11110);
        write(CTRL_ADDR, 5'b00001);
        read_all;
        write(CTRL_ADDR, 5'b10100);
        write(CTRL_ADDR, 5'b01011);
        read_all;

        // writes to address 3 change nothing
        write(SPARE_ADDR, 5'd0);
        write(SPARE_ADDR, 5'd31);
        read_all;
        write(SPARE_ADDR, 5'd16);
        write(SPARE_ADDR, 5'b10101);
        read_all;
        repeat (3) begin
            at_ps(4000);
            drive(1'b0, $random(seed), $random(seed));
        end

        // back-to-back writes across the map
        at_ps(5000);
        for (int code = 0; code < 32; code += 3) begin
            drive(1'b1, code[1:0], code[4:0]);
            at_ps(5000);
        end
        drive(1'b0, TRIM_ADDR, 5'd0);
        read_all;

        // we pulsed between two edges
        at_ps(3000);
        drive(1'b1, TRIM_ADDR, 5'd9);
        wait_ps(5000);
        drive(1'b0, TRIM_ADDR, 5'd9);
        at_ps(12000);
        drive(1'b1, LOTRIM_ADDR, 5'd10);
        wait_ps(7000);
        drive(1'b0, LOTRIM_ADDR, 5'd11);

        // addr changed between two edges with we high
        at_ps(3000);
        drive(1'b1, CTRL_ADDR, 5'd0);
        wait_ps(4000);
        drive(1'b1, TRIM_ADDR, 5'd19);
        at_ps(12000);
        drive(1'b1, SPARE_ADDR, 5'd20);
        wait_ps(4000);
        drive(1'b1, LOTRIM_ADDR, 5'd21);
        at_ps(5000);
        drive(1'b0, CTRL_ADDR, 5'd0);
        read_all;

        // we, addr and wdata toggled with the clock stopped
        stop_clock;
        repeat (8) begin
            drive(1'b1, $random(seed), $random(seed));
            #3;
            drive(1'b0, $random(seed), $random(seed));
            #4;
        end
        check("we toggled, clock stopped");
        drive(1'b0, TRIM_ADDR, 5'd3);
        start_clock;
        repeat (3) @(posedge clk);

        // reset during a write to each address, between edges and just ahead of the edge
        for (int address = 0; address < 4; address++) begin
            load_fields(5'd7 + address);
            at_ps(5000);
            drive(1'b1, address[1:0], 5'd13 + address);
            at_ps(6000);
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            wait_ps(6000);
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
            drive(1'b0, address[1:0], 5'd0);
            read_all;

            load_fields(5'd24 - address);
            at_ps(5000);
            drive(1'b1, address[1:0], 5'd3 + address);
            wait_ps(PERIOD_PS - 5000 - GUARD_PS);
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            wait_ps(9000);
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
            drive(1'b0, address[1:0], 5'd0);
            read_all;
        end

        // short pulse between edges, then writes through the release
        load_fields(5'd21);
        drive(1'b1, CTRL_ADDR, 5'd1);
        reset_pulse(4000, 0, 7000);
        repeat (4) @(posedge clk);
        drive(1'b0, CTRL_ADDR, 5'd0);

        // release just ahead of an edge, and just after one
        load_fields(5'd25);
        drive(1'b1, TRIM_ADDR, 5'd26);
        reset_pulse(3000, 2, PERIOD_PS - GUARD_PS);
        repeat (4) @(posedge clk);
        load_fields(5'd27);
        drive(1'b1, LOTRIM_ADDR, 5'd28);
        reset_pulse(3000, 2, GUARD_PS);
        repeat (4) @(posedge clk);
        drive(1'b0, TRIM_ADDR, 5'd0);
        read_all;

        // reset asserted and released with the clock stopped
        load_fields(5'd30);
        stop_clock;
        rst_n = 1'b0;
        #7;
        check("reset, clock stopped");
        drive(1'b1, CTRL_ADDR, 5'd1);
        #5;
        rst_n = 1'b1;
        #5;
        check("released, clock stopped");
        start_clock;
        repeat (4) @(posedge clk);
        drive(1'b0, TRIM_ADDR, 5'd0);
        read_all;
        repeat (2) @(posedge clk);
    endtask

    // ---- random sequences -----------------------------------------------------------------
    // Writes run on their own, one or two changes a cycle, while reset pulses of random length
    // fall on them every few dozen cycles.
    bit random_done = 1'b0;

    task automatic random_writes;
        int first_ps;
        int second_ps;

        repeat (RANDOM_CYCLES) begin
            first_ps = random_offset_ps();
            at_ps(first_ps);
            drive($random(seed) % 2 == 0, $random(seed), $random(seed));
            if ($random(seed) % 4 == 0) begin
                second_ps = random_offset_ps();
                if (second_ps > first_ps) begin
                    wait_ps(second_ps - first_ps);
                    drive(~we, $random(seed), $random(seed));
                end
            end
        end
        random_done = 1'b1;
    endtask

    task automatic random_resets;
        int assert_ps;
        int release_ps;
        int cycles;

        while (!random_done) begin
            repeat (8 + $unsigned($random(seed)) % 60) @(posedge clk);
            assert_ps  = random_offset_ps();
            release_ps = random_offset_ps();
            cycles     = $unsigned($random(seed)) % 4;
            if (cycles == 0 && release_ps <= assert_ps) cycles = 1;
            reset_pulse(assert_ps, cycles, release_ps);
        end
    endtask

    // ---- run ------------------------------------------------------------------------------
    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed = %0d (from the command line)", seed);
        else                                  $display("seed = %0d", seed);

        directed;
        $display("directed: %0d checks, %0d failures", checks, failures);

        fork
            random_writes;
            random_resets;
        join
        repeat (4) @(posedge clk);

        $display("model: writes %0d/%0d/%0d/%0d at addresses 0 to 3, %0d writes on release edges, %0d resets",
                 model_writes[0], model_writes[1], model_writes[2], model_writes[3], absorbed_writes, resets);
        $display("model: reads %0d/%0d/%0d/%0d at addresses 0 to 3",
                 reads[0], reads[1], reads[2], reads[3]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time-out at %0t ns", $realtime);
    end

endmodule
